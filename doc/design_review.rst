Design review table
===================

Each finding of the plan's design review (Design review of the plan, R1 to R15 and the second
round, T1 to T6 and F1 to F4, and the third round on the landed design, V1 to V10 and W1 to W5),
and each case of the second review of the plan (cases 1 to 3),
with its severity, the fix or the reason for none, and the test or run that covers it. "CI run"
means `signoff run` on the configurations in signoff/ as .ci/run runs them; its figures are in
the README's table of results, which names the commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Input shorts leak live upstream stages during the tb and t2 searches
     - serious
     - The buffer has its own R0 and node Nb (cells/ladderb.spice); in steps 1 and 2 every stage
       ahead is at 0 dB with its short closed (rtl/sar_ctrl.sv); lvt switches. The shorts meet
       Rsw <= 0.1 R0 at tt (about 360, 480 and 450 ohm at N1, N2 and Nb) but not at ss_cold (1.7 to
       2.4 kohm), a plan budget listed in signoff/pending; the calibration rows are met there with
       the leak
     - calib bench: short1_mv, short2_mv, shortb_mv and cal_offset at 0 dB, every corner (CI
       run); 40 more samples in doc/sweeps.md (Calibration over mismatch)
   * - R2
     - ibias has nowhere to go in power-down
     - serious
     - The benches' chip bias is a PMOS mirror switched by en (benches/include/chip_bias.spice);
       the bias block ties ibias to vss while en = 0
     - supply bench (idd_powerdown, tt) and wake bench (every corner), CI run
   * - R3
     - Clock running in power-down
     - serious
     - sar_ctrl gates its own clock with the kit's clock-gate cell
     - supply bench with clk at 5 MHz and the logic as kit cells (CI run); logic bench case
       "en = 0, clk running" (make test-logic)
   * - R4
     - Switches and input pairs at mid-rail at ss_cold
     - serious
     - lvt switches and input pairs
     - loop and bw benches at ss_cold (CI run) and at the eleven crossings (doc/crossings.md)
   * - R5
     - Search polarity undefined
     - serious
     - One polarity bit a step, from the circuit's senses
     - logic bench against a golden SAR, with a wrong-sign control (make test-logic); the bench
       around the model takes each step's sense from the model's own slope (logic_bench, CI run);
       calib bench prints every final code and end_codes (CI run)
   * - R6
     - Decision noise in the last SAR bits
     - serious
     - The .noise estimate is 1.6 to 1.7 LSB rms at step 5 and 2.9 to 3.1 LSB rms at step 6
       (2.1 to 2.6 mV at the comparator, not 1.3 mV). With majorities of 5 on bits 1 and 0 of
       every search, the yield bench left 2 of 40 samples over 5 mV at tt. The votes are now
       sized per set-up from the estimate: bits 3 to 0 of the d2 searches, bits 1 and 0 of tb
       and d1, none in t2 and t1 (under 0.3 LSB rms, and their residue is taken up by d1 and
       d2). The calibration stays 108 clocks long.
     - yield bench with the model's seeded decision noise (yield_5mv and yield_3mv, CI run);
       `make sweep-noise` (doc/sweeps.md, an estimate from .noise); logic benches check the
       vote mask strobe by strobe
   * - R7
     - DAC nonlinearity at mid-code
     - moderate
     - Weights are m copies of one unit. Measured, the worst mid-code step error over the five
       DACs is 1.2 LSB at tt and 1.4 LSB at ss_cold against the 0.5 LSB budget (unit sigma 3 to
       7 % against 1.5 %); no change yet, since more unit area slows the wake, and the yield
       rows take each sample's bit currents and are met within 5 mV
     - `make sweep-dac`, 20 samples at tt and ss_cold (doc/sweeps.md, every code in
       sweeps/results/dac_codes.csv); listed in signoff/pending (dac_mid_step_budget)
   * - R8
     - Model unchecked on offset
     - moderate
     - The model carries t and d separately (t at the opamp input through the noise gain, d as
       current into N through R0 and the driving resistance), every DAC bit current, the short
       as a resistance and the comparator's offset; its own row compares it with the
       transistors on DC output offset for fixed unequal codes
     - model bench, model_offset (2 mismatch samples a corner, CI run)
   * - R9
     - Mode changes in the logic
     - serious
     - cal_start ignored while en = 0; first decision at least 1.2 us after en; en falling or
       reset abandons the calibration; gain decoded without the clock; 29 to 31 held at 28 dB
     - logic bench cases for each, RTL and kit-cell netlist (make test-logic); the bench around
       the model (logic_bench, CI run: held cal_start, cal_start before en, en falling and reset
       mid-calibration, gains 29 to 31); calib bench
   * - R10
     - Wake bench blind to trims
     - moderate
     - The wake bench calibrates with +5 mV external offset first
     - wake bench, every corner (CI run); with two mismatch samples at ss_cold, 729 and 735 ns
       (`signoff sim` of the wake bench, 2026-12-23, before the stage-1 layout key)
   * - R11
     - 1 % of 20 mV is below the solver's tolerance
     - moderate
     - settle and wake decks set reltol 1e-5 and take 'final' as the mean of the last tenth of a
       long record
     - tests/measure (known exponential at 0 dB)
   * - R12
     - CI time unbudgeted
     - minor
     - Benches set minutes; the configurations run side by side (scripts/check.sh)
     - the README's bench times and the CI run's length
   * - R13
     - CM loops at a feedback factor near 1
     - moderate
     - Each ota's differential and common-mode loop is measured in its own stage
     - loop bench prints the six margins, every corner and the three locked crossings (CI run)
   * - R14
     - Stage-1 gain with the source in its leg
     - none (checked, not taken)
     - Gain is defined at the pins
     - gain bench
   * - R15
     - Comparator-cancel mode order
     - minor
     - A mode beyond the specification, not built
     - none
   * - case 1
     - Offset checked only at the calibration's temperature
     - serious
     - Closed with T1 and T5 below
     - the temp_offset row (CI run) and `make sweep-drift`
   * - case 2
     - The settle bench never switched the stage-2 DAC
     - moderate
     - The settle bench holds d2 codes 63 and 66 and swaps them, so each 14/15 dB change switches
       the DAC's MSB in both orders
     - settle bench, every corner (CI run)
   * - case 3
     - cal_start neither a level nor an edge
     - minor
     - One calibration per assertion, minimum pulse 3 clocks high and 3 low to re-arm
     - logic bench cases "held cal_start", "cal_start pulse of 3 clocks" and others
   * - T1
     - One calibration can't hold 5 mV over -40 to 85 C at 95 %
     - serious
     - The trim DACs get their own references in the bias block (degenerated PMOS mirrors,
       ibias*Ra/Rb with unlike resistor temperature coefficients, and a density term for the t
       DACs), so a trim keeps its input-referred step within -1.5 % to +3.1 % (t) and 1.1 % (d)
       from -40 to 85 C; the opamp's own drift is 36 uV rms to -40 C and 16 uV rms to 85 C at
       stage 1's input (16 samples), with the input pair's area kept for the summing node's pole
     - temp_offset row, 2 samples at every corner (CI run); `make sweep-drift`: the 95 % point
       stays under 5 mV from -40 to 85 C with 27 C codes (2.76 and 3.67 mV at the ends), and
       reaches 5.29 mV only when codes found at -40 C are used at 85 C (doc/sweeps.md)
   * - T2
     - fs hot misses the gain row by 3x
     - serious
     - First-stage loads of m copies of 8/2 (fixed part) and 6/1.5 (CMFB part) units with a
       Vdsat of 0.15 to 0.19 V, 0.2 V inside the second stage's Vsg at fs, 1.98 V, 85 C
     - gain_error at x_fs_hot_hv, signoff/crossings.toml (CI run); every crossing in
       doc/crossings.md
   * - T3
     - A mended crossing can't be kept, and crossings ran before extraction
     - serious
     - signoff/crossings.toml holds the three locked crossings; the loop and bw crossings were
       run again with stage 1 extracted; Rz 2.9 k and Cc 1.2 pF after extraction had left stage 1
       47 deg at x_ss_cold_rclow
     - signoff/crossings.toml (CI run); doc/crossings.md (make crossings, stage 1 extracted)
   * - T4
     - CI budget doesn't add up
     - minor
     - Configurations run side by side; bench time-outs from measured runs; the yield bench takes
       its block parameters and per-sample offsets in one ngspice run (about 20 s of CPU a sample);
       the planted DAC fault reruns a short bench; the transient and operating-point benches use
       the KLU solver (a third less CPU, the same figures). The CI run of 14ca663 took 24.3 min
       on 8 cores (39.3 min before the solver change)
     - the CI run's length and bench times in the README
   * - T5
     - d-trim drift had the wrong sign and size
     - minor
     - The d DACs' reference: Rb of plain poly and n+ diffusion against Ra of res_high_po, so
       Iu (R0 + Rs) holds within 1.1 % from -40 to 85 C at tt, ss and ff
     - a deck stepping the trims in the whole VGA at -40, 27 and 85 C (doc/failures.md, "Trim
       scales drift with temperature"); the temp_offset row (CI run)
   * - T6
     - Wake can't see a t-DAC path of its own
     - minor
     - The t DACs have their own reference; the wake bench was run with mismatch samples
     - wake at ss_cold with two mismatch samples: 729 and 735 ns against 720 ns without (see
       R10)
   * - F1
     - Sizing comments stale after the m rewrite
     - minor
     - The ota, bias, dac7, ladder and stage1_core comments were rewritten to what the netlist
       gives (currents from an operating point at tt)
     - reading of each changed cell
   * - F2
     - Gain error follows the res corner
     - minor
     - ladder1 of 800 ohm like units (W 1.41 um); ladder2's R0 and 0 dB feedback part in pieces
       that balance head resistance (first at W 2 um, now W 2.85 um, a width the kit makes, see
       V1); the buffer of four like 5 k units a side; mismatch led to the widths (ladder1
       0.03 dB sigma, ladder2 0.02 dB sigma at W 2 um, ideal opamp)
     - scripts/ladder_lengths.py (gains at the four res corners); gain bench at every corner and
       crossing (CI run, doc/crossings.md)
   * - F3
     - The settle drive re-implements the logic's decode
     - minor
     - The drive's levels come from an Icarus run of sar_ctrl itself
       (benches/cosim/settle_decode.sv), which calibrates to the wanted codes and prints every
       pin at each gain; scripts/settle_drive.py only schedules them
     - make (build/bench/settle_decode.log); settle bench (CI run)
   * - F4
     - Review table and document names
     - minor
     - This table, in doc/
     - reading


The plan's calibration table gives chain gains of 2, 6 and 45 for steps 1 to 3. The .noise bench
measured one code of each search at the comparator as 0.63, 5.3 and 41 mV against a 0.215 mV trim
step, that is about 2.9, 25 and 190: the buffer's noise gain with its short closed is 3, and the
t trims act through the noise gain of every stage after them. The noise figures above use the
measured values.

Third round: the landed design before release
---------------------------------------------

The findings on the landed design (V1 to V10) and on the plan's answer to them (W1 to W5), with the
fix and the test or run that shows each handled.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - V1
     - Poly resistors at widths that the kit does not make (ladder2 and the buffer at 2 um, the
       bias block and the comparator at 1 um)
     - serious
     - Every res_high_po at 0.69, 1.41 or 2.85 um; ladder2's pieces recomputed by
       scripts/ladder_lengths.py for the new head share, each tap placed above nominal by stage
       2's own loss at tt
     - tests/measure/test_cell_resistors.py (make test, with a known-bad netlist inside);
       gain_error [[gain_error]] dB at the four corners and [[x_gain_error]] dB at the three
       locked crossings, bandwidth and stability at both (CI run)
   * - V2
     - Stage 1's drawn links unlike (li1 straps inside groups of four, met1 jumpers between
       them), so silicon's gain runs high by up to 0.12 dB at the 14 dB tap
     - serious
     - Every unit-to-unit link drawn as the same met1 bar between four-contact heads; each side
       one row, the two rows mirrored so unit k of both sides shares a column
     - `make layout` prints each tap part's link resistance and the gain error that it causes,
       computed from the drawing: 0.0000 dB at every tap (+0.039, +0.101 and +0.075 dB in the
       earlier drawing); stage1_gain and LVS in signoff/stage1_core.toml (CI run)
   * - V3
     - The yield rows read their decision noise from a committed table
     - serious
     - The yield bench runs its own .noise estimate at its corner in every run, without KLU,
       through the run's header and netlist (devices nominal, nodesets from the sample's own
       operating point, the comparator alone in a deck of its own); no bench reads a committed
       result
     - yield_5mv [[yield_5mv]] and yield_3mv [[yield_3mv]] (CI run); each run prints its
       noise_s1_mv to noise_s6_mv
   * - V4
     - model_gain is fitted to the circuit that it is compared with
     - serious
     - The model's network and opamp parameters come from block runs at the corner: stage 1
       alone, stage 2 alone and the buffer alone, each with its DACs, bias block and next
       load, and the strings of stage 2 and the buffer alone. The model takes vga_analog's ports
       in order (cmp_vn after them), en powers it down and its outputs clip at each opamp's
       swing from the same block runs
     - model_gain [[model_gain]] dB (CI run), the bench's log naming the block run behind every
       parameter; tests/measure/test_model.py (ports in vga_analog's order)
   * - V5
     - The stability row judged on a rebuilt chain with ideal bias and stiff vcm sources
     - serious
     - vga_analog is its chain (vga_chain) with the string ends and vcm inputs joined; the loop
       bench opens each differential loop at the string ends and each common-mode loop in
       series with the opamp's vcm input from the shared divider, with the bias block, vtr and
       the chip bias in place. No loop fell below 45 deg, so none was mended
     - stability [[stability]] deg at the four corners and [[x_stability]] deg at the three
       locked crossings (CI run)
   * - V6
     - No cell has the datasheet's pins
     - serious
     - The top cell vga (cells/vga.spice) with exactly the pin table's ports; sar_ctrl from an
       include with the same ports, its kit-cell netlist in transistors or the same netlist in
       Icarus through d_cosim
     - `make main` and the calib, wake and drift benches on the top cell with the gate-level
       netlist in d_cosim; the supply bench on the top cell with the kit cells in transistors
       (CI run)
   * - V7
     - cal_done from the last calibration hides a new request, so a host holding cal_start
       until cal_done loses every calibration after the first
     - serious
     - The handshake of W1 to W4: a request is a rise of cal_start, held pending until its
       calibration ends; cal_done = done & ~(cal_start & armed)
     - logic bench driven only through the pins: three calibrations back to back holding
       cal_start until cal_done, logic_bench 0 failed checks (CI run); make test-logic on the RTL
       and the kit-cell netlist
   * - V8
     - From the 1 kohm source legs the gain steps 0.25 dB at 14 to 15
     - serious
     - A switched differential shunt of 27 stage-1 units across the inputs, closed by stage 1's
       own 0 dB tap select, so the input resistance is alike at both taps (14.5 kohm at tt)
     - the project's own row gain_step_source on the gain bench: [[gain_step_source]] dB at the
       four corners (CI run); rin_0db_kohm and rin_14db_kohm on the stage1 bench (CI run); the
       calibration rows rerun with the shunt (CI run)
   * - V9
     - An integrator's conditions missing
     - minor
     - Datasheet: ibias in power-down; source common mode vdd/2 and clk 5 MHz, 50 % duty (no
       others run); outputs' power-down state; power-down current at ff, 85 C; rst_n at power-up
     - make datasheet-runs (supply, wake)
   * - V10
     - Documents made from uncommitted changes
     - minor
     - The runs outside CI were rerun at commit d2e81d5 with nothing uncommitted, and their
       pages and tables regenerated; the pending rows quote the CI run; R1, F2 and the
       compensation entry of doc/failures.md say what the netlist has; the A0 budget is met
       ([[a0]] dB, the lowest opamp gain of the model bench's block runs); the layout plot has
       a title, the pin names and a 20 um scale bar
     - make crossings, make sweeps, make sweep-drift, make datasheet-runs and make
       datasheet-plots at d2e81d5 (doc/crossings.md, doc/sweeps.md and the datasheet name it)
   * - W1
     - A clocked host reads the old cal_done and drops its request
     - serious
     - cal_done = done & ~(cal_start & armed), combinational, no en term
     - logic bench cases host_on_clk and start_before_en (CI run)
   * - W2
     - en falling during a calibration with cal_start held deadlocks the clock gate
     - serious
     - A pending flag that only a completed calibration or rst_n clears; the gate opens on en
       and the pending request, so the abandoned calibration runs again when en returns
     - logic bench case en_falls (CI run)
   * - W3
     - A one-clock low of cal_start between requests is lost
     - serious
     - A request is a rise: cal_start seen low since the last accepted request, then high; the
       gate stays open until the synchroniser has registered the low as well as the high
     - logic bench case one_clock_gap (CI run)
   * - W4
     - A request just before en falls keeps the clock running through power-down (about 12 uA)
     - serious
     - Every clock-gate term except the re-arm (one edge at most) qualified by en
     - supply bench, three power-down spans: after power-up and reset, after a one-clock
       cal_start pulse just before en falls, and with cal_start held through power-down;
       idd_powerdown, the worst, [[idd_powerdown]] uA (CI run); logic bench case
       pulse_before_en_falls
   * - W5
     - The top cell with the kit cells in transistors would time out the calibration benches
     - serious
     - The top takes sar_ctrl from an include: kit cells in transistors for the supply bench,
       the same gate-level netlist in Icarus through d_cosim for the calibration, wake, drift
       and main-job benches
     - calib, wake and supply within their time-outs; the CI run's length in the README
