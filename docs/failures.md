# Design failures met, with cause and fix

Each entry names the bench that showed it. Figures are from the first-cut schematic at tt.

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

## Trim DAC: slow to wake (open)
- Seen in: benches/blocks/dac7_step.sp (tt): the output reaches its final current 1.14 us after
  the bias returns, from a discharged gate line.
- Cause: the gate line of 255 unit devices (W/L 0.5/8, long for matching) plus the 128-unit diode
  is charged by the 2 uA DAC bias alone; the diode's gm at 15.6 nA a unit makes the line's time
  constant hundreds of ns.
- Fix: not yet. The whole-circuit wake bench gives the figure that counts (signoff/pending).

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
