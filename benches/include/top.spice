* top: vga with source legs, chip bias and loads

xcb vdd vref en ibias 0 chip_bias
rsp sp vinp 1k
rsn sn vinn 1k
x1 vdd 0 vinp vinn voutp voutn ibias en gain4 gain3 gain2 gain1 gain0 clk rst_n cal_start cal_done
+ vga
clp voutp 0 1p
cln voutn 0 1p
