cosim_smoke: sar_ctrl in d_cosim (Icarus) calibrating a behavioural stand-in of the chain
* Smoke bench of the co-simulation plumbing, not of the circuit: the Verilog of sar_ctrl
* (build/logic/sar_ctrl_cosim.vvp, from `make logic`) runs in ngspice's d_cosim; its outputs
* reach analog nodes through dac_bridges (0 / vdd, 1 ns edges) and the comparator's answer
* comes back through an adc_bridge at vdd/2, as in the whole circuit. The chain and the
* comparator are ideal behavioural stand-ins, allowed in this smoke bench only: three
* inverting stages with the plan's offsets (+5 mV external offset at the input), taps and
* shorts decoded from the bridged outputs, and a latch strobed by cmp_clk that answers 20 ns
* after the strobe and holds, like the SR latch.
* After the calibration the gain pins step 0, 14 and 28 dB.
* Figures: cal_done_us (from en), the six codes, and the stand-in's residual output offset at
* 0, 14 and 28 dB (mV, comparator offset excluded). The same model in the Icarus bench
* (tests/logic/tb_sar_ctrl.sv, offsets A) gives codes 50 78 52 96 57 58 and -0.71, -0.08,
* -0.36 mV.
* signoff replaces $ROOT by the project root, so the deck runs from any folder.

vvdd vdd 0 {vdd}

* ---- pins: 5 MHz clock, reset to 0.5 us, en and cal_start (held) at 1 us, gain 28 dB during
* ---- the calibration, then 0 dB at 24 us, 14 dB at 26 us, 28 dB at 28 us
vclk  clk   0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vrst  rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
ven   en    0 pwl(0 0 1u 0 1.001u {vdd})
vcs   cal_start 0 pwl(0 0 1u 0 1.001u {vdd})
* gain bits: 28 = 11100, 0 = 00000, 14 = 01110
vg4   gain4 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 28u 0 28.001u {vdd})
vg3   gain3 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 26u 0 26.001u {vdd})
vg2   gain2 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 26u 0 26.001u {vdd})
vg1   gain1 0 pwl(0 0 26u 0 26.001u {vdd} 28u {vdd} 28.001u 0)
vg0   gain0 0 0

* ---- the logic: din[9:0] = cmp gain[4:0] cal_start en rst_n clk; dout[58:0], MSB first
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sar_ctrl_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl_cosim.vvp"]
ain  [cmp gain4 gain3 gain2 gain1 gain0 cal_start en rst_n clk]
+ [d_cmp d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_cal_start d_en d_rst_n d_clk] adcb
asar [d_cmp d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_cal_start d_en d_rst_n d_clk]
+ [d_cmp_en d_cmp_clk d_d2_6 d_d2_5 d_d2_4 d_d2_3 d_d2_2 d_d2_1 d_d2_0 d_d1_6
+ d_d1_5 d_d1_4 d_d1_3 d_d1_2 d_d1_1 d_d1_0 d_t1_6 d_t1_5 d_t1_4 d_t1_3
+ d_t1_2 d_t1_1 d_t1_0 d_t2_6 d_t2_5 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_tb_6 d_tb_5 d_tb_4 d_tb_3 d_tb_2 d_tb_1 d_tb_0 d_shb d_sh2 d_sh1
+ d_s2_14 d_s2_13 d_s2_12 d_s2_11 d_s2_10 d_s2_9 d_s2_8 d_s2_7 d_s2_6 d_s2_5
+ d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0 d_s1_2 d_s1_1 d_s1_0 d_cal_done ] sar_ctrl_dut
aout [d_cmp_en d_cmp_clk d_d2_6 d_d2_5 d_d2_4 d_d2_3 d_d2_2 d_d2_1 d_d2_0 d_d1_6
+ d_d1_5 d_d1_4 d_d1_3 d_d1_2 d_d1_1 d_d1_0 d_t1_6 d_t1_5 d_t1_4 d_t1_3
+ d_t1_2 d_t1_1 d_t1_0 d_t2_6 d_t2_5 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_tb_6 d_tb_5 d_tb_4 d_tb_3 d_tb_2 d_tb_1 d_tb_0 d_shb d_sh2 d_sh1
+ d_s2_14 d_s2_13 d_s2_12 d_s2_11 d_s2_10 d_s2_9 d_s2_8 d_s2_7 d_s2_6 d_s2_5
+ d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0 d_s1_2 d_s1_1 d_s1_0 d_cal_done ]
+ [cmp_en cmp_clk d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d1_6
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 t1_6 t1_5 t1_4 t1_3
+ t1_2 t1_1 t1_0 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ tb_6 tb_5 tb_4 tb_3 tb_2 tb_1 tb_0 shb sh2 sh1
+ s2_14 s2_13 s2_12 s2_11 s2_10 s2_9 s2_8 s2_7 s2_6 s2_5
+ s2_4 s2_3 s2_2 s2_1 s2_0 s1_2 s1_1 s1_0 cal_done ] dacb

* ---- behavioural stand-in of the chain (smoke bench only), volts; LSB 10 mV / 64
.param lsb={10m/64} vob=1.7m vo2=-2.3m vo1=1.9m ve1=5m ve2=-1.1m vc=0.8m
* codes (a node's volts = the code) and gains decoded from the bridged outputs
bctb ctb 0 v = (64*v(tb_6)+32*v(tb_5)+16*v(tb_4)+8*v(tb_3)+4*v(tb_2)+2*v(tb_1)+v(tb_0))/{vdd}
bct2 ct2 0 v = (64*v(t2_6)+32*v(t2_5)+16*v(t2_4)+8*v(t2_3)+4*v(t2_2)+2*v(t2_1)+v(t2_0))/{vdd}
bct1 ct1 0 v = (64*v(t1_6)+32*v(t1_5)+16*v(t1_4)+8*v(t1_3)+4*v(t1_2)+2*v(t1_1)+v(t1_0))/{vdd}
bcd1 cd1 0 v = (64*v(d1_6)+32*v(d1_5)+16*v(d1_4)+8*v(d1_3)+4*v(d1_2)+2*v(d1_1)+v(d1_0))/{vdd}
bcd2 cd2 0 v = (64*v(d2_6)+32*v(d2_5)+16*v(d2_4)+8*v(d2_3)+4*v(d2_2)+2*v(d2_1)+v(d2_0))/{vdd}
bg1  g1  0 v = (v(s1_0) + 5.011872*v(s1_1) + 7.943282*v(s1_2))/{vdd}
bg2  g2  0 v = (v(s2_0) + 1.122018*v(s2_1) + 1.258925*v(s2_2) + 1.412538*v(s2_3)
+ + 1.584893*v(s2_4) + 1.778279*v(s2_5) + 1.995262*v(s2_6) + 2.238721*v(s2_7)
+ + 2.511886*v(s2_8) + 2.818383*v(s2_9) + 3.162278*v(s2_10) + 3.548134*v(s2_11)
+ + 3.981072*v(s2_12) + 4.466836*v(s2_13) + 5.011872*v(s2_14))/{vdd}
* stages: t adds to its opamp's offset, d takes from its stage's input (senses + - + + - -)
bin1  in1  0 v = (1 - v(sh1)/{vdd}) * (ve1 - (v(cd1) - 64)*lsb)
bout1 out1 0 v = -v(g1)*v(in1) + (1 + v(g1))*(vo1 + (v(ct1) - 64)*lsb)
bin2  in2  0 v = (1 - v(sh2)/{vdd}) * (v(out1) + ve2 - (v(cd2) - 64)*lsb)
bout2 out2 0 v = -v(g2)*v(in2) + (1 + v(g2))*(vo2 + (v(ct2) - 64)*lsb)
binb  inb  0 v = (1 - v(shb)/{vdd}) * v(out2)
bout  vd   0 v = -v(inb) + 2*(vob + (v(ctb) - 64)*lsb)
* comparator stand-in: sign of vd + vc at the strobe, 20 ns later, held; output 0 / vdd
bcin  vcin 0 v = v(vd) + vc
* (answer: 1 = voutp > voutn; the latch is an XSPICE flip-flop clocked by the bridged strobe)
.model cmpb adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
.model latchm d_dff clk_delay=20n
acin [vcin] [d_vpos] cmpb
astb [cmp_clk] [d_strobe] adcb
alat d_vpos d_strobe null null d_latch d_latchn latchm
acmp [d_latch] [cmp] dacb

.control
set num_threads=1
save ctb ct2 ct1 cd1 cd2 vd cal_done cmp_en
tran 10n 30u 0 10n
meas tran t_done when v(cal_done)=0.5 rise=1
meas tran c_tb  find v(ctb) at=23.9u
meas tran c_t2  find v(ct2) at=23.9u
meas tran c_t1  find v(ct1) at=23.9u
meas tran c_d1  find v(cd1) at=23.9u
meas tran c_d21 find v(cd2) at=23.9u
meas tran c_d20 find v(cd2) at=25.9u
meas tran v0    find v(vd) at=25.9u
meas tran v14   find v(vd) at=27.9u
meas tran v28   find v(vd) at=29.9u
let cal_done_us = (t_done - 1u)/1u
let off0_mv = v0*1000
let off14_mv = v14*1000
let off28_mv = v28*1000
echo "cal_done_us = $&cal_done_us"
echo "code_tb = $&c_tb"
echo "code_t2 = $&c_t2"
echo "code_t1 = $&c_t1"
echo "code_d1 = $&c_d1"
echo "code_d2_0 = $&c_d20"
echo "code_d2_1 = $&c_d21"
echo "off0_mv = $&off0_mv"
echo "off14_mv = $&off14_mv"
echo "off28_mv = $&off28_mv"
.endc
.end
