# Model offsets against the transistor sweeps

The yield bench gives the behavioural model the offsets of each mismatch sample, taken from the transistor circuit of that sample. benches/model_offsets.py runs the whole circuit (stage1_core extracted, the other cells schematic) in one ngspice process and takes two operating points. Every input short is closed, stage 1 sits on its 18 dB tap, stage 2 on its 14 dB tap, and every t DAC is at code 48 and then at code 80. Each stage's output, referred to its opamp's input through the model's own network (from benches/model_stages.py at the same corner), gives the opamp's offset at zero trim current and its trim transfer. The same two points give the bit currents of the five DACs (the drain currents of the unit sinks) and the resistance of each closed short. The comparator's offset comes from its block bench, benches/cmp_offset.sp, searched over 12 halvings of +/-10 mV instead of 16 halvings of +/-40 mV.

This page compares those figures with the block sweeps of the page "Block sweeps: mismatch and noise", which simulate each block in a bench of its own. Every figure here is from transistors at tt, 1.8 V and 27 C. None is from the model.

## How the figures were made

Both runs used a scratch configuration outside the project. It includes signoff/vga.limits.toml and the [library], [[cell]] and [spice] blocks of signoff/vga.toml, and holds one command bench, params. For each sample, params calls stage_params, circuit_params and comparator_trip and prints the figures below, and CONFIG in the commands stands for its file. The yield bench prints the same figures in every run.

| run | command | seeds |
|---|---|---|
| A | `signoff sim CONFIG params --corner tt --samples 20 -j 2` | 1 to 20, the first samples that CI's yield rows draw |
| B | `signoff sim CONFIG params --corner tt --samples 20 --seed 11 -j 2` | 110001 to 110020, the seeds of the sweeps |

A seed draws other values in another netlist, so the opamps and DACs of run B are not the sweeps' samples, and only their statistics compare. The comparator's bench is the sweep's own deck, so run B gives the sweep's value for every seed. The largest difference over the 20 seeds is 1.8 uV, which is within the search's bracket of 4.9 uV.

## Comparison

Offsets are in mV, input-referred. The trim step is the offset change for one code of the opamp's t DAC. The LSB is the DAC's differential full scale over 127 codes.

| figure | sweep mean | sweep sigma | run A mean | run A sigma | run B mean | run B sigma |
|---|---|---|---|---|---|---|
| stage 1 opamp offset | 0.312 | 2.41 | 0.382 | 1.98 | -0.155 | 2.25 |
| stage 2 opamp offset | 0.633 | 2.38 | 0.206 | 1.59 | 0.759 | 1.74 |
| buffer opamp offset | -0.744 | 1.99 | 0.110 | 1.72 | 0.128 | 2.27 |
| all three opamps (60) | 0.067 | 2.31 | 0.233 | 1.74 | 0.244 | 2.10 |
| stage 1 trim step (mV/code) | -0.212 | | -0.209 | 0.011 | -0.210 | 0.007 |
| stage 2 trim step (mV/code) | -0.215 | | -0.211 | 0.010 | -0.213 | 0.007 |
| buffer trim step (mV/code) | -0.211 | | -0.216 | 0.011 | -0.215 | 0.008 |
| comparator offset | -0.285 | 0.694 | 0.189 | 0.693 | -0.284 | 0.694 |

| DAC | sweep LSB (nA) | sweep sigma (%) | run A LSB (nA) | run A sigma (%) | run B LSB (nA) | run B sigma (%) |
|---|---|---|---|---|---|---|
| t1 | 27.3 | 2.48 | 27.55 | 3.78 | 27.45 | 2.42 |
| t2 | 27.4 | 2.35 | 27.73 | 3.77 | 27.40 | 2.46 |
| tb | 27.3 | 2.28 | 27.77 | 4.02 | 27.41 | 2.22 |
| d1 | 31.5 | 2.13 | 31.49 | 2.15 | 31.64 | 1.85 |
| d2 | 31.7 | 1.90 | 31.48 | 2.42 | 31.72 | 2.06 |

The trim steps and the LSBs agree with the sweeps within 2% in both runs. The comparator's sigma agrees in both runs, and its mean in run B is the sweep's.

The opamp offset sigma of run A (1.74 mV over the 60 opamps) is 25% below the sweep's 2.31 mV, and the t DACs' LSB sigma of run A is 1.6 times the sweep's. Run B lands within 10% of the sweep on both, so you should read these as the spread between two sets of 20 samples. The three t DACs of one sample move together (their LSBs correlate by 0.87 to 0.91 in run A), because the bias block feeds all three, so the three sigmas of one run count as about one estimate. A sigma from 20 samples carries about 16% of standard error.

## Short resistances

The sweeps have no figure for the closed input shorts. Over run A and run B the model takes these at tt:

| short | mean (ohm) | sigma (ohm) |
|---|---|---|
| stage 1 (N1) | 360 to 365 | 6 to 7 |
| stage 2 (N2) | 480 to 484 | 24 to 28 |
| buffer (Nb) | 446 to 448 | 16 to 22 |

The yield runs at the other corners (two samples each) give 1.66 to 1.72 kohm at N1, 2.19 to 2.38 kohm at N2 and 1.82 to 1.97 kohm at Nb at ss_cold, 0.86, 1.07 to 1.12 and 1.00 to 1.04 kohm at ss_hot, and about 0.18, 0.22 and 0.22 kohm at ff_cold.
