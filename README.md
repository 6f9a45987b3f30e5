# saffron-gain: baseband VGA with offline offset calibration (SKY130)

The baseband variable-gain amplifier of one channel of a zero-IF receiver, at transistor level on
SKY130: fully differential, 0 to 28 dB in 1 dB steps, output offset within 5 mV at every gain after
one offline calibration, no high-pass filter in the signal path, so it powers down and wakes within
1 us. Supply 1.62 to 1.98 V, -40 to 85 C; input from a 1 kohm source a leg, 1 pF on each output.

The offset technique is gain-independent offline calibration, after "A zero-IF VGA with
gain-independent offline offset control" (a 0.5 um CMOS design) and "Digital Calibration of
Operational Amplifiers and Influence of Calibration Circuitry" (Sovcik, Stopjakova, Arbet, Nagy,
Kovac): each opamp's own offset is nulled through a degenerated auxiliary input pair (trim t), and
each stage's external offset by a current into the node between the stage's series resistor and
its string (trim d), which acts the same at every tap.

```
               d1 DAC -> N1                  d2 DAC -> N2             (d2[0] for 0..14 dB,
     t1 DAC -> aux pair          t2 DAC -> aux pair        tb DAC      d2[1] for 15..28 dB)
vinp ------R0--+--ladder1--[ota1]---R0--+--ladder2--[ota2]---R0--+--[otab]--+--> voutp (1 pF)
vinn ------R0--+ 0/14/18 dB  stage 1    |  0..14 dB  stage 2     | buffer   +--> voutn (1 pF)
              N1 (short sh1)           N2 (short sh2)           Nb (short shb)   |
                                                                     comparator <+
ibias (10 uA) -> bias: mirrors, vcm, power-down          (preamp + StrongARM + SR latch)
gain[4:0] en clk rst_n cal_start -> sar_ctrl (SystemVerilog) <- cmp_out
                                    -> taps, shorts, trim codes, cal_done
```
The 1 kohm source legs ahead of vinp and vinn are the benches', outside the IP.

Calibration is six SAR searches of 7 bits (tb, t2, t1, d1, d2[0], d2[1]), each in its own set-up
of taps and shorts, with one polarity bit a step and majorities of 5 strobes on the last two
decisions; 108 clocks, 21.6 us at 5 MHz. Trim codes are kept through power-down; the clock is
gated inside except while calibrating.

## Results

Worst figure per row and corner from one run: `.ci/run` on a clean clone of commit c3a8bc4 in a
fresh temporary folder with nothing beside it, and an empty HOME (2026-12-23; `signoff run
signoff/vga.toml` took 1006 s, the whole of .ci/run 1010 s, ending SIGNOFF OPEN; with nothing
beside the clone the lock check had nothing to compare, N/A). An earlier run of commit d7b172a,
a clone beside the shared lock, gave the same figures to the last digit and passed the lock check. Every figure is from the schematic (transistors, estimated wire loads); none
is from an extracted layout yet, and none from the model. Corners: tt 1.8 V 27 C; ss_cold 1.62 V
-40 C; ss_hot 1.62 V 85 C; ff_cold 1.98 V -40 C (passives follow the process).

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain_error: worst gain error at 100 kHz, 29 steps | <= 0.3 dB | 0.096 | 0.089 | 0.091 | 0.201 |
| bandwidth_28db: -3 dB bandwidth at 28 dB (schematic; the row asks for stage 1 extracted) | >= 5 MHz | 11.9 | 14.4 | 9.32 | 15.8 |
| cal_offset: worst output offset after calibration, 0/14/28 dB, 2 mismatch samples | <= 5 mV | 1.48 | 1.40 | 1.22 | 1.74 |
| function_tt: the same, no mismatch | <= 5 mV | 0.488 | - | - | - |
| function: worst step gain error after calibration, 2 mismatch samples | <= 0.3 dB | 0.100 | 0.078 | 0.177 | 0.172 |
| settling: worst of 58 adjacent gain changes to 1% of final | <= 200 ns | 44.5 | 50.1 | 57.1 | 31.7 |
| wake: enable to 1% of final, codes kept, 0/14/28 dB | <= 1000 ns | 725 | 819 | 790 | 684 |
| idd_active | <= 4 mA | 2.12 | - | - | - |
| idd_powerdown (clock running, logic as kit cells) | <= 2 uA | 0.147 | - | - | - |
| stability: worst phase margin of the six opamp loops | >= 45 deg | 65.2 | 53.3 | 65.0 | 58.0 |
| logic_reset: outputs unknown after reset (Icarus, RTL and kit cells) | 0 | 0 | - | - | - |
| model_gain, yield_5mv, yield_3mv (stretch), logic_bench, flow_* | | not built | | | |

The planted fault (the d1 trim DAC wired with its outputs swapped) was caught by function_tt in
the same run: 265.8 mV of output offset.

Time of one run of each bench in the run of d7b172a (from its run folder's files; runs go in parallel):
gain 141 to 291 s, bw 15 to 24 s, loop 38 to 51 s, calib 127 to 211 s (nine runs), settle 130 to
183 s, wake 499 to 551 s, supply 503 s (tt only), logic under 1 s; the planted fault 133 s.

## Commands

    make main      # the main job: the whole circuit, sar_ctrl calibrating it, then amplifying at 0, 14, 28 dB, at typical
    make check     # the tests, as CI runs them: signoff run on each configuration, the project's tests, the pending list

Both need the tools of this machine kind on PATH: ngspice 45, Icarus Verilog (iverilog, vvp),
Yosys, python3, and `signoff`, the sign-off command that judges the project (`signoff help`).
The kit is sky130A under $PDK_ROOT. `signoff run` ends with one line; only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make check` prints last.

`make` builds what is built from source: the logic's co-simulation image for ngspice's d_cosim
(Icarus), its kit-cell netlist (Yosys with sky130_fd_sc_hd) and the settle bench's generated drive.
`make test` runs the project's own tests only (the measurement scripts' tests and the logic's
Icarus bench and reset test, on the RTL and on the kit-cell netlist).

## Layout of the project

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: ota, stage1_core, ladder2, ladderb, dac7, comparator, bias (leaf cells), vga (the hierarchy above them) |
| rtl/ | sar_ctrl (gain decode, sequencer, SAR searches, retained trims) and its clock gate |
| benches/ | the sign-off benches (gain, bw, loop, calib, settle, wake, supply), their includes and the co-simulation wrapper; benches/blocks/ holds block benches run while designing |
| measure/ | the measurement scripts that the benches' post steps run, printing `name = number` |
| signoff/ | vga.toml (the configuration), vga.limits.toml (the locked limits, an unchanged copy), pending (what is not met or not built yet) |
| tests/ | tests of the measurement scripts and the logic; the planted fault's patch |
| doc/ | design_review.rst (the review table), failures.md (design failures with cause and fix), crossings.md and sweeps.md (runs outside CI, generated), img/ (layout plot) |

## What is not built yet

signoff/pending lists every row not met, with its figure and reason, and every part not built:
the drawn and extracted stage 1, the behavioural model and its rows, the yield rows, the logic's
bench around the model and its flow through the stock OpenROAD flow, and the planted faults of the
layout, the logic and the model.
