# Design failures met, with cause and fix

Each entry names the bench and corner that showed it; every figure is from the schematic (no
layout is extracted yet).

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
  (read from the bench's records at ss_cold and ff_cold).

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
