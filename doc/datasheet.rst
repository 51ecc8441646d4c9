kernbalance datasheet
=====================

kernbalance is one channel of an autobalanced differential photocurrent
readout for stimulated Raman microscopy, on IHP SG13G2 with the 3.3 V
sg13_hv devices. It takes the Signal and Reference photodiode currents, 40 MHz
trains of short laser pulses of 50 to 200 uA mean, and hands their balanced
difference to a lock-in demodulator. An AGC loop keeps both paths at the same
pulse amplitude over a Signal/Reference power ratio of 0.7 to 1.3, so the
laser's intensity noise, which both beams share, cancels at the output and
the stimulated Raman loss on the Signal beam remains.

Block diagram
-------------

::

   in_sig ──┤ TIA ├──┤ AC ├──┤ VGA sig ├── current ──┬── Rs ──┐
   (5 pF)                        ▲ vmid              │        ├── sum_p, sum_n ──┤ subtractor ├── out_p, out_n
   in_ref ──┤ TIA ├──┤ AC ├──┤ VGA ref ├── current ──┼── Rs ──┘   (Reference crossed)
   (5 pF)                        ▲ vctl              │
                                 │             ┌─────┴─────┐  dac[4:0], half
                                 │             │  detpair  │◄────────────────────┐
                                 │             └──┬─────┬──┘                     │
                                 │                ▼     ▼                        │
                                 └───────────┤  agcint  ├──►┤ latchcomp ├──►┤ trim_sar ├◄── clk, rst_n, trim_start
                          gain_set ─────────►│  (mux)   │                   └── trim_done, trim_error, trim_code[4:0]

Each photodiode current goes through a push-pull shunt-feedback TIA
(Rf = 2.5 kOhm, Cf = 5 pF, and a second 5 pF switched in by ``range_hi``). The
TIA output is AC-coupled into a VGA whose output current flows through a
sense resistor Rs into the summing nodes of a fully differential
transimpedance subtractor. The Reference VGA is crossed into the summing
nodes, so the output is the difference of the two paths. The Signal VGA sits
at vmid (gain 1.07) and the integrator sets the Reference VGA's control.

Two matched peak detectors (``detpair``) read the pulse tops at the upper
ends of the sense resistors. Their hold capacitors return to the
complementary VGA outputs, so each detector reads both. The integrator
(``agcint``) drives the Reference control until both detector outputs are
equal. The summing nodes are no virtual ground at the pulse harmonics: each
carries a part of the difference of the two VGA currents, which adds to one
tap and subtracts from the other, so the detectors see an imbalance grown by
about 2.2 times (the model bench's block runs in the CI run of commit
3ff5890 read a share of 0.51 to 0.69 of
each VGA's own drop). A 5-bit offset DAC in the detector pair, set by the
trim logic, cancels the offset of the detectors and the integrator, which
would otherwise become imbalance.

Ports
-----

======================================  =======  ==============================================================
Port                                    Dir      Description
======================================  =======  ==============================================================
vdd, vss                                supply   3.0 to 3.6 V, ground
vdd_logic                               supply   1.2 V for the trim logic and the low side of the level shifters
in_sig, in_ref                          in       photodiode cathodes, about 0.85 V DC
ibias                                   in       20 uA sourced into the pin
out_p, out_n                            out      differential output to the lock-in demodulator, 1 pF load
gain_set                                in       Reference VGA control while ``agc_hold`` is high
agc_hold                                in       1.2 V logic, holds the loop and takes the gain from ``gain_set``
range_hi                                in       1.2 V logic, doubles Cf once the weaker input exceeds about 100 uA
clk                                     in       1.2 V logic, trim clock, 10 MHz (the logic is timed for 50 MHz)
rst_n                                   in       1.2 V logic, asynchronous reset of the trim logic, active low
trim_start                              in       1.2 V logic, a rising edge starts a trim
code_in[4:0], code_load                 in       1.2 V logic, a stored trim code and its load strobe
trim_done, trim_error, trim_code[4:0]   out      1.2 V logic, end of trim, failed trim, the code in use
======================================  =======  ==============================================================

Modes
-----

=====  ================================  =========================  ==================================
Mode   Set by                            Reference VGA control      Integrator
=====  ================================  =========================  ==================================
run    ``agc_hold`` low, no trim         integrator output          integrating
hold   ``agc_hold`` high                 ``gain_set``               reset
trim   ``trim_start``, until trim_done   vmid                       reset and integrated by trim_sar
=====  ================================  =========================  ==================================

In run mode the loop settles a 30 % step of the ratio to within 2 % in about
1.4 us at tt and 2.1 us at ss_hot (nominal devices, the transistor step of
the model bench), and in up to 3.9 us at ss_hot over mismatch (balance
bench). A common
modulation is passed to the output only as imbalance, and the loop follows a
differential one, so the lock-in frequency should be 2 MHz or more. The loop
is fastest at ff_cold (a time constant of about 0.35 us, from the 1.08 us
settling of the model bench's transistor step in the CI run of commit
3ff5890, extracted), where by estimate a 1 MHz differential tone
would lose about 11 % to it. That loss was not simulated.

Hold is for characterisation and for a fixed gain. The integrator is held in
reset and the Reference gain follows ``gain_set`` over 0.47 to 1.66 (tt,
the VGA schematic in the model bench's block run of ``make
datasheet-plots``).
``range_hi`` must be set once the weaker input exceeds about 100 uA mean and
cleared below it. Both paths switch together.

Trim sequence
-------------

Trim cancels the offset between the detectors and of the integrator. It is
done once at 27 C with both inputs dark, or at one steady unmodulated light
level, and with ``agc_hold`` low. Trimming with pulsed light would store the
gain mismatch of the two paths in the DAC, which the loop itself removes at
any level.

1. Hold ``rst_n`` low and release it. The DAC sits at code 16 and the
   comparator tracks the integrator.
2. Raise ``trim_start``. Its rising edge starts one search, however long it
   stays high.
3. For each bit from the MSB down, trim_sar sets the bit, resets the
   integrator for 1 us, lets it integrate for 8 us and strobes the
   comparator, which decides whether vint rose since the end of the reset.
   The bit is kept if it did. A half-step unit lowers the Reference detector
   by half a step during the search, so the result rounds to the nearest
   code.
4. After 46.75 us (at 10 MHz) ``trim_done`` rises and ``trim_code`` holds
   the code. ``trim_error`` flags a search that ended at code 0 or 31, which
   is an offset beyond the DAC's span (about -21 to +19 mV at tt, 1.30 mV a
   code as the running integrator sees it in the model bench's detector
   run of the CI run of commit 3ff5890, extracted) or a comparator stuck at either
   level.
5. A stored code is restored by setting ``code_in`` and holding
   ``code_load`` high for at least three clock cycles. ``code_in`` must hold
   still from the rise of ``code_load`` until three cycles after its fall,
   because the load strobe passes a two-flop synchroniser. A load during a
   search stops the search.

The offset after trim is within half a step at the detectors. The balance
bench trims at 27 C and then runs the loop at each corner, and its rows hold
there (see Results).

Results
-------

The rows below are the specification's. Every figure comes from the CI run
of commit 3ff5890 (``signoff run`` on every configuration, 2026-12-21,
SIGNOFF PASS on each), in which every channel bench simulates detpair and
agcint as their capacitance-extracted layouts and the other blocks as
schematics with estimated wire loads ("extracted"). "model" marks a figure
of the real-number model, "RTL" one of the trim logic in Icarus and
"layout" one of the trim logic after the OpenROAD flow. The balance rows
take the worst of the low level (50 uA weaker input, r = 0.7) and the high
level (200 uA stronger input, r = 1.3), trimmed at 27 C, over the four
corners (tt, ss_hot, ss_cold, ff_cold) and three mismatch samples at each.

================================  ================  ===============  ==================================  ===================
Row                               Limit             tt               Worst (where)                       Source
================================  ================  ===============  ==================================  ===================
function_tt                       <= 2 %            0.44 %           0.44 %                              extracted
function_corners                  <= 2 %            0.44 %           0.94 % (ss_hot)                     extracted
imbalance                         <= 2 %            0.29 to 0.61 %   1.48 % (ss_hot, sample 1)           extracted
imbalance_stretch (gates none)    <= 1 %            0.29 to 0.61 %   1.48 % (ss_hot), missed             extracted
settling                          <= 5 us           1.38 to 1.45 us  3.90 us (ss_hot, sample 3)          extracted
rejection                         >= 30 dB          49.9 to 57.3 dB  45.1 dB (ss_cold, sample 3)         extracted
agc_overshoot                     <= 20 %           0.04 %           0.50 % (ss_hot)                     extracted
noise at 5 MHz                    <= 5 pA/rtHz      4.56             4.98 (ff_cold)                      extracted, .noise
hd3                               <= -40 dBc        -53.4 dBc        -51.1 dBc (ss_cold)                 extracted
power at 3.3 V                    <= 40 mW          37.45 mW         37.45 mW                            extracted
offset_before                     <= 18 mV          0.19 mV          5.92 mV (tt, sample 4 of 30)        extracted
offset_after                      <= 1.5 mV         0.96 mV          0.91 mV (tt, sample 17 of 30)       extracted
dac_step                          1.2 to 1.8 mV     1.54 mV          1.52 to 1.57 mV (30 samples)        extracted
dac_dnl                           <= 0.5 LSB        0.05             0.12 (tt, sample 7)                 extracted
tia_stability                     >= 45 deg         88.1 deg         85.2 deg (ss_hot)                   extracted
subtractor_stability              >= 45 deg         63.3 deg         61.0 deg (ff_cold)                  extracted
cmfb_stability                    >= 45 deg         78.2 deg         75.4 deg (ff_cold)                  extracted
integrator_stability              >= 45 deg         57.3 deg         55.6 deg (ff_cold)                  extracted
startup                           <= 50 us          30.8 us          36.0 us (ss_hot)                    extracted
model_agreement                   <= 15 %           5.4 %            10.7 % (ss_hot)                     model, extracted
logic_bench                       0 failures        0                0                                   RTL
logic_reset                       0 unknowns        0                0                                   RTL
logic_route                       0 violations      0                0                                   layout
logic_setup                       >= 0 ns                            14.8 ns (slow corner, 5 % derate)   layout
logic_hold                        >= 0 ns                            0.126 ns (fast corner, 5 % derate)  layout
================================  ================  ===============  ==================================  ===================

The tt offsets before and after trim come from the nominal run of ``make
review-r4`` on commit 3d7c2bf, because the CI run of the offset rows uses
mismatch samples only.

The model and the transistors settle after the low-level step as follows
(nominal devices, the model bench in the same CI run):

========  =================  ===================  ==========
Corner    Transistors (us)   Model (us)           Difference
========  =================  ===================  ==========
tt        1.400              1.325                5.4 %
ss_hot    2.100              1.875                10.7 %
ss_cold   1.775              1.625                8.5 %
ff_cold   1.075              1.025                4.7 %
========  =================  ===================  ==========

Figures not met are listed in ``signoff/pending`` with their reasons: the
VGA's pulse-domain shape (1.16 to 1.27 % against 0.5 %), its response shape
at ss_cold (0.52 % against 0.5 %) and where the corner ranges cross, its top
gain where the ranges cross (1.45 against 1.55), and the detector swing at
ss_hot (87 mV against 100 mV). The balance bench in CI covers one step a
level, and both ratios at both levels were run at tt only.

Curves
------

Each curve is made by ``doc/plots.py`` from bench runs at tt with detpair
and agcint extracted, and the PNG names its run. They were made on
2026-12-21 by ``make datasheet-plots`` on the benches of commit 5ef7555,
except the settling curve, which comes from ``make model`` once the step had
moved to 1.5 us (commit fe16396). These runs used ngspice's default sparse
solver, where the CI run above used KLU for the transients.

.. figure:: img/vga-gain.png

   Reference VGA gain against its control voltage (the model bench's block
   run, tt). The loop works between 0.75 and 1.39.

.. figure:: img/settling.png

   Reference path gain after the Signal input falls by 30 % at the low
   level, transistors and the real-number model (model bench, tt).

.. figure:: img/imbalance-ratio.png

   Residual imbalance against the Signal/Reference ratio at the low and
   high levels (``make balance-full``, tt, nominal devices).

.. figure:: img/noise.png

   Input-referred noise in hold at balance, low range (noise_spectrum
   bench, tt).

.. figure:: img/tracking.png

   The real-number model over a line of 100 pixels of 5 us, the ratio of
   each pixel drawn from 0.7 to 1.3 (``make tracking``, tt). Imbalance is
   read over the last microsecond of each pixel.

Layout
------

The detector pair and the integrator are drawn from the kit's PCells by
``layout/detpair.py`` and ``layout/agcint.py``. The two detectors are mirror
images of each other, and the DAC units, followers, capacitors and resistors
of each pair are placed in common centroid with edge dummies. In agcint the
input pair and its mirror are interleaved with end dummies, and R1, R2, C1
and C2 are split into units in common centroid. The trim logic is placed and
routed by the stock OpenROAD flow (``flow/``) on sg13g2_stdcell. The other
blocks are not drawn yet.

.. figure:: img/detpair-layout.png

   detpair

.. figure:: img/agcint-layout.png

   agcint
