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
its first cut and again after a review of the signed-off channel (see
`doc/design_review.rst`). The detector pair and the integrator are drawn,
and every channel bench simulates their capacitance-extracted netlists with
the parallel fingers of each device merged (`make extracted`). The other
blocks are simulated as schematics with estimated wire loads.

## Results

Figures from `signoff run` on every configuration, run by CI (`bash .ci/run`)
on 2026-12-21 from a fresh clone of commit 7468958 under a path with
capitals (`Projects/KernBalance`), with an empty HOME and `../shared` beside
it, in 1393 s on 8 cores. The channel rows simulate detpair and agcint as
their extracted layouts and the other blocks as schematics with estimated
wire loads ("extracted" below). Margin is the distance from the worst
figure to the limit. Every configuration ended with SIGNOFF PASS.

The balance rows (function_tt to agc_overshoot) drive both inputs with sin²
photocurrent pulses 6 ns wide at the base, every 25 ns, peaking at 8.3 times
the mean. Narrower pulses of the same mean leave more imbalance, because the
loop then balances pulse tops that no longer scale with the mean. A triangle
with a 0.5 ns rise and a 1 ns fall misses the 2 % limit at the high level at
the slow corners, and the 1 % stretch row at tt (scratch runs of the whole
channel, design notes). Each row takes the worse of two steps from r = 1,
after trim at 27 C: the low level (50 uA weaker input) falling to r = 0.7,
held 7.5 us, and the high level (200 uA stronger input) rising to r = 1.3,
held 10 us. The settling is read against a final value that has stopped
moving, and the tones after the loop has settled. The reverse steps (the
low level rising to r = 1.3, the high level falling to r = 0.7) are not
among these figures.

| row | limit | tt | worst (where) | margin | source |
|---|---|---|---|---|---|
| function_tt, imbalance at tt | <= 2 % | 0.30 % | 0.30 % (tt) | 1.70 % | extracted |
| function_corners | <= 2 % | 0.30 % | 0.62 % (ss_cold) | 1.38 % | extracted |
| imbalance, 3 mismatch samples a corner | <= 2 % | 0.45 to 0.46 % | 0.83 % (ss_cold, sample 1) | 1.17 % | extracted |
| imbalance_stretch (gates nothing) | <= 1 % | 0.45 to 0.46 % | 0.83 % (ss_cold, sample 1), met | | extracted |
| settling, low level falling to r = 0.7 and high level rising to r = 1.3 | <= 5 us | 1.33 to 1.35 us | 4.50 us (ss_hot, sample 1) | 0.50 us | extracted |
| rejection | >= 30 dB | 44.8 to 56.6 dB | 41.5 dB (ss_hot, sample 1) | 11.5 dB | extracted |
| agc_overshoot | <= 20 % | 0.08 % | 0.26 % (ss_hot) | 19.7 % | extracted |
| noise at 5 MHz, at balance (r = 1), low range, loop held at the Signal gain | <= 5 pA/rtHz | 4.46 | 4.85 (ff_cold) | 0.15 | extracted, .noise |
| hd3 | <= -40 dBc | -53.9 dBc | -51.5 dBc (ss_cold) | 11.5 dB | extracted |
| power | <= 40 mW | 37.46 mW | 37.46 mW (tt) | 2.54 mW | extracted |
| offset_before, detector offset before trim | <= 18 mV | | 6.98 mV (tt, sample 21 of 30) | 11.02 mV | extracted |
| offset_after, detector offset after trim | <= 1.5 mV | | 1.00 mV (tt, sample 5 of 30) | 0.50 mV | extracted |
| dac_step | 1.2 to 1.8 mV | | 1.51 to 1.56 mV (30 samples) | 0.24 mV | extracted |
| dac_dnl | <= 0.5 LSB | | 0.17 (tt, sample 5) | 0.33 | extracted |
| tia_stability | >= 45 deg | 86.2 deg | 85.2 deg (ss_hot) | 40.2 deg | extracted |
| subtractor_stability | >= 45 deg | 62.7 deg | 60.4 deg (ff_cold) | 15.4 deg | extracted |
| cmfb_stability | >= 45 deg | 78.3 deg | 75.5 deg (ff_cold) | 30.5 deg | extracted |
| integrator_stability | >= 45 deg | 57.3 deg | 55.6 deg (ff_cold) | 10.6 deg | extracted |
| startup | <= 50 us | 31.5 us | 37.2 us (ss_hot) | 12.8 us | extracted |
| model_agreement, model against transistors on the low level's settling | <= 15 % | 2.0 % | 3.75 % (ss_hot) | 11.25 % | model, extracted |
| model against transistors on the high level's settling (no locked row reads it) | <= 15 % | 14.3 % | 20.9 % (ss_cold) and 17.0 % (ss_hot), missed, the best after three attempts | -5.9 % | model, extracted |
| logic_bench, failures of the trim testbench | 0 | 0 | 0 | | RTL, Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | 0 | | RTL, Icarus |
| logic_route, violations after routing | 0 | 0 | 0 | | layout, OpenROAD |
| logic_setup, worst setup slack (slow and fast, 5 % derate) | >= 0 ns | | 14.8 ns | 14.8 ns | layout, OpenROAD |
| logic_hold, worst hold slack (slow and fast, 5 % derate) | >= 0 ns | | 0.126 ns | 0.126 ns | layout, OpenROAD |

Away from balance the Reference gain rises with r. At r = 1.3 the noise
exceeds the 5 pA/rtHz limit at tt and ff_cold in the low range, and at
every corner in the high range (.noise on the schematic, design notes).

The offset rows run over 30 mismatch samples at tt only, so they have no
nominal figure. The project's own aims are stretch rows in the channel's
configuration, on figures that the benches print anyway. They gate nothing,
and each one missed is listed in `signoff/pending`:

| aim | bound | worst (where) | met |
|---|---|---|---|
| settling_aim, the settling row's two steps over the corners and samples | <= 2.5 us | 4.50 us (ss_hot, sample 1); 2.63 us at ss_cold, 1.35 us at tt | no |
| noise_aim | <= 4.8 pA/rtHz | 4.85 (ff_cold) | no |
| signal_band_aim, loss of a 5 MHz Signal-only tone to the running loop | within 1 % | 0.97 % (ss_hot) | yes |
| model_agreement_aim, the worse of both levels' steps | <= 10 % | 20.9 % (ss_cold, high level) | no |

The other configurations read:

| configuration, row | limit | worst (where) | source |
|---|---|---|---|
| detpair: DRC, LVS | clean, match | clean, match | layout |
| detpair: detpair_dac_step, 30 samples at each corner | 1.2 to 1.8 mV | 1.38 to 1.70 mV (ff_cold to ss_hot) | extracted |
| agcint: DRC, LVS, planted fault | clean, match, caught | clean, match, caught by LVS | layout |
| agcint: integrator_stability, agcint alone | >= 45 deg | 54.2 deg (ff_cold) | extracted |
| kernbalance-crossings: subtractor and CMFB margins | >= 45 deg | 50.8 and 67.2 deg (ss_bcs) | schematic |
| kernbalance-model: model_settling, the model's own settling at tt | 1.0 to 2.0 us | 1.30 us | model |
| kernbalance-model: planted capacitor fault | caught | caught by model_settling | model |

Faults planted in copies of the project and caught in that run: the
subtractor's Miller capacitors at a tenth (subtractor_stability), a swapped
unit of agcint's input pair (LVS), trim_sar without its error flag at code
31 (logic_bench), and agcint's integrating capacitors at half their size in
both layout and schematic, which LVS passes and the model's settling row
catches.

The channel balances to well inside the 2 % limit at every corner and
mismatch sample, and meets the 1 % stretch row everywhere with these pulses,
with its tones read after the loop has settled. The slow case is
the high level at ss_hot: after the Signal input rises by 30 %, the Signal
VGA compresses its pulse top at 3.0 V while its input coupling holds the
step's mean, and the loop settles in 3.6 to 4.5 us there against the
specification's 5 us. The integrator is not the cause (int_ramp bench,
`make review-w3`). Both this and the model's agreement on the high level's
step are recorded with their attempts in the design notes.

Rows not yet met, the modes not yet built and the parts of the
specification's plan still open are listed in `signoff/pending` with their
reasons. The design notes (`doc/notes.rst`) keep each failure and attempt,
and `doc/design_review.rst` the findings of the reviews with the runs that
cover them.

## CPU time

CI prints its wall time and its CPU time (user and system time of everything
it ran), and a table of the CPU time that each bench printed for itself.
The budget is 150 CPU minutes, so that CI also lands from a machine with two
cores. The same commits gave quite different figures on this machine,
because its speed moved during the day: one loop deck of 2 us took 13.5 s of
CPU at 15:00, 30.6 s at 17:55, 28.6 s at 18:23 and 30.2 s at 18:47 (the same
deck, the same machine, nothing else running). The runs of commits 9ecef33
and d80454b differ from that of 7468958 only in documents and gave the same
figures.

| bench | runs | CPU minutes, commit f6f501f | commit 7468958 | commit 9ecef33 | commit d80454b | line of the plan's CPU table |
|---|---|---|---|---|---|---|
| balance | 16 | 65.0 | 104.1 | 94.0 | 83.6 | 80, with signal_band |
| signal_band | 4 | 8.5 | 8.8 | 9.2 | 8.5 | |
| offset | 30 | 14.6 | 17.9 | 18.7 | 15.5 | 15 |
| detpair_dac and the loop-gain benches | 120 + 18 | 3.8 (int_loop and agcint_loop printed no CPU time yet) | 6.4 | 6.0 | 6.3 | 15 |
| model, and model_alone with its fault | 4 + 2 | 22.5 | 21.6 | 23.2 | 21.2 | 15 |
| hd3, noise, power, startup | 13 | 8.5 | 11.0 | 11.6 | 9.5 | 10 |
| sar_flow, sar_bench, the other faults | 7 | 2.3 | 2.2 | 2.3 | 2.2 | 5 |
| all that CI ran | | 126 (1032 s wall) | 174 (1393 s wall) | 167 (1331 s wall) | 148 (1175 s wall) | 150 |

The model line is over its share, because the model bench now runs both
levels' steps on the transistors and characterises the VGA and the
detectors at each level (listed in `signoff/pending`). The run of commit
f6f501f is the earlier model bench, which stepped from 1.5 us and ran the
model at 0.25 ns.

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
step at both levels on the model and on the transistors, and prints the
difference of the two settling times at each level. The detectors are
characterised at each level's pulse top, and the VGA's loss of top gain with
the offset that its coupling holds after a step comes from a run of the VGA
alone. model_agreement reads the low level's step, and the worse of both
levels is printed for the model's aim (`settle_error_worst_pct`). `make model` runs it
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
ended. A whole CI run took 1175 s on 8 cores and 148 CPU minutes, from a
fresh clone with an empty HOME (commit d80454b, 2026-12-21); see "CPU
time" for why an earlier run of nearly the same commit took 126.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the channel `kernbalance.spice` |
| `layout/` | the KLayout scripts that draw detpair and agcint from the kit's PCells, the picture script, and the script that merges the parallel fingers of their extraction |
| `rtl/` | `trim_sar.sv`, the trim search |
| `model/` | `kernbalance.sv`, the real-number model of the channel |
| `flow/` | the script and settings that take trim_sar through the stock OpenROAD flow (`flow/README.md`) |
| `benches/` | ngspice testbenches, the scripts that run the balance, signal-band, HD3 and model benches, the SystemVerilog testbenches of the model and the trim logic, and the CPU table that CI prints |
| `measure/` | the code that turns waveforms into figures |
| `tests/` | unit tests of `measure/`, the balance bench's phases and the plot script, and the planted faults (`tests/faults/`) |
| `signoff/` | the configurations, the include files they share (`signoff/include/`), the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review, the plot script and the pictures |

| configuration | kind | what it judges |
|---|---|---|
| `signoff/kernbalance.toml` | models | every row of the specification on the whole channel, with detpair and agcint extracted, and the project's aims as stretch rows |
| `signoff/detpair.toml` | analog | DRC, LVS and extraction of detpair, and its DAC step alone (30 samples a corner) |
| `signoff/agcint.toml` | analog | DRC, LVS and extraction of agcint, its phase margin alone, and a planted layout fault |
| `signoff/kernbalance-crossings.toml` | models | the subtractor's phase margins where the corner ranges cross |
| `signoff/kernbalance-model.toml` | models | the real-number model's own settling at tt (a check of the integrator as drawn) and its planted capacitor fault |

## Testbenches

| bench | what it runs | time a run at tt |
|---|---|---|
| balance | trim at 27 C (bias and AGC blocks, dark), then the whole channel at the corner: at 50 uA (low range) and 200 uA (high range) a balanced start with a common 1 MHz modulation, then a 30 % step (7.5 and 10 us) | 4 to 6.5 min |
| signal_band | whole channel at 50 uA, r = 1, the Signal input alone modulated at 0.5, 1, 2, 5 and 10 MHz, with the loop running and again held at the control it settled to | about 2 min |
| offset | detpair, agcint, latchcomp, lvlshift and trim_sar, dark: DAC sweep and trim | about 1 min |
| noise | channel in hold at balance, low range, .noise | about 10 s |
| hd3 | channel in hold, 5 MHz tone on the Reference input at gain 0.7 and 1.5 | about 1.5 min |
| power | channel, 1 us of pulses | about 30 s |
| tia_loop, sub_loop, int_loop | loop gain by injection, .ac | 3 to 10 s |
| startup | channel from a supply ramp | about 1 min |
| detpair_dac | extracted detpair alone, dark: an operating point at each code | about 10 s |
| model | block runs at the corner (TIA pulse response in both ranges, VGA gain law, the VGA's top against its coupled offset at each level, detector pair and integrator with the subtractor's summing nodes at each level's top, comparator), the real-number model's trim and both levels' steps in Icarus, and the same steps on transistors | about 4.5 min |
| model_alone | the model bench without its transistor steps, at the low level, for the model's own settling row and its planted fault; it repeats the model bench's block runs at tt, because a planted fault needs a short bench of its own | about 1.5 min |
| sar_bench | self-checking testbench of trim_sar with the model's detectors, integrator and comparator, in Icarus | about 2 s |
| sar_flow | trim_sar through the stock OpenROAD flow, then DRC, antenna and slack at the slow and fast corners | about 1.5 min on two cores |
| model_tracking, noise_spectrum | datasheet runs, not rows (`make tracking`, `make datasheet-plots`) | about 5 min, 10 s |
| agcint_loop | extracted agcint alone, loop gain by injection, .ac | about 5 s |
| tia_pulse, vga_bw, balance_switch, balance_rail, det_swing, vga_pulse, int_ramp | design review runs, not rows (`make review-r5`, `review-r7`, `review-c4`, `rail-recovery`, `vga-pulse`, `review-w3`) | vga_pulse about 14 min |

The times are CPU times of single runs in the CI runs of commits f6f501f
and 7468958 (see "CPU time"). Magic's extraction holds every unit device and
finger as a device of its own (124 MOS in detpair and 79 in agcint);
`make extracted` merges the parallel fingers of each device, which leaves
30 and 52 and keeps every capacitor, and signoff matches the merged
netlist against the schematic before any bench simulates it. A balance run
at tt took 3.8 minutes on it against 4.5 minutes on Magic's netlist, with
the same figures within 0.05 % points (2026-12-21).

The balance bench prints for each step how far the Reference gain moves over
its last microsecond (`drift_*_pct`) and how long after the settling time
its tone window opens (`window_lead_*_us`), and it fails when the gain moves
by more than a quarter of the 2 % band or the window opens before the loop
has settled. In the CI run of commit 7468958 the worst were 0.19 % and
1.35 us (ss_hot, sample 1).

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
(the GDS is not committed), and `make extracted` writes the merged
extraction of each into `build/extracted/`. The detector block of detpair is drawn with its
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
