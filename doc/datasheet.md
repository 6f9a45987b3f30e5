# saffron-gain: baseband VGA with offline offset calibration

saffron-gain is the baseband variable-gain amplifier of one channel of a zero-IF receiver, on
SKY130 at transistor level. It is fully differential and spans 0 to 28 dB in 1 dB steps. After
one offline calibration its output offset stays within 5 mV at every gain. It has no high-pass
filter in the signal path, so it can be powered down between bursts and wakes within 1 us.

Two opamp-R stages and a unity-gain buffer carry the signal. Stage 1 switches between 0 and 14 dB
and stage 2 spans 0 to 14 dB in 1 dB steps of its resistor string. Each opamp is a two-stage Miller
design with resistive common-mode feedback and a degenerated auxiliary input pair, steered by a
7-bit trim DAC (trim t). Each stage's external offset is cancelled by a second DAC that sinks
current from the node N between the stage's series resistor R0 and its string (trim d). A current
I into N acts as a voltage I (R0 + Rs) in series with the input, where Rs is the resistance that
drives the stage, so the correction holds at every tap. This is the gain-independent offline
offset control of "A zero-IF VGA with gain-independent offline offset control"; the trim through
an auxiliary input pair follows "Digital Calibration of Operational Amplifiers and Influence of
Calibration Circuitry" (Sovcik, Stopjakova, Arbet, Nagy, Kovac).

```
               d1 DAC -> N1                  d2 DAC -> N2             (d2[0] for 0..14 dB,
     t1 DAC -> aux pair          t2 DAC -> aux pair        tb DAC      d2[1] for 15..28 dB)
vinp ------R0--+--ladder1--[ota1]---R0--+--ladder2--[ota2]---R0--+--[otab]--+--> voutp
vinn ------R0--+ 0/14/18 dB  stage 1    |  0..14 dB  stage 2     | buffer   +--> voutn
              N1 (short sh1)           N2 (short sh2)           Nb (short shb)   |
                                                                     comparator <+
ibias (10 uA) -> bias: mirrors, vcm, trim references, power-down
gain[4:0] en clk rst_n cal_start -> sar_ctrl -> taps, shorts, trim codes, cal_done
```

## Pins

The IP is the cell `vga` in cells/vga.spice. Its ports, in this order, are the pins below. It
joins the analog cell `vga_analog` (cells/vga_analog.spice) to the controller `sar_ctrl`, which
it takes from an include with the same ports: the kit-cell netlist of sar_ctrl in transistors
(build/logic/sar_ctrl_cells.spice, from `make`), or the same netlist in Icarus through ngspice's
d_cosim (benches/include/sar_ctrl_gates.spice) where a record is too long for the kit cells in
transistors.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V. The logic shares them and stays powered while en = 0, so the trim codes are kept. |
| vinp, vinn | input | Signal, common mode vdd/2 from the source. The benches drive each leg through 1 kohm. |
| voutp, voutn | output | Signal, common mode vdd/2 from an internal divider. Each side is specified into 1 pF. |
| ibias | input | 10 uA from the chip's bias while en = 1. Switch it off while en = 0, when the pin is held at vss inside. |
| en | input | 1 = active. 0 = powered down: analog off, clock gated, trims kept. |
| gain[4:0] | input | Gain in dB (0 to 28), decoded without the clock. Codes 29 to 31 give 28 dB. |
| clk | input | Calibration clock, at most 5 MHz. It is gated inside except while calibrating, so it may run always. |
| rst_n | input | Asynchronous reset, active low. Assert it at power-up. It sets the trims to mid-code (64), cal_done to 0 and drops any request. |
| cal_start | input | Calibration request: a rise of cal_start asks for one calibration. |
| cal_done | output | 0 from a rise of cal_start until that calibration ends, then 1, also while cal_start is still high. |

## Operating conditions

| condition | value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Source | 1 kohm in each input leg, common mode vdd/2 |
| Load | 1 pF on each output, plus the on-chip comparator |
| ibias | 10 uA, taken as constant over temperature in every run of this datasheet |
| Calibration clock | at most 5 MHz, 50 % duty cycle |
| Reset | rst_n asserted at power-up |

The transfer figures (gain, bandwidth, settling, model) are measured from the input pins
(vinp - vinn) to the outputs, with the 1 kohm source in place. The source does not enter the gain
from the pins. The input resistance at each gain is given below, so you can work out the gain from
the source.

## Gain control

Outside calibration the taps follow the gain pins combinationally. Let g = min(gain, 28).

| g | stage 1 tap | stage 2 tap | d2 code in use |
|---|---|---|---|
| 0 to 14 | 0 dB | g dB | d2[0] |
| 15 to 28 | 14 dB | g - 14 dB | d2[1] |

A gain change settles to 1% within 200 ns (the settling row). The tap switches sit at the opamps'
summing nodes and carry no DC current, so each gain is a ratio of like poly resistors.

## Calibration

Calibration is six successive-approximation searches of 7 bits, each in its own set-up of taps
and input shorts. The comparator on the outputs is powered only while calibrating.

| step | trim searched | shorts closed | stage 1 | stage 2 |
|---|---|---|---|---|
| 1 | tb (buffer opamp) | N1, N2, Nb | 0 dB | 0 dB |
| 2 | t2 (stage 2 opamp) | N1, N2 | 0 dB | 14 dB |
| 3 | t1 (stage 1 opamp) | N1 | 18 dB | 14 dB |
| 4 | d1 (stage 1 external) | none | 18 dB | 14 dB |
| 5 | d2[0] (stage 2, 0 to 14 dB) | none | 0 dB | 14 dB |
| 6 | d2[1] (stage 2, 15 to 28 dB) | none | 14 dB | 14 dB |

Every rising trim code lowers voutp - voutn, so each step's polarity bit is 0. A single
decision takes one clock: the code changes at the rising edge, the chain settles for the high
half, the comparator is strobed in the low half, and its decision is sampled at the next rising
edge. Where the decision noise nears one LSB, a bit is decided by a majority of 5 strobes
instead, as the table shows. A change of set-up gets 2 clocks before its first decision.

| step | decision noise at tt (.noise estimate, LSB rms) | bits decided by a majority of 5 | clocks |
|---|---|---|---|
| 1 (tb) | 0.65 | 1, 0 | 15 |
| 2 (t2) | 0.23 | none | 7 |
| 3 (t1) | 0.17 | none | 7 |
| 4 (d1) | 0.53 | 1, 0 | 15 |
| 5 (d2[0]) | 1.6 | 3 to 0 | 23 |
| 6 (d2[1]) | 2.9 | 3 to 0 | 23 |

The t2 and t1 searches take no votes because their residue is taken up by the d searches that
follow. The source must be connected and hold its external
offset steady during steps 4 to 6, which null it (up to +/-5 mV).

### Calibration handshake

A request is a rise of cal_start: cal_start sampled high at a rising edge of clk while en is high,
after it was sampled low at an earlier edge (or since reset). The request is held pending until
its calibration ends; only that end or rst_n clears it. cal_done reads 0 from the moment
cal_start rises (through gates only, within 20 ns) until the calibration that it asked for ends,
then 1, even while cal_start is still high. So you can raise cal_start, hold it until cal_done
reads 1 and drop it, or pulse it, and either way exactly one calibration runs for each rise.

| timing | value |
|---|---|
| cal_start high, and low between requests | at least 1 clock period each (one sampling edge), with en high |
| rise sampled to start edge | 3 clocks, with en high for at least 2 clocks before it |
| start edge to first decision | 8 clocks (1.6 us at 5 MHz), so at least 10 clocks (2 us) after en |
| start edge to cal_done | 108 clocks (21.6 us at 5 MHz) |
| cal_start to cal_done low | combinational, within 20 ns |

Special cases:

- A rise during a calibration asks for a calibration of its own, which runs after the current one;
  cal_done stays 0 until that one ends.
- If en falls during a calibration, the calibration is abandoned at once and the earlier codes
  stay in force. The request stays pending and the calibration runs again from the start once en
  is high.
- A request held high while en = 0 runs when en rises. A pulse that ends while en = 0 is not
  captured, because the clock is gated off then.
- rst_n low abandons any calibration, drops any request and sets every code to 64 and cal_done
  to 0. Assert it at power-up: the flops have no defined state before it.
- While en = 0 the clock gate stays closed whatever cal_start does, apart from at most one edge
  that re-arms the request logic when cal_start falls.

Recalibrate when the temperature has moved far from that of the calibration. In a ten-sample sweep
with codes found at 27 C (see Offset over temperature), the 95% point of the output offset stayed
within 5 mV over the whole range, but codes found at -40 C and used at 85 C left one sample of ten
at 6.4 mV. The rule is therefore: recalibrate after a change of more than 58 K in either direction
from the calibration temperature.

## Results

<!-- results: generated by scripts/datasheet_results.py; edit the script, not this part -->
Every figure below is from `.ci/run` on a clean clone of commit 14ca663 beside the shared lock, with an empty HOME (2026-12-23; 24.3 min on 8 cores; SIGNOFF PASS on signoff/vga.toml, signoff/crossings.toml and signoff/stage1_core.toml, with the three planted faults of vga and the layout fault caught). Each cell is the worst figure at that corner (over its mismatch samples where the row has them; a yield row's figure is the share of 40 samples). The `from` column says what was simulated.

### signoff/vga.toml

| row | figure | limit | from | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_error | worst gain error at 100 kHz, 29 steps | <= 0.3 dB | transistors, stage 1 extracted | 0.133 | 0.112 | 0.147 | 0.118 |
| bandwidth_28db | -3 dB bandwidth at 28 dB | >= 5 MHz | transistors, stage 1 extracted | 9.26 | 10.8 | 7.26 | 12.4 |
| cal_offset | output offset after calibration, 0/14/28 dB, 2 mismatch samples | <= 5 mV | transistors, stage 1 extracted | 0.442 | 1.39 | 1.14 | 0.884 |
| yield_5mv | share of 40 samples within 5 mV at every gain | >= 0.95 | model | 1 | 1 | 1 | 1 |
| settling | worst adjacent gain change to 1% of final | <= 200 ns | transistors, stage 1 extracted | 51.8 | 32.6 | 67.9 | 37.6 |
| wake | enable to 1% of final, codes kept | <= 1000 ns | transistors, stage 1 extracted | 659 | 720 | 745 | 604 |
| idd_active | supply current, enabled | <= 4 mA | transistors, stage 1 extracted | 2.18 | - | - | - |
| idd_powerdown | supply current, powered down, clock running | <= 2 uA | transistors, stage 1 extracted | 0.192 | - | - | - |
| yield_3mv | share of 40 samples within 3 mV at every gain (stretch) | >= 0.95 | model | 0.925 | 0.925 | 0.9 | 0.9 |
| function_tt | output offset after calibration, no mismatch | <= 5 mV | transistors, stage 1 extracted | 0.343 | - | - | - |
| function | step gain error after calibration | <= 0.3 dB | transistors, stage 1 extracted | 0.0836 | 0.0685 | 0.0945 | 0.07 |
| stability | worst phase margin of the six opamp loops | >= 45 deg | transistors, stage 1 extracted | 71.5 | 61.7 | 71.1 | 68.2 |
| model_gain | model against transistors, gain at 1 MHz, 29 steps | <= 0.3 dB | model and transistors | 0.019 | 0.017 | 0.0223 | 0.0181 |
| logic_bench | failed checks of the bench around the model | <= 0 | RTL, kit cells | 0 | - | - | - |
| logic_reset | outputs unknown after reset | <= 0 | RTL, kit cells | 0 | - | - | - |
| flow_violations | routing and antenna violations | <= 0 | stock flow | 0 | - | - | - |
| flow_slack_slow | worst setup or hold slack, slow corner, 5% derate | >= 0 ns | stock flow | 0.344 | - | - | - |
| flow_slack_fast | worst setup or hold slack, fast corner, 5% derate | >= 0 ns | stock flow | 0.132 | - | - | - |
| model_offset | model against transistors, DC offset at fixed codes (own row) | <= 2 % | model and transistors | 0.585 | 0.879 | 0.576 | 0.562 |
| model_trim_step | d trims' input-referred step in the model (own row) | <= 0.264 mV | model and transistors | 0.159 | 0.17 | 0.173 | 0.146 |
| temp_offset | offset with codes found at 27 C, at the corner's temperature (own row) | <= 5 mV | transistors, stage 1 extracted | 0.442 | 0.844 | 0.779 | 2.09 |

### signoff/crossings.toml

| row | figure | limit | from | x_ss_cold_rclow | x_ff_hot_lv | x_fs_hot_hv |
|---|---|---|---|---|---|---|
| gain_error | worst gain error at 100 kHz, 29 steps | <= 0.3 dB | transistors, stage 1 extracted | 0.127 | 0.215 | 0.258 |
| bandwidth_28db | -3 dB bandwidth at 28 dB | >= 5 MHz | transistors, stage 1 extracted | 16.1 | 9.25 | 9.76 |
| stability | worst phase margin of the six opamp loops | >= 45 deg | transistors, stage 1 extracted | 51.4 | 61.2 | 59.6 |

### signoff/stage1_core.toml

| row | figure | limit | from | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| stage1_gain | stage 1 alone, gain error at its 0 and 14 dB taps | <= 0.3 dB | extracted layout | 0.076 | 0.0656 | 0.0779 | 0.0731 |
<!-- results end -->

## Other figures

These figures come from transistor runs outside CI, made one bench at a time by
`make datasheet-runs`, which also tabulates them in sweeps/results/datasheet.csv. Every run is from
commit 26dd6da with uncommitted changes in the work tree (cells, benches, rtl, signoff and
sweeps/characterise.toml, listed in the first line of that table), started on 2026-12-23 at
17:52 UTC. Stage 1 is extracted and the other cells are schematics, as in the sign-off benches.
The figures are at tt unless a table gives the four corners.

### Input resistance and gain from the source

The differential resistance at the input pins is stage 1's R0 plus its string from N1 to the
selected tap. In the 0 dB tap a differential shunt of 27 stage-1 units, closed by stage 1's own
0 dB tap select, sits across the inputs, so the input resistance is the same at both taps and
the gain from the source steps 1 dB at every code. It is measured as the differential voltage at
the pins over the AC current drawn from the source legs at 100 kHz, at all 29 codes
(`signoff sim sweeps/characterise.toml datasheet_input --corner tt -j 2 --out build/datasheet/datasheet_input`).

| gain | stage 1 tap | input resistance, differential |
|---|---|---|
| 0 to 14 dB | 0 dB, shunt closed | 14.51 kohm |
| 15 to 28 dB | 14 dB | 14.46 to 14.49 kohm |

The 1 kohm legs and the input resistance form a divider, so the gain from the source's EMF is
about 1.12 dB lower than the gain from the pins at every code. The same run gives:

| gain code | gain from the pins | gain from the source EMF |
|---|---|---|
| 0 | -0.04 dB | -1.16 dB |
| 14 | 13.96 dB | 12.83 dB |
| 15 | 14.91 dB | 13.79 dB |
| 28 | 27.90 dB | 26.78 dB |

The steps from the source EMF lie between 0.954 and 1.002 dB; the smallest is the one from 14 to
15 dB, where stage 1 changes tap. The project's own row gain_step_source (in the results above)
holds the worst step error from the source at every corner. The shunt's switch (a transmission
gate of 0.21 kohm at tt and 0.84 kohm at ss_cold) is in series with it, so its resistance moves
the input resistance by a few per cent at ss_cold.

### Input common mode

The rows are specified with the source's common mode at vdd/2. Other common modes were not run.

### Calibration clock

The calibration rows run with clk at 5 MHz and a 50 % duty cycle. Other duty cycles were not
run. The logic's flow closes timing at 5 MHz with a 5 % derate (the results above). The strobe
falls in the low half of each clock, after the chain has settled through the high half, so the
duty cycle shares the period between settling and deciding. A slower clock was not simulated;
every node that the calibration uses is static (the logic, the codes, and the comparator, whose
decision the SR latch holds), so a slower clock only makes the calibration take 108 of its
periods.

### Output swing

The output swing is the differential output (its signal part, with the offset at zero input taken
out) at which the gain has fallen 1 dB below its small-signal value. Each run ramps the
differential source over 200 us, from -0.2 to +0.2 V at 28 dB and from -vdd to +vdd at 0 dB, with
every trim at mid-code
(`signoff sim sweeps/characterise.toml datasheet_swing --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/datasheet/datasheet_swing`).
Each figure is the smaller of the two polarities.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 28 dB, output at 1 dB compression | 1.70 V | 1.54 V | 1.51 V | 1.87 V |
| 0 dB, gain drop at a source of vdd | 0.04 dB | 0.05 dB | 0.08 dB | 0.02 dB |
| 0 dB, output at that source | 1.57 V | 1.43 V | 1.43 V | 1.69 V |

At 28 dB the output stages clip, and the 1 dB point lies at the clipping level. At 0 dB the gain
does not fall by 1 dB for any source within the supply (the input shunt and the 1 kohm legs take
1.16 dB of it at tt), so there the swing is set by the input that you can apply.

### Noise

The noise is an estimate from .noise at the operating point, with the input shorts open and every
trim at mid-code
(`signoff sim sweeps/characterise.toml datasheet_noise --corner tt -j 2 --out build/datasheet/datasheet_noise`).
It is referred to the differential source EMF, so the total includes the 1 kohm legs
(5.76 nV/rtHz, or 18.2 uV over the band). The column for the VGA alone takes the legs' noise out
in power.

| gain | spot at 100 kHz | spot, VGA alone | 1 kHz to 10 MHz | 1 kHz to 10 MHz, VGA alone | at the output, 1 kHz to 10 MHz |
|---|---|---|---|---|---|
| 0 dB | 135.8 nV/rtHz | 135.7 nV/rtHz | 302.2 uV rms | 301.6 uV rms | 259.4 uV rms |
| 14 dB | 93.8 nV/rtHz | 93.6 nV/rtHz | 215.0 uV rms | 214.2 uV rms | 875.1 uV rms |
| 28 dB | 43.0 nV/rtHz | 42.6 nV/rtHz | 95.5 uV rms | 93.8 uV rms | 1856 uV rms |

The input-referred totals integrate the output density divided by the gain at each frequency.
The band reaches past the 28 dB bandwidth (9.4 MHz at tt), where that gain falls. At 0 and 14 dB
the input shunt lowers the input resistance, so the source is attenuated by 1.16 dB instead of
0.39 dB before it, and the noise referred to the source is that much higher than the stages' own.

### Supply current by block

The currents come from one run at 28 dB with the comparator on and its strobe low, as while
calibrating between decisions
(`signoff sim sweeps/characterise.toml datasheet_supply --corner tt -j 2 --out build/datasheet/datasheet_supply`).
The bench feeds each block of a second copy of the circuit through its own 0 V source, and the sum
matches the first copy's total (2200.3 uA both). The currents are read at the end of a 1.5 us
transient with one strobe at 0.2 us, because a plain operating point leaves the comparator's SR
latch metastable (a trial of the bench without the strobe gave 49 uA for the comparator).

| block | current from vdd |
|---|---|
| ota 1, in stage1_core with stage 1's switches | 678.9 uA |
| ota 2 | 670.5 uA |
| buffer ota | 671.6 uA |
| bias (mirrors, trim references, vcm and vtr dividers) | 160.2 uA |
| the five trim DACs together | 0.009 uA |
| comparator, on | 9.0 uA |
| stage 2 and buffer resistor networks with their switches | 0.001 uA |
| the chip's bias model (the 10 uA into ibias) | 9.9 uA |
| total, active | 2200 uA |

The DACs draw almost nothing from vdd themselves. Their currents (46.4 uA together, at their vss
pins) enter through the bias block's reference outputs, the otas' trim nodes and the N nodes, so
they are counted in those blocks. The active total here has the comparator on and no logic, so it
differs from the supply row (the comparator off and the logic as kit cells, in the results above).

### Powered down

With en = 0 the analog blocks are off, the clock is gated inside while clk keeps running, the
trim codes are held, and the ibias pin is held at vss inside, so the chip's 10 uA must be
switched off. The supply bench (the top cell with the logic as kit cells in transistors, clk at
5 MHz throughout, the record starting from a power-up ramp of vdd) judges three power-down spans,
each over its second half. At tt the figure is the results table's idd_powerdown, the worst of
the three spans (CI run). At ff, 1.98 V and 85 C each span's figure is from
`signoff sim signoff/vga.toml supply --corner ff_cold --at=temp=85 -j 2 --out build/datasheet/supply`.

| power-down span | ff, 1.98 V, 85 C |
|---|---|
| after power-up and reset, no request | 7.17 uA |
| after a one-clock cal_start pulse just before en falls | 6.81 uA |
| cal_start raised before en falls and held | 6.78 uA |

The first span still carries the charging of the circuit's nodes after power-up. At ff, 1.98 V
and 85 C the powered-down current is the leakage of the analog blocks and the kit cells; the
specification bounds it at typical only. In power-down
nothing drives the outputs: the output stages are off and each output is tied to the input's
common mode through the resistor strings, so the outputs sit at 0.50 of vdd and within
3.8 mV of each other (the wake bench's power-down spans at tt, `signoff sim signoff/vga.toml
wake --corner tt -j 2 --out build/datasheet/wake`).

### Area and stage 1's drawing

| cell | size | area |
|---|---|---|
| stage1_core (ota 1, ladder 1, input shunt, tap switches, input short) | 162.7 x 256.8 um | 41,781 um2 |

The size is the one that `make layout` prints at commit d2e81d5. The other cells are not drawn
yet, so the area of the whole IP is not known.

Every unit-to-unit link of ladder 1 and of the input shunt is drawn alike: a met1 bar between
two four-contact heads 2.72 um apart, so each tap part holds exactly as many links as units and
each tap stays a ratio of like elements. The layout script computes each tap part's link
resistance from the drawn shapes, with the met1 sheet resistance (0.125 ohm/sq) and the contact
resistance (9.3 ohm a cut) of the typical style of the kit's Magic technology file, and the gain
error that the links cause. These are computations from the drawing, not simulations, because
the extraction of the sign-off benches is capacitance only.

| tap | input part (R0 and string to the tap) | feedback part | gain error from the links |
|---|---|---|---|
| 0 dB | 141.05 ohm (27 units) | 141.05 ohm (27 units) | +0.0000 dB |
| 14 dB | 47.02 ohm (9 units) | 235.09 ohm (45 units) | +0.0000 dB |
| 18 dB | 31.35 ohm (6 units) | 250.76 ohm (48 units) | +0.0000 dB |

Both sides give the same figures, and the shunt's 27 links total 141.05 ohm. In the earlier
drawing, with li1 straps inside groups of four and met1 jumpers between groups, the same
computation gave +0.039, +0.101 and +0.075 dB on side p.

## Offset over temperature

Trim codes found at one temperature are kept as the chip warms or cools, so the offset moves
with each opamp's own drift and with the trims' scale. The t DACs take a reference that tracks
the main input pair's transconductance and the aux pair's degeneration, and the d DACs one that
holds their step within a few per cent. ibias is taken as constant over temperature.

The temperature sweep (`make sweep-drift`, ten mismatch samples at tt, the whole circuit in
transistors with stage 1 extracted, +5 mV external offset, codes found at 27 C and held as
static levels; doc/sweeps.md names its commit and dates) gave this worst output offset over 0,
14 and 28 dB:

| held at (C) | median (mV) | 95% point (mV) | largest (mV) |
|---|---|---|---|
| -40 | 1.66 | 2.76 | 3.22 |
| 0 | 1.09 | 2.41 | 2.68 |
| 27 | 1.14 | 2.42 | 2.65 |
| 50 | 1.06 | 2.58 | 2.72 |
| 85 | 1.33 | 3.67 | 4.74 |

Calibrated at -40 C and used at 85 C, the 95% point was 5.29 mV (9 of 10 samples within 5 mV);
calibrated at 85 C and used at -40 C, 3.77 mV (10 of 10). With ten samples the 95% point rests
on the two largest, so it is a coarse estimate. These runs were made before the calibration's
votes were sized per set-up (see Calibration); the transistor runs hold no decision noise, so the
codes that they find do not depend on the votes.

The project's own temperature row (temp_offset, in the results above) repeats the 27 C
calibration at each corner with two mismatch samples and judges it at the corner's own
temperature.

## Behavioural model

The Verilog-A model (model/vga_model.va, compiled by OpenVAF, module vga_model) stands in for
vga_analog. Its ports are vga_analog's, in vga_analog's order, with one more port after them,
cmp_vn, the comparator's decision noise input (tie it to vss where you don't want noise). It gives
each stage its resistor network side by side (R0, the string from N to the selected tap and from
the tap to the output), stage 1's input shunt with the 0 dB tap, a one-pole opamp with its DC
gain, offset, output common mode and trim input, outputs that clip at the opamp's swing, the input
short as a resistance, and each trim DAC as its seven bit currents, so every code step is its own.
The comparator is a smooth sign with its offset while en and cmp_en are high, sampled by sar_ctrl
at its strobe. en low powers the model down: the opamps stop driving their outputs and ibias is
held low.

The model bench takes the network and opamp parameters from block runs at the same corner, each
block alone with the bias block: stage 1 (stage1_core with its DACs, driven through the 1 kohm
legs and loaded by stage 2's string), stage 2 and the buffer (each with its DACs, driven by an
ideal source as an opamp drives them in the chain, and loaded by what follows), and the strings
of stage 2 and the buffer alone between forced ends. Each opamp's gain is read from its summing
nodes at 1 kHz, its GBW from its stage's -3 dB point and feedback factor, the shunt from stage 1's
0 dB point and the swing from operating points with each input overdriven either way. The
bench's log names the block run behind every parameter. It then compares the model's gain at
1 MHz with the whole circuit's at all 29 steps.

| figure | limit | what it compares |
|---|---|---|
| model_gain | 0.3 dB | the model's gain at 1 MHz against the transistors' at all 29 steps, each corner |
| model_offset (own row) | 2 % | the DC output offset at 0, 14 and 28 dB for fixed unequal trim codes and +5 mV, over the larger of the transistors' offset and 5 mV, two mismatch samples a corner |
| model_trim_step (own row) | 0.264 mV | the d trims' input-referred step that the model takes (bit currents times R0 plus the driving resistance) |

For the offset row and the yield row, the model takes each sample's own values from one ngspice
run of the whole circuit: each opamp's offset and trim transfer from two operating points with
every short closed and both stages on their 0 dB taps (referred to its input through the
summing nodes that the circuit shows), each opamp's output common mode, the DAC bit currents, the
input-short resistances, and each string's shares side by side from one AC point (stage 1's
resistances from its current in the source legs). The comparator's offset comes from its own
bench (a binary search of strobed decisions, 12 halvings of +/-10 mV). The decision noise is a
seeded piecewise-constant voltage at cmp_vn, a new value each clock, whose rms at each
calibration step is the yield bench's own .noise estimate at the run's corner (devices nominal,
no KLU), made in the same run.

The model leaves out:

- the wake from power-down (it wakes at once), the supply current and the bias block;
- noise other than the seeded decision noise, and any distortion below the clipping level;
- the opamps' second poles, slew rate and common-mode loops, and the switches' resistance in the
  taps (the input shorts' and the shunt's are kept);
- temperature: it is parameterised at one corner and temperature at a time.

## Plots

`make datasheet-plots` draws these plots (scripts/datasheet_plots.py) from the runs that
`make datasheet-runs` made for them, at commit 26dd6da with uncommitted changes in the work tree,
started on 2026-12-23 at 17:52 UTC.

![Gain at every code at the four corners](img/gain_steps.png)

Gain at 100 kHz from the pins at every code, and its difference from the code, at the four
corners. Run: `signoff sim signoff/vga.toml gain --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/datasheet/gain`.

![Frequency response at 0, 14 and 28 dB](img/frequency_response.png)

Gain from the pins at 0, 14 and 28 dB at tt, with -3 dB points at 27.2, 13.1 and 9.26 MHz. Run:
`signoff sim sweeps/characterise.toml datasheet_response --corner tt -j 2 --out build/datasheet/datasheet_response`.

![Settling after a gain change, and wake](img/settle_wake.png)

On the left is the slowest of the 58 adjacent gain changes at tt (15 to 14 dB, 52 ns to 1%) with
its 1% band. The output moves by only 0.3 dB there, because the input resistance changes with
stage 1's tap. On the right are the three wakes with the codes kept, at 0, 14 and 28 dB, each as a
share of its final value. Runs: `signoff sim signoff/vga.toml settle --corner tt -j 2 --out build/datasheet/settle`
and `signoff sim signoff/vga.toml wake --corner tt -j 2 --out build/datasheet/wake`.

![Calibration transient](img/calibration.png)

The calibration at tt from reset with +5 mV external offset, then the 20 mV steps at 0, 14 and
28 dB. The lower plot shows the codes on the five DACs' inputs as the six searches run (the d2
lines carry d2[0] and then d2[1]), and the red line is the rise of cal_done. Run:
`signoff sim signoff/vga.toml calib --corner tt --samples=0 -j 1 --out build/datasheet/calib`,
at commit e2f43e8 with uncommitted changes (the votes sized per set-up in place), 2026-12-23
19:28 UTC; its codes and offsets are those of the CI run.

![stage1_core layout](img/stage1_core_layout.png)

stage1_core as drawn (162.7 x 256.8 um), with its pins and a 20 um scale bar, plotted by
`make layout-png` from the GDS of `make layout` at commit 346616a (the drawing is unchanged
since).

![Residual offset after calibration, every sample](img/residual_offset.png)

The residual output offset at each of the 29 gains after the model's calibration with sar_ctrl
and seeded decision noise, 40 mismatch samples at each corner, with the 5 mV limit and the 3 mV
stretch dashed. Run: the yield bench of `.ci/run` on a clean clone of 14ca663 (2026-12-23),
collected by `make yield-residual` into sweeps/results/yield_residual.csv and drawn by `make
datasheet-plots DATASHEET_OFFSETS=sweeps/results/yield_residual.csv`. These figures are from the
model.

## Verification

The Results come from the project's benches, run by the sign-off command (`signoff run` on each
configuration in signoff/, as `make check` and CI do). Other figures, Offset over temperature and
the plots come from runs outside CI, each named where it is given. Each transistor bench instantiates
the whole circuit as benches/include/dut.spice does: the chip's bias model (a PMOS mirror switched
by en with a real edge, its 10 uA counted in the supply current) into ibias, 1 kohm in each input
leg, and 1 pF on each output. Stage 1 is simulated from its extracted layout in every bench of
signoff/vga.toml and signoff/crossings.toml; the other cells are schematics with estimated wire loads.

| bench | what it runs | figure |
|---|---|---|
| gain | AC at 100 kHz at each of the 29 codes, taps set by static levels, trims at mid-code | worst gain error |
| bw | AC at 28 dB (both stages at 14 dB), trims at mid-code | -3 dB bandwidth |
| loop | each opamp's differential loop opened at its string ends (voltage and current injection), each common-mode loop driven at its opamp's vcm input, every stage at 0 dB | worst phase margin |
| calib | sar_ctrl in co-simulation calibrating from reset with +5 mV external offset (en at 0.5 us, cal_start 1 to 3 us), then 0, 14 and 28 dB, each with a 20 mV step | output offset, step gain error, every code |
| settle | the decoded gain drive of every adjacent code change, up and down, 20 mV DC input, d2 codes 63 and 66 then swapped so the 14/15 dB change flips six d2 bits both ways; reltol 1e-5 | worst time to 1% of final |
| wake | calibrate as calib, then three cycles of 3 us off and 3 us on, waking at 0, 14 and 28 dB with 20 mV input | worst time from en to 1% of final |
| supply | the whole circuit with sar_ctrl as kit cells in transistors, clk at 5 MHz throughout, en high 0.5 to 2.5 us at 28 dB, low 2.5 to 5 us | supply current active and powered down |
| drift | calib at 27 C, then the kept codes as static levels at the corner's own temperature, +5 mV, at 0, 14 and 28 dB | output offset |
| stage1 | stage 1 alone (extracted) at its 0 and 14 dB taps, loaded by stage 2's input | gain error of the block |
| model | the strings alone and the circuit's AC run (block parameters), the circuit and the model at 1 MHz at the 29 codes; per mismatch sample, the model's offset against the circuit's | model gain difference, model offset difference |
| yield | per mismatch sample: the circuit's offsets, trim transfers and DAC bit currents from operating points, the comparator's offset, then the model calibrating with sar_ctrl in co-simulation and seeded decision noise, and the residual offset at all 29 gains | share within 5 mV and 3 mV |
| logic | the reset test in Icarus (RTL and kit-cell netlist), and the self-checking bench of sar_ctrl around the model | unknown outputs, failed checks |
| trim | the same block parameters and trim set-ups, giving the d trims' step in the model | d trims' step |
| flow | the stock OpenROAD flow on sar_ctrl (sky130hd), slow and fast corners with a 5% derate | violations, slack |

Settle and wake judge 1% of 20 mV on nodes near 0.9 V, so those decks tighten reltol to 1e-5 and
take 'final' as the mean of the last tenth of a record several settling times long. The supply
record is 5 us because the logic's 510 kit cells in transistors cost about 0.15 s a time point.

The runs outside CI are `make crossings` (every row's bench at the eleven crossings of process,
supply, temperature and passives, in doc/crossings.md), `make sweeps` (DAC steps, comparator and
opamp offsets, the .noise estimate of decision noise and calibration over 10 samples a corner, in
doc/sweeps.md) and `make sweep-drift` (ten samples with the codes kept over temperature).
