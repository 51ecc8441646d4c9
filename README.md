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

RESULTS_TABLE

## Getting started

The project needs the machine's EDA tools (ngspice 45 with its XSPICE
code models and `ivlng`, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

```
bash .ci/run        # installs what is missing, builds, unit tests, signoff run, pending list
make balance        # the main job: the balance testbench at the typical corner
```

`make test` runs the unit tests of the measurement code alone, and
`make check` is what CI runs after installing.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the channel `kernbalance.spice` |
| `rtl/` | `trim_sar.sv`, the trim search |
| `benches/` | ngspice testbenches and the scripts that run the two-temperature balance and HD3 benches |
| `measure/` | the code that turns waveforms into figures |
| `tests/` | unit tests of `measure/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
