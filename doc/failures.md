# Design failures met, with cause and fix

Each entry names the bench and corner that showed it. Figures before the stage-1 layout are from
the schematic; later entries say where stage 1 was extracted.

## Comparator: history-dependent offset of about 5 mV
- Seen in: benches/blocks/comparator_dec.sp (tt), with the SR latch built from two NANDs read
  directly on the StrongARM's output nodes ql/qr.
- Cause: the NAND latch loaded ql and qr unequally (one gate input each, and the latch state set
  which side saw the switching input's Miller charge), so the StrongARM's regeneration started
  from a state-dependent imbalance. The decision threshold moved with the previous decision.
- Fix: ql and qr each drive one equal inverter, and the inverters set a NOR SR latch; both outputs
  see the same load whatever the latch holds. Same bench after the fix: no sign error, offset 0 at
  the bench's resolution, decision about 0.6 ns.

## Trim DAC: LSB twice the plan's
- Seen in: benches/blocks/dac7_step.sp and benches/blocks/ota_trim.sp (tt).
- Cause: the unit current was first taken as ibias/64 (31.25 nA) with the aux pair's degeneration
  at 46 kohm, giving about 0.31 mV input-referred per code, twice the 0.156 mV LSB of the plan; the
  +/-10 mV range then spanned only half the codes.
- Fix: unit current ib/128 = 15.6 nA from a 2 uA DAC bias (diode of 128 units), and the aux pair's
  degeneration doubled to 92 kohm (two 46 kohm res_high_po in series). The block bench then gives
  31.7 nA per code differential, mid-code step 0.96 LSB.

## Trim DAC: slow to wake
- Seen in: benches/blocks/dac7_step.sp (tt): the output reached its final current 1.14 us after
  the bias returned, from a discharged gate line; then in `signoff sim signoff/vga.toml wake
  --corner tt`: wake_ns 1183.5, the wake row missed. Read from its record: at every gain the output
  first shows the +5 mV external offset uncorrected (at 28 dB 0.559 V against a final 0.438 V) and
  comes down to final between 0.8 and 1.2 us, as the d1 DAC's current comes up.
- Cause: the gate line of the 255 unit sinks (W/L 0.5/8, long for matching) and the 128-unit diode
  is charged by the DAC's 2 uA bias alone, and its settling goes as C over the diode's gm, which in
  weak inversion is fixed by that current.
- Tried, in the block bench at tt: a source follower from the diode's drain driving the gate line
  (a beta helper, 2 or 8 um wide lvt, 50 or 100 kohm sink, 5 fF to 2 pF on the diode's drain):
  it oscillated with a small drain capacitance and woke in 1.3 to 1.6 us with one large enough to
  be stable. Not kept.
- Fix: a diode of 512 units fed 8 uA (the units still get 15.6 nA each): the block bench then gives
  wake_us 0.66 (tt), 0.69 (ss_cold), 0.70 (ss_hot), 0.63 (ff_cold), and the whole-circuit wake
  bench at tt 719.8 ns. Cost: 6 uA more for each of the five DACs. A diode of 1024 units at 16 uA
  gave 0.58 us at tt, not worth its area.

## Block bench: over-long measure expression
- Seen in: benches/blocks/comparator_dec.sp: ngspice refused a .meas with a max() over many
  sub-measures (an error in the expression's right-hand side voids the run).
- Cause: ngspice's parser limit on one long expression.
- Fix: the bench prints each decision time td_* on its own line.

## Comparator: offset sigma 2.3 mV, output offset 8.5 mV after calibration
- Seen in: `signoff sim signoff/vga.toml calib --corner tt`: mismatch sample 1 left 6.3, 7.8 and
  8.5 mV at 0, 14 and 28 dB (tb code 37, the others near mid-code); the nominal run left 0.49 mV.
  The comparator bench with 8 mismatch samples at tt gave offsets from -3.4 to +2.3 mV (sigma
  about 2.3 mV, against the plan's 1 mV).
- Cause: the first search takes the comparator's offset into the buffer's trim, so it stays at the
  output one to one at every gain. A mismatch probe at tt (pairs of diode-connected devices at
  5 uA, 24 pairs a type) gave a dVgs sigma of 1.6 mV for the lvt preamp pair (30/1), 3.7 mV for
  the StrongARM pair (4/0.5) and 14.5 mV for its cross-coupled devices (2/0.15), with a preamp
  gain of only 5.5 to divide the latch's part.
- Fix: preamp pair 60/2 a side (0.7 mV in the same probe), loads 80 kohm (gain about 11),
  StrongARM pair 8/0.5 and cross-coupled devices 4/0.3. The comparator bench then gave offsets
  from -1.25 to +1.25 mV over the same 8 samples (sigma about 0.9 mV); at nominal, no sign error and
  decisions in 0.5 to 0.85 ns.

## Opamp: 43 deg of phase margin at ss_cold
- Seen in: `signoff sim signoff/vga.toml loop --corner ss_cold`: pm_dm2 43.1 deg, pm_dm1 46.4 deg
  (the row asks 45); 56.6 deg at tt, 50.7 deg at ff_cold.
- Cause: the input pair runs in weak inversion, where gm rises as the temperature falls; the
  crossover of each stage's differential loop rose with it towards the second-stage pole, with the
  nulling resistor (about 1 kohm) putting its zero near 0.3 GHz, too high to help.
- Tried (loop bench at ss_cold and ff_cold, bw bench at ss_hot): Cc 1.3 pF, 47.8 deg; Cc 1.49 pF,
  51.3 deg but bandwidth at 28 dB down from 10.8 to 6.9 MHz at ss_hot; Cc 1.3 pF with Rz 1.5 kohm,
  53.3 deg and 7.8 MHz.
- Fix: Cc kept at 1.07 pF, Rz doubled to about 2 kohm (zero near 0.1 GHz): 53.1 deg at ss_cold,
  58.1 deg at ff_cold, 65.2 deg at tt, 64.9 deg at ss_hot; bandwidth 9.5 MHz at ss_hot. Above the
  crossover the loop gain stays below its crossover value, with at least 14 dB of gain margin
  (read from the bench's records at ss_cold and ff_cold). The netlist now has Cc 1.2 pF (MIM,
  24.5 x 24.5 um) and Rz 2.9 kohm (res_high_po, W 1.41 um, L 11.5 um), from the two entries below.

## Trim DAC: binary weights wrong at the ss and ff corners
- Seen in: benches/blocks/dac7_step.sp, nominal devices: the 63 -> 64 step was 0.96 LSB at tt but
  1.72 LSB at ss_cold, 1.56 at ss_hot and 0.04 at ff_cold (the plan's budget is within 0.5 LSB of
  1). A run with one code bit at a time gave bit 0 at 0.59 LSB/2 units and bit 6 at 31.76 (of 32)
  at ff_cold.
- Cause: each weight was one device of 2^k fingers (w = 0.5 um a finger). In these models, as
  ngspice reads them, devices of different finger counts (total widths) take different corner
  shifts: a probe of one finger against 2, 8 and 64 fingers at the same bias gave per-finger
  current ratios of 1.000 at tt, 0.90 / 0.83 / 0.81 at ff_cold and 1.12 / 1.22 / 1.24 at ss_cold.
- Fix: every weight, and the diode, is m copies of the one unit device (m on the kit's device,
  mult = m so that its mismatch is that of m units). The probe then gives ratios of 1 at every
  corner, and the mid-code step is 0.96 (tt), 0.84 (ss_cold), 0.90 (ss_hot), 0.98 LSB (ff_cold).
  The bias block's PMOS mirror and the opamp's NMOS bias mirrors, ratios of like units too, were
  rewritten the same way.

## Opamp: gain error 1.0 dB at fs, 85 C
- Seen in: `signoff sim sweeps/crossings.toml gain --corner x_fs_hot_hv`: err_db 1.00 (the row asks
  0.3); an operating point there gave the first-stage loads 0.39 V of Vsd against a Vdsat of 0.45 V
  (fixed part, 12.6/2) and 0.36 V (CMFB part, 18/1.5), and the opamp's open-loop gain 52.5 dB
  (benches/blocks/ota_ac.sp).
- Cause: the loads' Vsd is the second stage's Vsg, which the fast lvt PMOS brings down to 0.39 V
  hot; loads of small W/L leave saturation there, and their output conductance triples.
- Fix: loads of m copies of an 8/2 unit at about 2 uA (fixed part 22 units), CMFB part 8 units of
  6/1.5 carrying a smaller share (14 uA), so Vdsat is 0.15 to 0.19 V. Open-loop gain at the same
  crossing 55.4 dB with the first of these, then err_db 0.24 dB with the CMFB share reduced.
  Stage 2's and the buffer's ladders were also rebuilt (below), which moved it to 0.235 dB.

## Opamp: common-mode loop measured with positive feedback at ff_cold
- Seen in: `signoff sim` of the loop bench at ff_cold after the load change: "phase -179.9 deg at
  1 kHz": the closed-loop response from vcm to the output common mode was 1.027 at low frequency.
- Cause: the fixed loads copy the replica pair's current, and the replicas (4/0.5 against the
  pair's 10/0.5 units, drains at vbp against the pair's cascoded drains) carried 18 to 31 % more
  than a pair unit, differently at each corner; the CMFB error pair then sat at 6 against 12 uA,
  its gain from vcm exceeded 1, and the bench's closed-loop method read a loop gain of the wrong
  sign.
- Fix: the replicas are two more pair units, cascoded like the pair (xmcr), so the fixed part
  tracks the pair at every corner; the error pair sits at 14 against 13 uA at tt, ss_cold and
  fs hot. Aux and CMFB tails are m copies of the bias unit too.

## Opamp: 44 deg of phase margin at ss, 1.62 V, -40 C with passives low
- Seen in: `signoff sim sweeps/crossings.toml loop --corner x_ss_cold_rclow`: pm_dm2 44.1 deg.
- Cause: low Cc (cap low) and a low Rz (res low) at the corner where the weak-inversion pair has
  its highest gm; the zero of Rz = 1.7 k sat above the crossover.
- Tried: Rz 2.5 k gave 50.2 deg, then 48.6 deg once ladder2's wider resistors were in.
- Fix: Rz 2.9 k: 52.4 deg there, 62.1 deg at ff_cold, gain margin at least 10 dB at ss_cold and
  ff_cold; bandwidth at 28 dB 8.16 MHz at ss_hot (schematic).

## Trim scales drift with temperature
- Seen in: a deck holding the whole VGA at 28 dB and stepping t1 and d1 by 32 codes at -40, 27
  and 85 C (operating points, tt), with the DACs' bias from a constant 8 uA: the t1 step moved
  -9.4 % and +8.7 %, the d1 step -2.0 % and +2.4 % against 27 C.
- Cause: the t trim's input-referred step is I_t Rt / ((Rd + 2/gm_aux) gm1), and gm1 falls with
  heat at a mirrored current; the d step is Iu (R0 + Rs), with R0 of res_high_po (+5.1e-4/K).
- Tried: an amplifier loop forcing ibias*Ra across Rb. A PMOS-input amplifier ran out of output
  range at 1.98 V (a 70 mV loop error hot), an NMOS-input one with a PMOS pass device needed 12 pF
  of compensation against the Rb node's pole near 25 MHz, and a Miller capacitor across the pass
  device drove Rb's node 0.5 V below ground at each wake. A p-well resistor (res_iso_pw) for the t
  reference's coefficient gave resistances that did not rise with temperature (11.8, 23.2 and
  20.3 k at -40, 27 and 85 C) with its terminals near vdd, so it was dropped. Copies of ibias
  through the NMOS and then the PMOS mirror drifted by -1.9 % and +1.2 % at ss, 1.62 V.
- Fix: degenerated PMOS mirrors in the bias block, each output ibias*Ra/Rb: Ra of res_high_po,
  Rb of plain poly and n+ diffusion for the d DACs, Rb of n+ diffusion with the outputs at 14
  times the diode's density (a PTAT term) for the t DACs; each diode's current is one NMOS copy
  of the ibias diode. The same deck then gave the d1 step within +0.6 % (tt), +0.9 % (ss) and
  +1.1 % (ff) and the t1 step within -1.5 % to +3.1 % at the three process corners; the t
  reference's remaining error is curvature (both ends above 27 C) that a linear term can't take.

## Bench bias current not constant over temperature
- Seen in: the same study: the bench's chip bias delivered 9.40, 9.46 and 9.50 uA at -40, 27 and
  85 C (10 uA meant).
- Cause: the enable switch in series with the bench mirror's source (4/0.15) dropped enough to
  change its Vsg.
- Fix: a 40/0.15 switch in benches/include/chip_bias.spice: 9.90, 9.91 and 9.92 uA.

## Gain spread from resistor mismatch
- Seen in: `signoff sim` of the calib bench at tt with two mismatch samples: the function row's
  gain error 0.338 dB in sample 1 (limit 0.3); the gain bench with the same samples gave 0 dB
  codes from -0.17 to +0.04 dB.
- Cause: the head of a res_high_po device carries 6.3 %/sqrt(W) of mismatch on its 300 ohm
  (W = 1 um), so strings of many short W = 1 devices (the tap segments) spread the gain. A Monte
  Carlo of ladder2 alone with an ideal opamp (20 samples, tt): 0.043 dB sigma at 0 dB with short
  W = 1 pieces; a draft of ladder1 from 800 ohm units of W = 0.69 um gave 0.072 dB.
- Fix: ladder2 and the buffer's resistors at W = 2 um (0.017 and 0.019 dB sigma at 0 and 14 dB
  for ladder2); the buffer as four like 5 k units a side; ladder1's 800 ohm units at W = 1.41 um
  (0.027 and 0.032 dB sigma at 0 and 14 dB over 24 samples, stage 1 alone, ideal opamp). W = 2 um
  is not a width that the kit makes; ladder2 and the buffer are now at W = 2.85 um (see Poly
  resistors at widths the kit does not make, below).

## Ladder2: gain steps follow the res corner
- Seen in: ladder2 alone with an ideal opamp: up to -0.108 dB at ff_cold and +0.089 dB at ss_hot
  (0 dB tap).
- Cause: one long device each for R0 and the 0 dB feedback part against 15 short tap segments:
  the two sides of each tap's ratio held unlike shares of head resistance, which has no
  temperature coefficient and its own corner.
- Fix: R0 as 4 pieces and the feedback part as 15, chosen so that each tap's two sides carry near
  equal head shares: within 0.018 dB at ff_cold and ss_hot at W = 2 um. The pieces are now at
  W = 2.85 um with their lengths recomputed by scripts/ladder_lengths.py for that head share.

## Stage 1 drawn: phase margin taken by the ladder and the summing wiring
- Seen in: the loop bench with a first draft of stage 1 extracted: 43.8 deg at ss_cold against
  58.2 deg on the schematic (the first-cut opamp).
- Cause: capacitance along the string's high-impedance middle (found by deleting groups of
  extracted capacitors from the run's netlist): coupling between interleaved heads and jumpers of
  the two sides, which counts double for a differential signal, head capacitance to substrate,
  and long tap and summing tracks.
- Fix: jumpers moved outside the heads, neighbouring units of one side joined by li, the sides
  interleaved in groups of four, the string folded so the taps cluster, the switch row placed
  just under the array and the array's two rows facing one channel.

## Stage 1 drawn: floating dummy resistors
- Seen in: the stage1 bench on the extracted netlist: a singular matrix, the operating point
  reached only through the transient fallback.
- Cause: the dummy resistors at the row ends were shorted end to end but tied to nothing.
- Fix: the dummies are tied to substrate taps.

## Stage 1 drawn: two nets' drops on one column
- Seen in: LVS: vbp shorted to outp, and later a14p shorted to a0p.
- Cause: two nets' vertical drops placed on the same column of a channel.
- Fix: nets whose pins come from above take the upper tracks, and the layout script stops on any
  two drops of different nets that meet.

## Opamp: 47 deg of phase margin with stage 1 extracted
- Seen in: `signoff sim sweeps/crossings.toml loop --corner x_ss_cold_rclow` with stage 1
  extracted and its ladder at W = 1.41 um: pm_dm1 47.3 deg (49.6 deg with W = 0.69 um units).
- Tried: Rz 3.5 k: stage 1 51.5 deg, but the buffer's loop fell to 31 deg at ss_cold, its
  gain at high frequency (gm1 Rz beta, the buffer's summing node being light) above 0 dB.
- Fix: Cc 1.2 pF with Rz 2.9 k: stage 1 51.5 deg at x_ss_cold_rclow, the buffer 64.5 deg at
  ss_cold; bandwidth at 28 dB 7.26 MHz at ss_hot (stage 1 extracted).

## Logic bench: a t1 vote answered by an unsettled chain
- Seen in: the logic bench (sar_ctrl in co-simulation around the behavioural model at fixed
  values), with an early set of offsets: the first vote of bit 1 in step 3 came out wrong and the
  majority of 5 outvoted it.
- Cause: in step 3 (stage 1 shorted at 18 dB) the chain's noise gain is about 42, so with the
  model's 100 MHz GBW its time constant is about 66 ns, and one clock a decision at 5 MHz leaves
  about 6% of a code step unsettled when cmp is sampled. A decision that close to its trip point
  can go either way.
- Fix: in the bench, each expected decision must clear its trip point by five comparator widths
  plus twice the estimated unsettled share, and the bench stops with an error where a chosen set
  of offsets breaks that. The circuit's calibration is unchanged: the calib bench meets its rows at
  every corner, and the majority of 5 on bits 1 and 0 covers such a vote.

## Yield: decision noise in the d2 searches
- Seen in: the yield bench (the model calibrating with sar_ctrl, seeded decision noise from the
  .noise estimate), 40 samples a corner before CI: yield_5mv 0.95 at tt (2 of 40 over 5 mV,
  worst 6.25 mV), 0.975 at ss_cold and ss_hot, 1 at ff_cold, so the row held by one sample.
  Rerunning the worst sample without noise left 1.84 mV.
- Cause: the comparator sees 2.1 to 2.6 mV rms in the d2[1] set-up against a 0.79 mV step at the
  output (2.9 to 3.1 LSB rms). A majority of 5 on bits 1 and 0 alone leaves the single strobes of
  bits 3 and 2 to decide residues within the noise, and a SAR can't undo a wrong early bit.
- Fix: the votes are sized per set-up from the estimate (rtl/sar_ctrl.sv, VOTED): bits 3 to 0 in
  the d2 searches, bits 1 and 0 in tb and d1, none in t2 and t1, whose noise is under 0.3 LSB rms
  and whose residue the d searches take up. Same 108 clocks. Same 160 samples: 40 of 40 within
  5 mV at every corner, worst 4.76 mV at ss_hot; within 3 mV 0.875 to 0.95 (stretch row, pending).

## Poly resistors at widths the kit does not make
- Seen in: reading the cells against Magic's technology file for sky130A, whose high-resistance
  poly is made at 0.35, 0.69, 1.41, 2.85 and 5.73 um only: ladder2 and the buffer's resistors
  were at W = 2 um, the bias block's and the comparator's at W = 1 um. The kit's scalable model
  takes any width, so every bench passed.
- Fix: ladder2 and the buffer at 2.85 um, the bias block and the comparator at 1.41 um, each value
  kept; a project test (tests/measure/test_cell_resistors.py) fails on any other width in cells/.
- Then: with the lengths recomputed for the exact ratios, gain_error grew by about 0.005 dB at
  every corner and crossing (0.2626 dB at x_fs_hot_hv), because the old lengths, rounded to
  0.01 um, had left taps 13 and 14 about 0.004 dB high, which made up for part of stage 2's own
  loss from its finite loop gain (0 to 0.036 dB across the taps at tt). Each ladder2 tap is now
  placed above nominal by that loss (scripts/ladder_lengths.py takes it from the gain bench at
  tt): gain_error 0.101 dB at tt and 0.225 dB at x_fs_hot_hv (`signoff sim` of the gain bench).

## Trim bench broken by the chain's new hierarchy
- Seen in: `signoff sim signoff/vga.toml trim --corner tt` after vga_analog was split into a
  wrapper and its chain (so the loop bench can open each loop): the run stopped at an invalid
  vector v(x1.xc.o1p).
- Cause: the stage outputs became ports of the chain, so their flattened names are vga_analog's
  (x1.o1p), not the chain's.
- Fix: the model and yield benches probe the stage outputs as x1.o1p, x1.o2p and the chain's
  inner nets as x1.xc.*.

## Model offsets: the block runs' network missed the sample's own errors
- Seen in: `signoff sim signoff/vga.toml model --corner tt --samples 6` once the model took its
  network and opamp gains from block runs (each stage alone, nominal at the corner) and stage 1
  had its input shunt and new drawing: model_offset 1.4 to 18.5 % (the own row asks 2 %), five of
  six samples over, against 0.47 to 0.88 % before.
- Cause, found one step at a time (worst of the six samples after each):
  1. Each opamp's input error was referred through the model's nominal network at the search
     taps, where stage 1's 18 dB tap leaves one unit below the tap: referring through the
     summing nodes that the circuit itself shows left 10.8 %.
  2. The sample's own string ratios (one AC point of the whole circuit): 9.1 %.
  3. A mismatch sample's opamp holds its output common mode up to 40 mV off vdd/2 (CMFB offset),
     which drives a common-mode current through each string; with unlike sides that current
     leaves a differential error at the summing node (87 uV at stage 1's in sample 4, 28 dB),
     which a model with one network a stage and its outputs at vdd/2 can't have. Each side's
     network and each opamp's output common mode in the model: 5.6 %.
  4. At the search taps stage 2's output swung +0.17 and -0.33 V in the two trim operating
     points, where the opamp's input error is not that of the small outputs that the offset row
     and the calibration see. Trim points at the 0 dB taps, outputs within a few times the
     input error: 2.1 %.
  5. Stage 1's sides scaled by the block runs' total lost the sample's own total, which sets
     what the common-mode currents leave. Stage 1's resistances from its current in the source
     legs: 1.36 %.
- Fix: all five kept (benches/model_offsets.py, model/vga_model.va). The model_gain row still
  takes only the block runs' parameters.

## Yield: its own .noise estimate took minutes a sample
- Seen in: the yield bench with a .noise run of its own at each of the six set-ups, through
  the run's header and netlist and without KLU: about 7 minutes of CPU a sample, so 160 samples
  would far exceed CI's time.
- Cause: without KLU every operating point of a mismatch sample went through gmin stepping,
  50 to 90 s each; the comparator-alone fixture in the same deck made them fail to converge.
- Fix: the estimate is made with the devices nominal at the run's corner (it is a corner figure),
  with nodesets from the whole circuit's own operating point, the comparator alone in a deck of
  its own, and five points a decade integrated as power-law segments (within 1 % of twenty a
  decade at tt, and exact for a pole's slope): about 15 s of CPU a sample.

## Handshake: flow slack of -40 ns
- Seen in: `signoff sim signoff/vga.toml flow` after the new calibration handshake: slack
  -40.8 ns at slow and -40.3 ns at fast.
- Cause: cal_done now has a combinational path from cal_start, which the constraints timed with
  the 20 ns bound of the asynchronous inputs less cal_done's 60 ns output budget.
- Fix: that path has its own bound of 80 ns (flow/sar_ctrl.sdc): slack +0.334 ns slow and
  +0.125 ns fast.

## Handshake: the calib measure saw a short close at t = 0
- Seen in: the calib bench on the top cell with the gate-level netlist in d_cosim: "sh1 never
  closed".
- Cause: the kit cells' flops are unknown for the first nanosecond, before the power-up reset
  reaches them, and the output bridge drove an unknown as vdd/2, so cal_done crossed 0.5 at
  about 0.5 ns.
- Fix: the gates include drives an unknown low; the Icarus reset test still fails on any unknown
  output.

## Handshake: a stale cal_done for one clock
- Seen in: tracing rtl/sar_ctrl.sv by hand: a one-clock rise of cal_start still in the
  synchroniser at the edge where a calibration ended would set done and read 1 for one clock.
- Fix: done is cleared by any rise in the synchroniser. No bench case exercises that exact
  coincidence.

