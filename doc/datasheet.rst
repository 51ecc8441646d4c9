kernbalance datasheet
=====================

kernbalance is one channel of an autobalanced differential photocurrent
readout for stimulated Raman microscopy, on IHP SG13G2 with the 3.3 V
sg13_hv devices. It takes the Signal and Reference photodiode currents,
40 MHz trains of short laser pulses of 50 to 200 uA mean, and hands their
balanced difference to a lock-in demodulator. Its balance figures are given
for sin² photocurrent pulses 6 ns wide at the base, every 25 ns, peaking at
8.3 times the mean. An AGC loop keeps both paths at the same pulse amplitude
over a Signal/Reference power ratio of 0.7 to 1.3, so the laser's intensity
noise, which both beams share, cancels at the output and the stimulated
Raman loss on the Signal beam remains.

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

In run mode the loop settles to within 2 % in 1.2 to 1.35 us at tt, 0.8 to
1.05 us at ff_cold and 2.3 to 2.6 us at ss_cold, and in 2.0 to 2.2 us at the
low level and 3.6 to 4.5 us at the high level at ss_hot (balance bench,
nominal devices and three mismatch samples, CI run of commit 7468958). These
figures come from the balance bench's two steps of 30 %, the low level's
fall from r = 1 to 0.7 and the high level's rise from r = 1 to 1.3. The
reverse steps (the low level rising to r = 1.3, the high level falling to
r = 0.7) are not among them. The slow case is a rise of the Signal input at
3.0 V and the slow corner: the Signal VGA then compresses its pulse top
while its input coupling holds the step's mean for several microseconds, and
the loop follows the moving balance point.

The loop steers only the Reference gain, and the Reference path carries
nothing at the lock-in frequency behind its input coupling. A modulation of
the Signal beam alone, which is what the stimulated Raman signal is,
therefore passes to the output whole, although the control follows it as a
first-order low pass with a time constant of about 0.3 to 0.4 us. The
signal_band bench modulates the Signal input alone by 1 % at five
frequencies (low level, r = 1) and compares each output tone with the loop
running against the loop held at the control it settled to. A positive
figure is a loss, and figures within about 0.4 % are at the bench's
resolution at tt, ss_cold and ff_cold.

Loss of a Signal-only tone to the running loop, in percent (signal_band
bench, nominal devices, CI run of commit 7468958):

========  ========  ========  ========  ========  ========
Corner    0.5 MHz   1 MHz     2 MHz     5 MHz     10 MHz
========  ========  ========  ========  ========  ========
tt        0.20      0.13      0.02      -0.16     -0.10
ss_hot    0.52      -1.71     0.81      0.97      -0.33
ss_cold   0.63      0.25      -0.23     -0.39     -0.54
ff_cold   0.43      0.27      0.13      -0.18     -0.16
========  ========  ========  ========  ========  ========

At ss_hot the channel still drifts over the window (6.6 mV of control), so
its figures scatter more than the others.

A modulation common to both inputs is passed to the output only as
imbalance (see the rejection row), so any lock-in frequency in the 0.5 to
10 MHz band can be used.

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
of commit 7468958 (``signoff run`` on every configuration, 2026-12-21,
SIGNOFF PASS on each), in which every channel bench simulates detpair and
agcint as their capacitance-extracted layouts, with the parallel fingers of
each device merged, and the other blocks as schematics with estimated wire
loads ("extracted"). "model" marks a figure of the real-number model, "RTL"
one of the trim logic in Icarus and "layout" one of the trim logic after the
OpenROAD flow.

The balance rows (function_tt to agc_overshoot) drive both inputs with sin²
photocurrent pulses 6 ns wide at the base, every 25 ns, peaking at 8.3 times
the mean. Narrower pulses of the same mean leave more imbalance, because the
loop then balances pulse tops that no longer scale with the mean. A triangle
with a 0.5 ns rise and a 1 ns fall misses the 2 % limit at the high level at
the slow corners, and the 1 % stretch row at tt (scratch runs of the whole
channel, design notes). Each balance row takes the worse of two steps from
r = 1, after trim at 27 C, over the four corners (tt, ss_hot, ss_cold,
ff_cold) and three mismatch samples at each: the low level (50 uA weaker
input) falling to r = 0.7 and the high level (200 uA stronger input) rising
to r = 1.3.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 26 12

   * - Row
     - Limit
     - tt
     - Worst (where)
     - Source
   * - function_tt
     - <= 2 %
     - 0.30 %
     - 0.30 %
     - extracted
   * - function_corners
     - <= 2 %
     - 0.30 %
     - 0.62 % (ss_cold)
     - extracted
   * - imbalance
     - <= 2 %
     - 0.45 to 0.46 %
     - 0.83 % (ss_cold, sample 1)
     - extracted
   * - imbalance_stretch (gates none)
     - <= 1 %
     - 0.45 to 0.46 %
     - 0.83 % (ss_cold, sample 1), met
     - extracted
   * - settling, low level falling to r = 0.7 and high level rising to r = 1.3
     - <= 5 us
     - 1.33 to 1.35 us
     - 4.50 us (ss_hot, sample 1)
     - extracted
   * - rejection
     - >= 30 dB
     - 44.8 to 56.6 dB
     - 41.5 dB (ss_hot, sample 1)
     - extracted
   * - agc_overshoot
     - <= 20 %
     - 0.08 %
     - 0.26 % (ss_hot)
     - extracted
   * - noise at 5 MHz, at balance (r = 1), low range, loop held at the Signal gain
     - <= 5 pA/rtHz
     - 4.46
     - 4.85 (ff_cold)
     - extracted, .noise
   * - hd3
     - <= -40 dBc
     - -53.9 dBc
     - -51.5 dBc (ss_cold)
     - extracted
   * - power at 3.3 V
     - <= 40 mW
     - 37.46 mW
     - 37.46 mW
     - extracted
   * - offset_before
     - <= 18 mV
     -
     - 6.98 mV (tt, sample 21 of 30)
     - extracted
   * - offset_after
     - <= 1.5 mV
     -
     - 1.00 mV (tt, sample 5 of 30)
     - extracted
   * - dac_step
     - 1.2 to 1.8 mV
     -
     - 1.51 to 1.56 mV (30 samples)
     - extracted
   * - dac_dnl
     - <= 0.5 LSB
     -
     - 0.17 (tt, sample 5)
     - extracted
   * - tia_stability
     - >= 45 deg
     - 86.2 deg
     - 85.2 deg (ss_hot)
     - extracted
   * - subtractor_stability
     - >= 45 deg
     - 62.7 deg
     - 60.4 deg (ff_cold)
     - extracted
   * - cmfb_stability
     - >= 45 deg
     - 78.3 deg
     - 75.5 deg (ff_cold)
     - extracted
   * - integrator_stability
     - >= 45 deg
     - 57.3 deg
     - 55.6 deg (ff_cold)
     - extracted
   * - startup
     - <= 50 us
     - 31.5 us
     - 37.2 us (ss_hot)
     - extracted
   * - model_agreement (low level)
     - <= 15 %
     - 2.0 %
     - 3.75 % (ss_hot)
     - model, extracted
   * - logic_bench
     - 0 failures
     - 0
     - 0
     - RTL
   * - logic_reset
     - 0 unknowns
     - 0
     - 0
     - RTL
   * - logic_route
     - 0 violations
     - 0
     - 0
     - layout
   * - logic_setup
     - >= 0 ns
     -
     - 14.8 ns (slow corner, 5 % derate)
     - layout
   * - logic_hold
     - >= 0 ns
     -
     - 0.126 ns (fast corner, 5 % derate)
     - layout

Away from balance the Reference gain rises with r. At r = 1.3 the noise
exceeds the 5 pA/rtHz limit at tt and ff_cold in the low range, and at
every corner in the high range (.noise on the schematic, design notes).

The offset rows run over 30 mismatch samples at tt only.

The model and the transistors settle after each level's step as follows
(nominal devices, the model bench in the same CI run):

========  ==================  ==================  ==========  ==========
Corner    Low level (us)      High level (us)     Low         High
========  ==================  ==================  ==========  ==========
tt        1.275 / 1.300       1.225 / 1.050       2.0 %       14.3 %
ss_hot    2.000 / 1.925       2.650 / 2.200       3.75 %      17.0 %
ss_cold   1.675 / 1.675       2.150 / 1.700       0.0 %       20.9 %
ff_cold   0.925 / 0.950       0.675 / 0.750       2.7 %       11.1 %
========  ==================  ==================  ==========  ==========

Each pair reads transistors / model.

On the high level's step the model misses the specification's 15 % at
ss_hot (17.0 %) and ss_cold (20.9 %), the best figures after the three
attempts recorded in the design notes. The locked row model_agreement reads
the low level's step only, so ``signoff run`` does not judge this miss. On
the high level the model settles faster, because it does not have the
subtractor's output sink running short while the step's coupled offset
drives DC through the sense resistors. The model bench's steps last 4 us,
so at ss_hot its transistor step is read against a gain that still moves
(the balance bench, with 10 us, reads 3.6 to 4.5 us there).

Figures not met are listed in ``signoff/pending`` with their reasons: the
model on the high level's step (20.9 % against the specification's 15 %
and the project's aim of 10 %), the project's aims for settling (4.50 us
against 2.5 us) and noise (4.85 against 4.8 pA/rtHz), the VGA's
pulse-domain shape (1.16 to 1.27 % against 0.5 %), its shape and top gain
where the corner ranges cross, and the detector swing at ss_hot (87 mV
against 100 mV). The balance bench in CI covers one step a level, and both
ratios at both levels were run at tt only.

Curves
------

Each curve is made by ``doc/plots.py`` from bench runs at tt with detpair
and agcint extracted, and the PNG names its run. They were made on
2026-12-21 by ``make datasheet-plots`` on the benches of commit 5ef7555,
except the settling curve, which comes from ``make model`` once the step had
moved to 1.5 us (commit fe16396). These runs used ngspice's default sparse
solver, where the CI run above used KLU for the transients, and they are
older than the VGA's noise repair and the merged extraction, so their
figures differ slightly from the results above. They were not remade.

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
