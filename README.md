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

The channel is a first cut: every block is a transistor circuit on the kit,
the trim search runs in the simulation as co-simulated SystemVerilog, and
every transistor row of the specification has its testbench. Nothing is
drawn yet, so every figure below comes from the schematic with estimated
wire loads.

## Results

Figures from `signoff run signoff/kernbalance.toml` on the schematic with
estimated wire loads, run on this tree on 2026-12-20 (the power figure from
the run before it, on the same circuits). "No value" means that the run
stopped, in every case but one at the channel's operating point.

| row | limit | tt | worst over the runs that finished | runs with no value |
|---|---|---|---|---|
| imbalance (function_tt, function_corners, imbalance) | <= 2 % | 2.89 % | 5.53 % (ss_hot, sample 3) | ff_cold, 6 of 12 samples |
| settling | <= 5 us | 4.84 us | not settled in 6.5 us (ss_hot) | 6 of 12 samples |
| rejection | >= 30 dB | 46.5 dB | 30.7 dB (ss_hot, sample 3) | 6 of 12 samples |
| agc_overshoot | <= 20 % | 5.6 % | 18.6 % (ss_hot) | ff_cold |
| noise | <= 5 pA/rtHz | 4.56 | 4.97 (ff_cold) | ss_cold |
| hd3 | <= -40 dBc | -65.0 dBc | -65.0 dBc (tt) | ss_hot (gain 1.5 not reached), two more corners |
| power | <= 40 mW | 37.4 mW | | tt in the last run |
| offset_before | <= 18 mV | 0.13 mV | 7.92 mV (30 samples) | |
| offset_after | <= 1.5 mV | 0.64 mV | 0.88 mV (30 samples) | |
| dac_step | 1.2 to 1.8 mV | 1.52 mV | 1.50 to 1.55 mV (30 samples) | |
| dac_dnl | <= 0.5 LSB | 0.025 | 0.19 (30 samples) | |
| tia_stability | >= 45 deg | 86.2 deg | 85.2 deg (ss_hot) | |
| subtractor_stability | >= 45 deg | 48.5 deg | 47.0 deg (ff_cold) | |
| cmfb_stability | >= 45 deg | 66.0 deg | 63.9 deg (ff_cold) | |
| integrator_stability | >= 45 deg | 68.9 deg | 67.8 deg (ff_cold) | |
| startup | <= 50 us | 29.6 us | 33.6 us (ss_hot) | ff_cold |
| model_agreement, logic rows | | not built | | |

The channel balances: a 30 % step settles and the common 1 MHz modulation
is rejected by 46 dB at tt. It misses the 2 % imbalance at r = 0.7, where
the Reference VGA works far from mid gain, and its operating point does not
always converge. Both are open in `signoff/pending`.

Rows not yet met, and the parts of the specification not yet built, are
listed in `signoff/pending` with their reasons. The design notes
(`doc/notes.rst`) keep each failure and attempt, and `doc/design_review.rst`
the findings of the plan's reviews.

## How the channel works

Each photodiode current is converted by a push-pull shunt-feedback TIA
(Rf = 2.5 kOhm rsil, Cf = 5 pF, a second 5 pF switched in by `range_hi`).
An AC-coupled VGA turns the TIA output into a current through a sense
resistor Rs into the virtual grounds of a fully differential subtractor,
with the Reference path crossed, so the output is the difference of the two
paths. A PMOS pair at each VGA output carries its DC, so no DC flows in Rs.
The Signal VGA sits at mid gain (1.07). Two matched peak detectors read the
pulse tops at the upper ends of Rs through high-pass inputs, an integrator
(tau about 85 ns at tt) drives the Reference VGA's control, and the loop
settles when both pulse tops are equal. A part of each VGA's current is not
steered, so its gain stays between 0.58 and 1.57 at any control voltage (vga_bw
bench at the four corners, schematic) and
never changes sign.

## Modes

| mode | set by | Reference VGA control | integrator |
|---|---|---|---|
| run | `agc_hold` low, no trim | integrator output | integrating |
| hold | `agc_hold` high | `gain_set` | reset |
| trim | `trim_start` pulse, until `trim_done` | vmid | reset and integrate by `trim_sar` |

## Trim sequence

Trim is done once at 27 C with both inputs dark (or at one steady,
unmodulated light level) and `agc_hold` low.

1. Hold `rst_n` low, then release it. The DAC sits at code 16 and the
   comparator tracks the integrator.
2. Pulse `trim_start` high for at least two clock cycles of the 10 MHz
   `clk`.
3. For each bit from the MSB down, `trim_sar` sets the bit, resets the
   integrator for 1 us, lets it integrate for 8 us and strobes the
   comparator, which decides whether the ramp since the end of reset rose.
   The half-step unit lowers the Reference detector by 0.75 mV during the
   search, so the result rounds to the nearest code.
4. After 46.75 us `trim_done` rises with `trim_code[4:0]`. `trim_error`
   flags a search that ended at code 0 or 31, an offset outside the DAC's
   span of +/-24 mV.
5. A stored code is restored later by setting `code_in[4:0]` and holding
   `code_load` high for at least three clock cycles.

## Ports

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground |
| vdd_logic | supply | 1.2 V for the trim logic and the low side of the level shifters |
| in_sig, in_ref | in | photodiode cathodes, about 0.85 V DC |
| ibias | in | 20 uA sourced into the pin |
| out_p, out_n | out | differential output to the lock-in demodulator |
| gain_set | in | Reference VGA control in hold |
| agc_hold | in | 1.2 V logic, holds the loop and takes the gain from gain_set |
| range_hi | in | 1.2 V logic, doubles Cf once the weaker input exceeds about 100 uA |
| clk, rst_n, trim_start | in | 1.2 V logic, trim clock (10 MHz), reset, start of trim |
| code_in[4:0], code_load | in | 1.2 V logic, a stored trim code |
| trim_done, trim_error, trim_code[4:0] | out | 1.2 V logic |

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
`make check` is what CI runs after installing. A whole CI run took 1006 s
on 8 cores, from a fresh clone with an empty HOME.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the channel `kernbalance.spice` |
| `rtl/` | `trim_sar.sv`, the trim search |
| `benches/` | ngspice testbenches, and the scripts that run the balance bench (trim at 27 C, loop at the corner) and the HD3 bench |
| `measure/` | the code that turns waveforms into figures |
| `tests/` | unit tests of `measure/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |

## Testbenches

| bench | what it runs | CPU a run at tt (`signoff sim` runs while designing, 2026-12-20) |
|---|---|---|
| balance | trim at 27 C (bias and AGC blocks, dark), then the whole channel at the corner: at 50 uA (low range) and 200 uA (high range) a balanced start with a common 1 MHz modulation, then a 30 % step | about 7 min |
| offset | detpair, agcint, latchcomp, lvlshift and trim_sar, dark: DAC sweep and trim | about 45 s |
| noise | channel in hold at balance, low range, .noise | about 10 s |
| hd3 | channel in hold, 5 MHz tone on the Reference input at gain 0.7 and 1.5 | about 4 min |
| power | channel, 1 us of pulses | about 30 s |
| tia_loop, sub_loop, int_loop | loop gain by injection, .ac | 3 to 10 s |
| startup | channel from a supply ramp | about 2 min |
| tia_pulse, vga_bw, balance_switch | design review runs, not rows (`make review-r5`, `review-r7`, `review-c4`) | |

The balance bench in CI covers one step a level (r = 1 to 0.7 at the low
level, r = 1 to 1.3 at the high level) to keep its CPU time. `make
balance-full` runs both ratios at both levels, three steps a level.
