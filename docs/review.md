# Review table of the VGA

Each finding of the plan's design review (Design review of the plan, table R1 to R15), and each
case of the second review of the plan (cases 1 to 3 below), with the test or run that shows it
handled, or 'not yet' with the part of the work that will. "CI run" means `signoff run
signoff/vga.toml` as .ci/run runs it; its figures are in the README's table of results.

| id | finding | how it is handled | shown by | state |
|---|---|---|---|---|
| R1 | input shorts leak live upstream stages | the buffer has its own R0 and node Nb (cells/ladderb.spice); in steps 1 and 2 every stage ahead is at 0 dB with its short closed (rtl/sar_ctrl.sv set-up table); switches are lvt, Rsw well under 0.1 R0 | calib bench prints the differential voltage across each closed short (short_n1_mv, short_n2_mv, short_nb_mv) and cal_offset at 0 dB | run in CI (calib, every corner) |
| R2 | ibias has nowhere to go in power-down | benches model the chip's bias as a PMOS mirror from vdd switched by en through its own inverter (benches/include/chip_bias.spice); inside, the bias block ties ibias to vss while en = 0 (cells/bias.spice) | supply bench (idd_pd_ua includes the bias model's output); wake bench restarts that bias model | run in CI (supply at tt; wake at every corner) |
| R3 | clock running in power-down | sar_ctrl gates its own clock with the kit's clock-gate cell (rtl/sar_icg.sv) and runs it only while calibrating | supply bench: clk at 5 MHz throughout, sar_ctrl as sky130_fd_sc_hd cell instances; logic bench case "en = 0, clk running" | run in CI (supply at tt; test-logic) |
| R4 | switches and input pairs at mid-rail at ss_cold | lvt switches and lvt input pairs throughout | loop and bw benches at ss_cold in CI | run in CI; the crossing runs outside CI (slow and cold, fast and hot at low supply, passives against transistors) are not yet run (listed in signoff/pending) |
| R5 | search polarity undefined | one polarity bit a step (POL in rtl/sar_ctrl.sv), taken from the circuit's senses | logic bench checks each search against a golden SAR with the circuit's signs and a control with a wrong sign that must end at an end code; calib bench prints every final code (tb, t2, t1, d1, d2_0, d2_1) and end_codes (codes at 0 or 127) | run in CI (test-logic; calib) |
| R6 | decision noise in the last SAR bits | the last two decisions of each search are majorities of 5 strobes (rtl/sar_ctrl.sv) | logic bench cases "flaky comparator, votes 0 and 4 inverted" and "votes 1 and 3 inverted" | the votes: run in CI (test-logic). The .noise estimate per step and the model's seeded decision noise: not yet (the model and datasheet part; listed in signoff/pending) |
| R7 | DAC nonlinearity at mid-code | unit current ib/128 = 15.6 nA, units W/L 0.5/8 for matching (cells/dac7.spice) | block bench benches/blocks/dac7_step.sp at nominal (mid-code step 0.96 LSB) | DAC mismatch bench with step sizes per sample: not yet (the model part; listed in signoff/pending) |
| R8 | model unchecked on offset | the model carries t and d with their transfers | model bench's own offset row | not yet (the model part; listed in signoff/pending) |
| R9 | mode changes in the logic | cal_start ignored while en = 0; first decision 8 clocks after the start (>= 1.2 us after en); en falling or reset abandons the calibration and keeps earlier trims; gain decoded from the pins without the clock; 29..31 held at 28 dB | logic bench cases "cal_start while en = 0", "cal_start before en", "en falling mid-calibration", "reset mid-calibration", "gain 0..31" (also on the kit-cell netlist); calib bench raises cal_start 0.5 us after en and its first decision comes 8 clocks later | run in CI (test-logic; calib) |
| R10 | wake bench blind to trims | wake calibrates with +5 mV external offset first, then powers down and wakes at 0, 14 and 28 dB | wake bench (measure.wake takes wake figures only after cal_done) | run in CI (wake, every corner) |
| R11 | 1% of 20 mV below solver tolerance | settle and wake set reltol 1e-5 and take 'final' as the mean of the last tenth of a long record | tests/measure: known exponential at 0 dB, band relative to final | run in CI (settle, wake, every corner) |
| R12 | CI time unbudgeted | each bench's `minutes` set from its measured run time | README's table of bench times | measured (README) |
| R13 | CM loops at beta about 1 | each ota's differential and common-mode loop measured in its own stage at 0 dB | loop bench prints pm of dm1, dm2, dmb, cm1, cm2, cmb | run in CI (loop, every corner) |
| R14 | stage-1 gain with the source in its leg | gain is taken at the pins (vinp - vinn) | gain bench | run in CI (gain, every corner) |
| R15 | comparator-cancel mode order | beyond the specification | - | not built (a mode beyond the specification) |

## R11: reltol
The settle and wake decks set reltol 1e-5, as the plan asks. `signoff sim signoff/vga.toml settle
--corner tt` took 155 s at 1e-5 against 113 s at 1e-4, with the same settle_ns (44.83 against
44.81 ns); `signoff sim signoff/vga.toml wake --corner ss_cold` took 493 s at 1e-5.

## Cases of the second review of the plan

| case | what | state | shown by |
|---|---|---|---|
| 1 | offset checked only at the temperature of the calibration: the aux pair's trim current is nearly fixed while the main pair's gm falls with heat, so a trim set at 27 C grows input-referred at 85 C | not built yet. The rule for the trim DAC's reference: its current must track the main pair's gm (a reference from a gm-tracking bias, so that trim / gm stays fixed over temperature), kept in cells/dac7.spice's description. The case, calibrate at 27 C, keep the codes, measure the offset at -40 and 85 C, is listed in signoff/pending (case_temp_drift) | not yet |
| 2 | the settle bench never switched the stage-2 trim DAC | fixed: the settle bench holds d2[0] = 63 and d2[1] = 66 (unequal, either side of mid-code) and the real code selection switches them on every 14/15 dB change, in both orders | settle bench (14 -> 15 and 15 -> 14, both code orders, among its 58 changes): in the CI run named in the README the worst change at every corner was 15 -> 14 dB, 44.5 ns at tt and 57.1 ns at ss_hot (limit 200 ns) |
| 3 | cal_start neither a level nor an edge | already handled in the logic: one calibration per assertion, starting when cal_start and en are both high, re-armed only after cal_start is seen low; minimum pulse 3 clock periods high (en high in the last) and 3 low to re-arm | logic bench cases "held cal_start", "cal_start before en", "cal_start while en = 0", "cal_start pulse of 3 clocks", "en dropped before the start, cal_start held" |
