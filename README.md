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

Worst figure per row and corner from one run: `.ci/run` on a clean clone of commit 2938374
beside the shared lock, with an empty HOME (2026-12-23; the whole of .ci/run took 20.5 min on 8
cores, `signoff run` on signoff/vga.toml 1225 s, signoff/crossings.toml and
signoff/stage1_core.toml 208 s each, side by side). vga and crossings ended SIGNOFF OPEN (only
the listed model, yield, logic-bench and flow rows open), stage1_core SIGNOFF PASS. Stage 1
(stage1_core: its opamp, ladder, tap switches and input short) is simulated from its extracted
layout (capacitance) in every bench; every other cell is its schematic with estimated wire loads.
No figure is from the model. Corners: tt 1.8 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C;
ff_cold 1.98 V -40 C (passives follow the process).

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain_error: worst gain error at 100 kHz, 29 steps | <= 0.3 dB | 0.133 | 0.112 | 0.147 | 0.118 |
| bandwidth_28db: -3 dB bandwidth at 28 dB | >= 5 MHz | 9.26 | 10.8 | 7.26 | 12.4 |
| cal_offset: worst output offset after calibration, 0/14/28 dB, 2 mismatch samples | <= 5 mV | 0.489 | 1.39 | 0.969 | 0.884 |
| function_tt: the same, no mismatch | <= 5 mV | 0.343 | - | - | - |
| function: worst step gain error after calibration, 2 mismatch samples | <= 0.3 dB | 0.084 | 0.069 | 0.094 | 0.070 |
| settling: worst of 58 adjacent gain changes to 1% of final | <= 200 ns | 51.8 | 32.8 | 68.0 | 38.1 |
| wake: enable to 1% of final, codes kept, 0/14/28 dB | <= 1000 ns | 659 | 720 | 745 | 604 |
| idd_active | <= 4 mA | 2.18 | - | - | - |
| idd_powerdown (clock running, logic as kit cells) | <= 2 uA | 0.192 | - | - | - |
| stability: worst phase margin of the six opamp loops | >= 45 deg | 71.5 | 61.7 | 71.1 | 68.2 |
| temp_offset (the project's own row): codes found at 27 C kept, offset at the corner's temperature, 2 mismatch samples | <= 5 mV | 0.489 | 0.844 | 0.779 | 2.09 |
| logic_reset: outputs unknown after reset (Icarus, RTL and kit cells) | 0 | 0 | - | - | - |
| model_gain, yield_5mv, yield_3mv (stretch), logic_bench, flow_* | | not built | | | |

The three crossings that signoff/crossings.toml holds, from the same run:

| row | limit | x_ss_cold_rclow (ss, 1.62 V, -40 C, passives low) | x_ff_hot_lv (ff, 1.62 V, 85 C, low) | x_fs_hot_hv (fs, 1.98 V, 85 C, low) |
|---|---|---|---|---|
| gain_error | <= 0.3 dB | 0.127 | 0.215 | 0.258 |
| bandwidth_28db | >= 5 MHz | 16.1 | 9.25 | 9.76 |
| stability | >= 45 deg | 51.4 | 61.2 | 59.6 |

stage1_core alone, extracted (stage1_gain, worst gain error at its 0 and 14 dB taps): 0.076,
0.066, 0.078 and 0.073 dB at tt, ss_cold, ss_hot and ff_cold; zero DRC errors in the KLayout
deck and in Magic's rules, LVS matched, area 40,756 um2. The planted faults were caught in the
same run: the d1 DAC wired with swapped outputs (function_tt) and side n of the ladder drawn at
side p's jumper level (LVS).

The eleven crossings of the plan, every row's bench, are in doc/crossings.md (`make crossings`,
no row missed); the mismatch, noise and temperature sweeps are in doc/sweeps.md.

Time of one run of each bench in the CI run above (runs go in parallel): gain 87 to 223 s, bw 16
to 34 s, loop 14 to 20 s, calib 172 to 233 s (nine runs), settle 149 to 176 s, wake 569 to 610 s,
supply 436 s (tt only), drift 187 to 225 s (eight runs), logic under 1 s; the planted fault 155 s.

## Commands

    make main      # the main job: the whole circuit, sar_ctrl calibrating it, then amplifying at 0, 14, 28 dB, at typical
    make check     # the tests, as CI runs them: signoff run on each configuration, the project's tests, the pending list

Both need the tools of this machine kind on PATH: ngspice 45, Icarus Verilog (iverilog, vvp),
Yosys, python3 with the klayout module (the layout script; $PYTHON_EXE if set), and `signoff`, the sign-off command that judges the project (`signoff help`).
The kit is sky130A under $PDK_ROOT. `signoff run` ends with one line; only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make check` prints last.

`make` builds what is built from source: the logic's co-simulation image for ngspice's d_cosim
(Icarus), its kit-cell netlist (Yosys with sky130_fd_sc_hd), the settle bench's drive (from an
Icarus run of sar_ctrl's own decode) and stage 1's GDS (layout/stage1_core.py, `make layout`).

Runs outside CI, each writing its results under sweeps/results/ and a generated page in doc/:
`make crossings` (every row's bench at the eleven crossings), `make sweep-drift` (ten samples,
codes kept over temperature), `make sweeps` (DAC steps, comparator and opamp offsets, the .noise
estimate of decision noise, the calibration over 10 samples a corner), `make layout-png`.
`make test` runs the project's own tests only (the measurement scripts' tests and the logic's
Icarus bench and reset test, on the RTL and on the kit-cell netlist).

## Layout of the project

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: ota, stage1_core, ladder2, ladderb, dac7, comparator, bias (leaf cells), vga (the hierarchy above them) |
| layout/ | stage1_core's klayout.db script and its plot script |
| rtl/ | sar_ctrl (gain decode, sequencer, SAR searches, retained trims) and its clock gate |
| benches/ | the sign-off benches (gain, bw, loop, calib, settle, wake, supply, drift, stage1), the sweeps' benches (dac_steps, cmp_offset, ota_offset, noise), their includes and the co-simulation sources; benches/blocks/ holds block benches run while designing |
| measure/ | the measurement scripts that the benches' post steps run, printing `name = number` |
| signoff/ | vga.toml, crossings.toml and stage1_core.toml (the configurations), their locked limits (unchanged copies), pending (what is not met or not built yet) |
| sweeps/ | the configurations of the runs outside CI, and their results |
| tests/ | tests of the measurement scripts and the logic; the planted faults' patches |
| doc/ | design_review.rst (the review table), failures.md (design failures with cause and fix), crossings.md and sweeps.md (runs outside CI, generated), img/ (layout plot) |

## What is not built yet

signoff/pending lists every row not met, with its figure and reason, and every part not built:
the behavioural model and its rows, the yield rows, the logic's bench around the model and its
flow through the stock OpenROAD flow, the planted faults of the logic and the model, the
datasheet, and two budgets of the plan that the sweeps missed (the trim DACs' mid-code step and
the decision noise at the d2 searches).
