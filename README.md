# kernbalance

kernbalance is one channel of an autobalanced differential photocurrent
readout for a multiplexed stimulated Raman microscope, on IHP SG13G2 with the
3.3 V sg13_hv devices. It takes the Signal and Reference photodiode currents
(40 MHz pulse trains of 50 to 200 uA mean into 5 pF photodiodes) and sends
their balanced difference to the lock-in demodulator. An AGC loop keeps the
two paths at equal amplitude over a +/-30 % Signal/Reference power mismatch,
so the laser's intensity noise, which is common to both beams, cancels at the
output. The loop descends from the autobalancing network of *4-channel
Differential Lock-In Amplifiers with Autobalancing Network for Stimulated
Raman Spectroscopy* (IEEE Journal of Solid-State Circuits, 2021), Section III.

```
 in_sig ─┤TIA├─┤AC├─┤VGA sig├─ i ─┬─Rs─┐ sum_p, sum_n ┌─────┐
 (5 pF)                 ▲ vmid    │    ├──────────────┤ SUB ├── out_p, out_n
 in_ref ─┤TIA├─┤AC├─┤VGA ref├─ i ─┼─Rs─┘  (crossed)   └─────┘
 (5 pF)                 ▲ vctl    │
                        │   ┌─────┴────┐ dac[4:0], half
                        │   │ detpair  │◄──────────────┐
                        │   └──┬────┬──┘               │
                        │      ▼    ▼                  │
                        └──────┤agcint├─►┤latchcomp├──►┤trim_sar├◄─ clk, rst_n, trim_start
                 gain_set ────►│(hold)│                └── trim_done, trim_error, trim_code[4:0]
```

Every block is a transistor circuit on the kit, the trim search runs in the
simulation as co-simulated SystemVerilog, and every transistor row of the
specification has its testbench. The channel was repaired after a review of
its first cut (see `doc/design_review.rst`). The detector pair and the
integrator are drawn, and every channel bench simulates their
capacitance-extracted netlists. The other blocks are simulated as schematics
with estimated wire loads.

## Results

Figures from `signoff run` on every configuration, run by CI (`bash .ci/run`)
on 2026-12-21 from a fresh clone of commit 3ff5890 under a path with
capitals (`Projects/KernBalance`), in 1494 s on 8 cores. The channel rows
simulate detpair and agcint as their capacitance-extracted layouts and the
other blocks as schematics with estimated wire loads ("extracted" below).
The balance rows take the worst of the low level (50 uA weaker input,
r = 0.7) and the high level (200 uA stronger input, r = 1.3), each after
trim at 27 C. Margin is the distance from the worst figure to the limit.
Every configuration ended with SIGNOFF PASS.

| row | limit | tt | worst (where) | margin | source |
|---|---|---|---|---|---|
| function_tt, imbalance at tt | <= 2 % | 0.44 % | 0.44 % (tt) | 1.56 % | extracted |
| function_corners | <= 2 % | 0.44 % | 0.94 % (ss_hot) | 1.06 % | extracted |
| imbalance, 3 mismatch samples a corner | <= 2 % | 0.29 to 0.61 % | 1.48 % (ss_hot, sample 1) | 0.52 % | extracted |
| imbalance_stretch (gates nothing) | <= 1 % | 0.29 to 0.61 % | 1.48 % (ss_hot, sample 1), missed | | extracted |
| settling | <= 5 us | 1.38 to 1.45 us | 3.90 us (ss_hot, sample 3) | 1.10 us | extracted |
| rejection | >= 30 dB | 49.9 to 57.3 dB | 45.1 dB (ss_cold, sample 3) | 15.1 dB | extracted |
| agc_overshoot | <= 20 % | 0.04 % | 0.50 % (ss_hot) | 19.5 % | extracted |
| noise | <= 5 pA/rtHz | 4.56 | 4.98 (ff_cold) | 0.02 | extracted, .noise |
| hd3 | <= -40 dBc | -53.4 dBc | -51.1 dBc (ss_cold) | 11.1 dB | extracted |
| power | <= 40 mW | 37.45 mW | 37.45 mW (tt) | 2.55 mW | extracted |
| offset_before, detector offset before trim | <= 18 mV | 0.19 mV | 5.92 mV (tt, sample 4 of 30) | 12.08 mV | extracted |
| offset_after, detector offset after trim | <= 1.5 mV | 0.96 mV | 0.91 mV (tt, sample 17 of 30) | 0.59 mV | extracted |
| dac_step | 1.2 to 1.8 mV | 1.54 mV | 1.52 to 1.57 mV (30 samples) | 0.23 mV | extracted |
| dac_dnl | <= 0.5 LSB | 0.05 | 0.12 (tt, sample 7) | 0.38 | extracted |
| tia_stability | >= 45 deg | 88.1 deg | 85.2 deg (ss_hot) | 40.2 deg | extracted |
| subtractor_stability | >= 45 deg | 63.3 deg | 61.0 deg (ff_cold) | 16.0 deg | extracted |
| cmfb_stability | >= 45 deg | 78.2 deg | 75.4 deg (ff_cold) | 30.4 deg | extracted |
| integrator_stability | >= 45 deg | 57.3 deg | 55.6 deg (ff_cold) | 10.6 deg | extracted |
| startup | <= 50 us | 30.8 us | 36.0 us (ss_hot) | 14.0 us | extracted |
| model_agreement, model against transistors on settling | <= 15 % | 5.4 % | 10.7 % (ss_hot) | 4.3 % | model, extracted |
| logic_bench, failures of the trim testbench | 0 | 0 | 0 | | RTL, Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | 0 | | RTL, Icarus |
| logic_route, violations after routing | 0 | 0 | 0 | | layout, OpenROAD |
| logic_setup, worst setup slack (slow and fast, 5 % derate) | >= 0 ns | | 14.8 ns | 14.8 ns | layout, OpenROAD |
| logic_hold, worst hold slack (slow and fast, 5 % derate) | >= 0 ns | | 0.126 ns | 0.126 ns | layout, OpenROAD |

The tt offsets before and after trim are the nominal run of `make review-r4`
on commit 3d7c2bf (2026-12-21), because the CI run of the offset rows uses
mismatch samples only. The other configurations read:

| configuration, row | limit | worst (where) | source |
|---|---|---|---|
| detpair: DRC, LVS | clean, match | clean, match | layout |
| detpair: detpair_dac_step, 30 samples at each corner | 1.2 to 1.8 mV | 1.36 to 1.71 mV (ff_cold to ss_hot) | extracted |
| agcint: DRC, LVS, planted fault | clean, match, caught | clean, match, caught by LVS | layout |
| agcint: integrator_stability, agcint alone | >= 45 deg | 54.2 deg (ff_cold) | extracted |
| kernbalance-crossings: subtractor and CMFB margins | >= 45 deg | 51.6 and 67.1 deg (ss_bcs) | schematic |
| kernbalance-model: model_settling, the model's own settling at tt | 1.0 to 2.0 us | 1.33 us | model |
| kernbalance-model: planted capacitor fault | caught | caught by model_settling | model |

Faults planted in copies of the project and caught in that run: the
subtractor's Miller capacitors at a tenth (subtractor_stability), a swapped
unit of agcint's input pair (LVS), trim_sar without its error flag at code
31 (logic_bench), and agcint's integrating capacitors at half their size in
both layout and schematic, which LVS passes and the model's settling row
catches (0.80 us against at least 1.0 us at tt in a run of the patched copy).

The channel balances to well inside the 2 % limit at every corner and
mismatch sample, and meets the 1 % stretch row except at ss_hot, where the
three mismatch samples read 1.15 to 1.48 %. The loop at ss_hot settles in
3.8 to 3.9 us while the bench reads the tones from 2.5 us after the step, so
that figure holds the end of the settling. The thinnest margin is the noise
at ff_cold.

Rows not yet met, and the parts of the specification not yet built, are
listed in `signoff/pending` with their reasons. The design notes
(`doc/notes.rst`) keep each failure and attempt, and `doc/design_review.rst`
the findings of the reviews with the runs that cover them.

## Real-number model

`model/kernbalance.sv` mirrors the block diagram in SystemVerilog reals, one
module a block, and includes `rtl/trim_sar.sv` as it is. The TIA is one pole
(Rf times Cf), the VGA follows its gain law as a table against control, each
detector updates once a laser period from the top of its tap above the
period's mean (swing gain above a knee, attack time constant, bleed slope),
the integrator integrates det_r - det_s with its time constant and offset,
and the comparator and DAC take their offset and step. The subtractor's
summing nodes carry a share of the difference of the two VGA outputs to
both taps, which the detectors read as a larger imbalance than the output
shows. The model bench (`benches/model.py`) takes every one of these figures
from block runs at the corner, trims the model and runs the balance bench's
low-level step on the model and on the transistors, and prints the
difference of the two settling times (model_agreement). `make model` runs it
at the four corners and `make tracking` runs the model over a 100-pixel line.

## Datasheet

`doc/datasheet.rst` describes the IP for its user: the ports, the modes, the
trim sequence, the results with the run and source of each figure, and the
main curves (`make datasheet-plots` remakes them from runs at tt).

## Getting started

The project needs the machine's EDA tools (ngspice 45 with its XSPICE
code models and `ivlng`, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure
against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, and it is not a sign-off.

```
bash .ci/run        # installs what is missing, builds, unit tests, signoff run, pending list
make balance        # the main job: the balance testbench at the typical corner
```

`make test` runs the unit tests of the measurement code alone, and
`make check` is what CI runs after installing. `make signoff` runs every
configuration side by side and prints their reports in order once all have
ended. A whole CI run took 1494 s
on 8 cores, from a fresh clone with an empty HOME (commit 3ff5890,
2026-12-21).

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the channel `kernbalance.spice` |
| `layout/` | the KLayout scripts that draw detpair and agcint from the kit's PCells, and the picture script |
| `rtl/` | `trim_sar.sv`, the trim search |
| `model/` | `kernbalance.sv`, the real-number model of the channel |
| `flow/` | the script and settings that take trim_sar through the stock OpenROAD flow (`flow/README.md`) |
| `benches/` | ngspice testbenches, the scripts that run the balance, HD3 and model benches, and the SystemVerilog testbenches of the model and the trim logic |
| `measure/` | the code that turns waveforms into figures |
| `tests/` | unit tests of `measure/`, the balance bench's phases and the plot script, and the planted faults (`tests/faults/`) |
| `signoff/` | the configurations, the include files they share (`signoff/include/`), the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review, the plot script and the pictures |

| configuration | kind | what it judges |
|---|---|---|
| `signoff/kernbalance.toml` | models | every row of the specification on the whole channel, with detpair and agcint extracted |
| `signoff/detpair.toml` | analog | DRC, LVS and extraction of detpair, and its DAC step alone (30 samples a corner) |
| `signoff/agcint.toml` | analog | DRC, LVS and extraction of agcint, its phase margin alone, and a planted layout fault |
| `signoff/kernbalance-crossings.toml` | models | the subtractor's phase margins where the corner ranges cross |
| `signoff/kernbalance-model.toml` | models | the real-number model's own settling at tt (a check of the integrator as drawn) and its planted capacitor fault |

## Testbenches

| bench | what it runs | time a run at tt |
|---|---|---|
| balance | trim at 27 C (bias and AGC blocks, dark), then the whole channel at the corner: at 50 uA (low range) and 200 uA (high range) a balanced start with a common 1 MHz modulation, then a 30 % step | about 7.5 min |
| offset | detpair, agcint, latchcomp, lvlshift and trim_sar, dark: DAC sweep and trim | about 1 min |
| noise | channel in hold at balance, low range, .noise | about 10 s |
| hd3 | channel in hold, 5 MHz tone on the Reference input at gain 0.7 and 1.5 | about 1.5 min |
| power | channel, 1 us of pulses | about 30 s |
| tia_loop, sub_loop, int_loop | loop gain by injection, .ac | 3 to 10 s |
| startup | channel from a supply ramp | about 1 min |
| detpair_dac | extracted detpair alone, dark: an operating point at each code | about 10 s |
| model | block runs at the corner (TIA pulse response in both ranges, VGA gain law, detector pair and integrator with the subtractor's summing nodes, comparator), the real-number model's trim and low-level step in Icarus, and the same step on transistors | about 3 min |
| model_alone | the model bench without its transistor step, for the model's own settling row | about 1.5 min |
| sar_bench | self-checking testbench of trim_sar with the model's detectors, integrator and comparator, in Icarus | about 2 s |
| sar_flow | trim_sar through the stock OpenROAD flow, then DRC, antenna and slack at the slow and fast corners | about 1.5 min on two cores |
| model_tracking, noise_spectrum | datasheet runs, not rows (`make tracking`, `make datasheet-plots`) | about 5 min, 10 s |
| agcint_loop | extracted agcint alone, loop gain by injection, .ac | about 5 s |
| tia_pulse, vga_bw, balance_switch, balance_rail, det_swing, vga_pulse | design review runs, not rows (`make review-r5`, `review-r7`, `review-c4`, `rail-recovery`, `vga-pulse`) | vga_pulse about 14 min |

The times are wall-clock times of single runs in `signoff sim` and in the
CI run of commit 3ff5890, with eight runs or more sharing eight cores. The
extracted detpair and agcint make a balance run about 75 % longer than
their schematics do (balance runs at tt, 2026-12-21). The extracted netlists
hold every unit device and finger as a device of its own (181 devices in
detpair against 38 schematic lines) and about 1,100 capacitors.

The balance bench prints the dark detector offset at the operating point of
its trim netlist and of each loop run (`draw_offset_*`) and fails when they
differ, because the trimmed code is only right for the mismatch draws it was
found with. Every channel deck also fails when ngspice needed its transient
fallback to find the operating point.

The balance bench in CI covers one step a level (r = 1 to 0.7 at the low
level, r = 1 to 1.3 at the high level) to keep its CPU time. `make
balance-full` runs both ratios at both levels, three steps a level, and
`make rail-recovery` starts the loop from either integrator rail with light
at r = 0.7. `make crossings` runs each block's shortest bench where the
corner ranges cross (slow and cold at 3.0 V, fast and hot at 3.0 V, slow
with best-case passives, fast with worst-case passives).

## Layout

`make gds` draws detpair and agcint into `build/gds/` with the kit's PCells
(the GDS is not committed). The detector block of detpair is drawn with its
Signal and Reference halves as mirror images, so every capacitance of one
half has an equal twin in the other. Its followers, hold and high-pass
capacitors, high-pass and DAC resistors and the DAC units (with the bias
diode and the bleeds) are each placed in common centroid, with dummies at
the array edges. In agcint
the input pair and its mirror are interleaved ABBA with end dummies, and R1
and R2 and C1 and C2 are split into units in common centroid. `make
layout-png` remakes the pictures in `doc/img/`.

![detpair](doc/img/detpair-layout.png)
![agcint](doc/img/agcint-layout.png)
