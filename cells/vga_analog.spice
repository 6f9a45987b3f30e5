* vga_analog: one channel, above the leaf cells

* Each stage's string ends (e1p/e1n, e2p/e2n, ebp/ebn) join the opposite opamp output, so
* voutp - voutn = +G (vinp - vinn), and each opamp's vcm input joins the bias block's divider.
* The joins are made here, so the loop bench can open every loop of the same chain.
.subckt vga_analog vdd vss vinp vinn voutp voutn ibias en
+ s1_0 s1_14 s1_18 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14
+ sh1 sh2 shb tb0 tb1 tb2 tb3 tb4 tb5 tb6 t20 t21 t22 t23 t24 t25 t26 t10 t11 t12 t13 t14 t15 t16
+ d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26 cmp_clk cmp_en cmp_out
xc vdd vss vinp vinn voutp voutn ibias en s1_0 s1_14 s1_18 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7
+ s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 sh1 sh2 shb tb0 tb1 tb2 tb3 tb4 tb5 tb6 t20 t21 t22 t23
+ t24 t25 t26 t10 t11 t12 t13 t14 t15 t16 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ cmp_clk cmp_en cmp_out
+ o1p o1n o1n o1p o2p o2n o2n o2p voutn voutp vcm vcm vcm vcm vga_chain
.ends vga_analog

* vga_chain: the channel with its loops open at the string ends and the vcm inputs
.subckt vga_chain vdd vss vinp vinn voutp voutn ibias en
+ s1_0 s1_14 s1_18 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14
+ sh1 sh2 shb tb0 tb1 tb2 tb3 tb4 tb5 tb6 t20 t21 t22 t23 t24 t25 t26 t10 t11 t12 t13 t14 t15 t16
+ d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26 cmp_clk cmp_en cmp_out
+ o1p o1n e1p e1n o2p o2n e2p e2n ebp ebn vcm vcm1 vcm2 vcmb

xbias ibias en vcm vtr io1 io2 iob icmp id1 id2 itb it2 it1 vdd vss bias

* ---- stage 1: 0 / 14 dB (18 dB for calibration), input short at N1
xs1 vinp vinn o1p o1n e1p e1n n1p n1n tp1 tn1 vtr vcm1 io1 s1_0 s1_14 s1_18 sh1 vdd vss stage1_core

* ---- stage 2: 0..14 dB, input short at N2
xl2 o1p o1n s2p s2n e2p e2n n2p n2n s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11
+ s2_12 s2_13 s2_14 sh2 vdd vss ladder2
xo2 s2p s2n o2p o2n tp2 tn2 vtr vcm2 io2 vdd vss ota

* ---- buffer: 0 dB, input short at Nb, drives the pins
xlb o2p o2n sbp sbn ebp ebn shb vdd vss ladderb
xob sbp sbn voutp voutn tpb tnb vtr vcmb iob vdd vss ota

* ---- trim DACs
* op carries code*Iu and on (127-code)*Iu; t DACs sink from the ota's trp/trn, d DACs from N+/N-
xdt1 t10 t11 t12 t13 t14 t15 t16 tp1 tn1 it1 vdd vss dac7
xdt2 t20 t21 t22 t23 t24 t25 t26 tp2 tn2 it2 vdd vss dac7
xdtb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tpb tnb itb vdd vss dac7
xdd1 d10 d11 d12 d13 d14 d15 d16 n1p n1n id1 vdd vss dac7
xdd2 d20 d21 d22 d23 d24 d25 d26 n2p n2n id2 vdd vss dac7

* ---- comparator on the outputs (calibration only)
xcmp voutp voutn cmp_clk cmp_en cmp_out icmp vdd vss comparator

* ---- estimated wire loads on the nets between blocks
cw_o1p o1p vss 20f   $ wire load estimate: stage 1 to stage 2
cw_o1n o1n vss 20f   $ wire load estimate
cw_o2p o2p vss 20f   $ wire load estimate: stage 2 to the buffer
cw_o2n o2n vss 20f   $ wire load estimate
cw_op voutp vss 30f  $ wire load estimate: buffer to the pins and the comparator
cw_on voutn vss 30f  $ wire load estimate
cw_t1p tp1 vss 10f   $ wire load estimate: DAC lines
cw_t1n tn1 vss 10f
cw_t2p tp2 vss 10f
cw_t2n tn2 vss 10f
cw_tbp tpb vss 10f
cw_tbn tnb vss 10f
.ends vga_chain
