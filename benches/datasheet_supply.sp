datasheet_supply: supply current per block
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/static_controls.spice
.include $ROOT/benches/include/ac_stimulus.spice
.include $ROOT/benches/include/dut.spice

* A second copy of the whole circuit, its instances as in vga_analog, each block fed through its
* own 0 V source. The first copy (x1) draws from vdd alone, so its total (idd_ua) checks the sum
* (idd_split_ua). The estimated wire loads of vga_analog are left out: they carry no DC current.
vsupply vdd_split 0 {vdd}
vi_s1 vdd_split vd_s1 0
vi_o2 vdd_split vd_o2 0
vi_ob vdd_split vd_ob 0
vi_bias vdd_split vd_bias 0
vi_dac vdd_split vd_dac 0
vi_cmp vdd_split vd_cmp 0
vi_lad vdd_split vd_lad 0
vi_chip vdd_split vd_chip 0
vi_dacs vd_dacs 0 0

xkcb vd_chip vref en k_ibias 0 chip_bias
rkp sp k_vinp 1k
rkn sn k_vinn 1k
xkbias k_ibias en k_vcm k_vtr k_io1 k_io2 k_iob k_icmp k_id1 k_id2 k_itb k_it2 k_it1 vd_bias 0 bias
xks1 k_vinp k_vinn k_o1p k_o1n k_o1n k_o1p k_n1p k_n1n k_tp1 k_tn1 k_vtr k_vcm k_io1 s1_0 s1_14
+ s1_18 sh1 vd_s1 0 stage1_core
xkl2 k_o1p k_o1n k_s2p k_s2n k_o2n k_o2p k_n2p k_n2n s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8
+ s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 sh2 vd_lad 0 ladder2
xko2 k_s2p k_s2n k_o2p k_o2n k_tp2 k_tn2 k_vtr k_vcm k_io2 vd_o2 0 ota
xklb k_o2p k_o2n k_sbp k_sbn k_voutn k_voutp shb vd_lad 0 ladderb
xkob k_sbp k_sbn k_voutp k_voutn k_tpb k_tnb k_vtr k_vcm k_iob vd_ob 0 ota
xkdt1 t10 t11 t12 t13 t14 t15 t16 k_tp1 k_tn1 k_it1 vd_dac vd_dacs dac7
xkdt2 t20 t21 t22 t23 t24 t25 t26 k_tp2 k_tn2 k_it2 vd_dac vd_dacs dac7
xkdtb tb0 tb1 tb2 tb3 tb4 tb5 tb6 k_tpb k_tnb k_itb vd_dac vd_dacs dac7
xkdd1 d10 d11 d12 d13 d14 d15 d16 k_n1p k_n1n k_id1 vd_dac vd_dacs dac7
xkdd2 d20 d21 d22 d23 d24 d25 d26 k_n2p k_n2n k_id2 vd_dac vd_dacs dac7
xkcmp k_voutp k_voutn cmp_clk cmp_en k_cmp_out k_icmp vd_cmp 0 comparator
ckp k_voutp 0 1p
ckn k_voutn 0 1p
.save i(vi_s1) i(vi_o2) i(vi_ob) i(vi_bias) i(vi_dac) i(vi_dacs) i(vi_cmp) i(vi_lad) i(vi_chip)
+ i(vsupply) i(vdd) v(xkcmp.q) v(xkcmp.qb) v(x1.xc.xcmp.q) v(x1.xc.xcmp.qb)

.control
set num_threads=1

* 28 dB, comparator on with its strobe low, as while calibrating between decisions. The operating
* point leaves the SR latches metastable, drawing crossbar current, so one strobe at 0.2 us sets
* them and the currents are read at 1.5 us.
let vh = @vdd[dc]
alter v_cmp_en dc = vh
alter v_s1_0 dc = 0
alter v_s1_14 dc = vh
alter v_s2_0 dc = 0
alter v_s2_14 dc = vh
alter @v_cmp_clk[pulse] = [ 0 $&vh 0.2u 1n 1n 0.1u 10u ]
tran 1n 1.5u 0 10n

* currents into each block's vdd pin at the last point, uA
let last = length(time) - 1
let i_stage1 = i(vi_s1)[last] * 1e6
let i_ota2 = i(vi_o2)[last] * 1e6
let i_otab = i(vi_ob)[last] * 1e6
let i_bias = i(vi_bias)[last] * 1e6
let i_dacs = i(vi_dac)[last] * 1e6
let i_dacs_vss = i(vi_dacs)[last] * 1e6
let i_cmp = i(vi_cmp)[last] * 1e6
let i_ladders = i(vi_lad)[last] * 1e6
let i_chip_bias = i(vi_chip)[last] * 1e6
let idd_split = -i(vsupply)[last] * 1e6
let idd = -i(vdd)[last] * 1e6
echo "i_stage1_ua = $&i_stage1"
echo "i_ota2_ua = $&i_ota2"
echo "i_otab_ua = $&i_otab"
echo "i_bias_ua = $&i_bias"
echo "i_dacs_ua = $&i_dacs"
echo "i_dacs_vss_ua = $&i_dacs_vss"
echo "i_cmp_ua = $&i_cmp"
echo "i_ladders_ua = $&i_ladders"
echo "i_chip_bias_ua = $&i_chip_bias"
echo "idd_split_ua = $&idd_split"
echo "idd_ua = $&idd"

* both latches set
let latch_split = abs(v(xkcmp.q)[last] - v(xkcmp.qb)[last])
let latch_x1 = abs(v(x1.xc.xcmp.q)[last] - v(x1.xc.xcmp.qb)[last])
echo "latch_split_v = $&latch_split"
echo "latch_x1_v = $&latch_x1"
.endc
.end
