Design review
=============

The plan of the channel was reviewed twice before design work, by reading and
arithmetic only. The first review (R1 to R8) changed the plan before any
circuit was drawn. The second (C1 to C5) reached the first transistor cut.
The first cut itself (V1 to V8), the signed-off channel (W1 to W8) and the
plan beyond the specification (X1 to X5) were reviewed later.
Each finding is listed with the case that fails, how bad it is, what was
done, and the run that shows it. Figures name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Treating each 6 ns pulse as an impulse overstated the pulse top
       (0.168 V against 0.115 V at 50 uA). With the real top, a 0.17 us
       integrator settles a fall to r = 0.7 in about 6.3 us at ss_hot.
     - breaks settling
     - Levels recomputed from the real pulse; tau_int sized from the slowest
       case (85 ns at tt).
     - balance bench, settling and agc_overshoot rows, both levels, both
       step directions
   * - R2
     - 600 Ohm resistive subtractor inputs spent the whole noise allowance
       and compressed the VGA.
     - breaks noise, costs hd3
     - Current-mode subtraction through sense resistors Rs into virtual
       grounds; PMOS sources supply the VGA output DC.
     - noise, hd3 and power rows
   * - R3
     - A truncating search leaves up to a whole DAC step.
     - breaks offset_after
     - Half-step unit during the search; 8 us windows; offset_before
       bound at 18 mV.
     - offset bench, 30 samples
   * - R4
     - After reset vint sits at the Signal detector's level, not vmid, so a
       comparison against vmid swamps the last bit's ramp.
     - breaks offset_after
     - latchcomp samples vint at the end of reset and decides the sign of
       the ramp since then.
     - offset bench at all four corners, ``make review-r4``
   * - R5
     - A class-A TIA of 1.6 mA cuts off on every 1.67 mA pulse peak at
       200 uA.
     - breaks imbalance at 200 uA
     - Push-pull TIA with the PMOS gate AC-coupled from the input.
     - ``make review-r5`` (tia_pulse bench), high level of the balance bench
   * - R6
     - The coupling tail after a step leaks into the 1 MHz bin of a
       rectangular window and reads as about 3 % imbalance.
     - masks or fails the imbalance row
     - One window of 4 us, linear trend fitted with the tones and removed,
       Hann window.
     - ``tests/test_waveform.py::test_coupling_tail_does_not_read_as_imbalance``
   * - R7
     - The loop balances pulse tops while the lock-in sees 1 to 10 MHz, so
       a gain-dependent VGA pole or an Rf*Cf mismatch between the TIAs
       becomes imbalance.
     - costs most of the imbalance margin
     - VGA bandwidth at least 600 MHz at every gain; Rf and Cf drawn large.
     - ``make review-r7`` (vga_bw bench), imbalance row over 3 samples
   * - R8
     - A trim started with one input pulsed, or with equal pulses, stores a
       wrong code without a flag.
     - minor
     - Reference VGA held at vmid in trim; trim_error on an end code.
     - ``sar_bench`` (logic_bench row): the comparator stuck low and stuck
       high each end at code 0 or 31 with trim_error, and offsets beyond
       the DAC's span do the same; the planted fault that drops code 31
       from the check is caught. A first window that rails the integrator
       raises no flag of its own, as C2 below decided, so only the end
       codes flag such a trim.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After a dark interval the integrator rails, the steering quad turns
       the Reference gain negative, and the loop locks there when light
       returns.
     - breaks balance after a dark interval
     - A share of the VGA pair current is not steered, so the gain stays
       positive at any control voltage.
     - vga_bw bench (gain at vc = vss and vdd), and ``make rail-recovery``
       (balance_rail bench, tt, detpair and agcint extracted): light at
       r = 0.7 with the integrator at either rail, recovered in 3.3 and
       2.4 us with 0.49 % of imbalance after both. Run at tt only.
   * - C2
     - A railed integrator in the first trim window raised trim_error on a
       part that the DAC could correct.
     - rejects good parts
     - No rail condition; trim_error only for a search that ends at code 0
       or 31.
     - offset bench (trim_error printed)
   * - C3
     - The VGA noise budget left out the steering quad.
     - can break noise at ff_cold
     - Quad included in the VGA noise target.
     - noise row at every corner
   * - C4
     - At the range switch point the stronger input drives the VGA with up
       to 0.62 V pp, beyond the 0.4 V pp it was specified for.
     - can cost imbalance near 100 uA
     - VGA specified for 0.62 V pp with compression of 0.5 % or less.
     - balance_switch bench (``make review-c4``), the weaker input at 100 uA
       in the low range, r = 0.7 and 1.3
   * - C5
     - A half step added during the search leaves 0.75 to 2.25 mV instead of
       at most 0.75 mV.
     - breaks offset_after at low amplitude
     - The half-step unit lowers the Reference detector by 0.75 mV during
       the search.
     - offset bench, offset_after row

Review of the first transistor cut
----------------------------------

The first cut of the whole channel was reviewed by reading its netlists and
benches and rerunning a few of them with more nodes saved. Its findings
(V1 to V8) and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The trim ran on the bias and AGC blocks alone and the loop on the
       whole channel, which expanded other devices first, so the trimmed
       code belonged to other mismatch draws than the loop's detectors.
     - breaks imbalance, rejection and settling over mismatch
     - The bias block and the AGC loop are expanded first in the channel,
       and the trim deck holds nothing before them. The balance bench prints
       the dark detector offset at the operating point of the trim netlist
       and of each loop run, and fails when they differ by more than
       0.05 mV.
     - balance bench (``draw_offset_*`` figures) over its samples
   * - V2
     - The whole channel's operating point failed with photocurrent at
       several corners and samples, with no value for 12 runs.
     - rows without a value
     - ``rshunt=1e12`` in the options, with a recorded balance run with and
       without it (design notes), and the photodiode junction with 10 fF of
       its own. Every channel deck fails when its operating point needed
       the transient fallback.
     - every channel bench at every corner and sample (``op_check``)
   * - V3
     - The Reference VGA's response at gain 0.75 sagged 6 % at 100 MHz
       against 1.07, so its pulse top and its band gain moved apart (4 % at
       r = 0.7).
     - breaks function_tt
     - The steered share's degeneration bypass was cut from 2.5 to 1.07 pF
       and a 0.8 pF feed-forward passes the mirror. The shape stays within
       0.43 to 0.52 % up to 200 MHz over the corners (0.5 % asked). In the
       pulse domain the top-to-envelope ratio is within 0.43 % at 50 uA in
       the low range but 1.1 to 1.3 % at 100 uA, gain 0.7, from the steered
       pair's compression. Three attempts (design notes) showed that closing
       it costs the top gain, the noise row or about 12 mW, so it stays open
       in ``signoff/pending``, as does the shape at ss_cold (0.52 %).
     - ``make review-r7`` (vga_bw, shape figures), ``make vga-pulse``, the
       imbalance rows
   * - V4
     - The detectors swung about 71 mV at the low level, so one DAC step was
       about 2 % of imbalance.
     - costs half the imbalance limit
     - Each hold capacitor returns to the complementary VGA output, so the
       detector reads both outputs: 117 mV of swing and 164 mV per unit
       relative change at tt, 88 mV of swing at ss_hot (det_swing bench,
       schematic, 2026-12-21; ss_hot open in ``signoff/pending``). The half
       step of 0.75 mV is then 0.58 % of imbalance at ss_hot (130 mV per
       unit relative change), under the 0.75 % aimed for.
     - det_swing bench, offset rows over 30 samples, the imbalance rows
   * - V5
     - The loop settled too slowly at ss_hot (6.5 us) and overshot by 31 %
       at one sample.
     - breaks settling
     - With the larger detector gain the loop became fast and rippled with
       the bench's tones; C1 and C2 of the integrator were tripled
       (tau_int about 255 ns). No zero was needed.
     - settling and agc_overshoot rows at every corner and sample
   * - V6
     - The Reference VGA reached only 1.477 at ss_hot, with 553 MHz at 1.39.
     - hd3 had no value at ss_hot
     - Wider steered pair with less degeneration, and the feed-forward of
       V3: 1.57 at ss_hot, 823 to 992 MHz at 1.39 over the corners. The
       hd3 bench's gain table spans 0.9 V either side of vmid.
     - vga_bw at every corner, hd3 row
   * - V7
     - Thin margins: noise at ff_cold, subtractor phase margin, power.
     - margin
     - Checked after every change; see the README's table. The
       subtractor's nulling resistor went from 700 Ohm to 1 k after the
       crossings run found 38.6 deg at ss_bcs, which also widened its margin
       at the specification's corners.
     - noise, subtractor_stability and power rows
   * - V8
     - Script benches failed to load the co-simulated logic from a path
       holding a capital letter, because ngspice lowercases the model card.
     - breaks every script bench for such a path
     - The script benches link the logic into their run folder under a
       lower-case name.
     - CI run from a clone under a path with capitals

Review of the signed-off channel
--------------------------------

The channel that met every locked row was reviewed by reading the balance
bench's measurement code and rerunning its ss_hot runs with more nodes
written out. Its findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Settling was read against a final value that still moved: at ss_hot
       the high level's gain still rose about 0.4 % over the last
       microsecond of its 6.5 us step.
     - hides settling margin
     - The balance bench prints how far the gain moves over the final
       microsecond of each step (a line fitted over it) and fails above
       0.5 %, a quarter of the 2 % band. The steps now last 7.5 us at the low level and
       10 us at the high level, which holds the slowest settling (about
       4 us at ss_hot) before the tone window.
     - balance bench at every corner and sample (``drift_*_pct``);
       ``tests/test_balance.py`` (a slow tail fails, a settled step passes)
   * - W2
     - The tone window opened before the loop had settled (2.5 us after
       the step against 3.5 to 4.2 us of settling at ss_hot).
     - the imbalance rows read a settling tail
     - The bench prints where each window opens against its step's
       settling time (``window_lead_*_us``) and fails when it opens
       earlier.
     - balance bench; ``tests/test_balance.py`` (an early window fails on
       either step)
   * - W3
     - The loop seemed to integrate three times slower at ss_hot than at
       tt.
     - settling margin
     - Not the integrator: the int_ramp bench reads tau_int of 201,
       248, 244 and 162 ns at tt, ss_hot, ss_cold and ff_cold
       (``signoff sim``, detpair and agcint extracted, 2026-12-21), which the
       passives explain, and the review's 0.8 us compared one point of a
       rippling detector difference with an averaged gain. After the
       high-level step the Signal VGA compresses its pulse top while its
       input coupling holds the step's mean, so the loop follows a moving
       balance point. Three attempts at the VGA's headroom and one at the
       subtractor's output sink did not reach the 2.5 us aim without
       costing the VGA's shape (design notes), and the aim stays in
       ``signoff/pending``.
     - int_ramp bench at the four corners (``make review-w3``); settling
       row and its aim
   * - W4
     - ss_hot sample 1 read 1.3 to 1.5 % at the high level against 0.34 %
       at the low level.
     - stretch row
     - The same compression: at ss_hot both VGAs pass the top 9 to
       13 % below their band gain, the Signal one harder at the common
       tone's peaks, and the review's window still held the end of the
       settling. Read after settling (W2), the high level at ss_hot
       improves (0.98 % in a ``signoff sim`` run with the 6.5 us step,
       0.51 % in the CI run of commit 7468958, nominal devices, extracted), and what the samples
       still miss of the stretch row stays in ``signoff/pending``.
     - imbalance_stretch over the samples
   * - W5
     - Noise at ff_cold stood at 4.977 against 5 pA/rtHz.
     - margin of a binding row
     - The VGA's pairs and quad became parallel instances (the kit's model
       gives each instance one gate, bulk and well resistance whatever its
       fingers), the coupling capacitors 20 pF, so the gates take less of
       the input. 4.85 pA/rtHz at ff_cold (CI run of commit 7468958,
       extracted, .noise); two attempts that reach 4.8
       cost the VGA's response shape (design notes, "Noise margin at
       ff_cold"). The aim of 4.8 stays in ``signoff/pending``.
     - noise row and the stretch row noise_aim
   * - W6
     - The model was compared on the low level's step only.
     - the model row proved the easy case
     - The model bench runs both levels' steps on the model and the
       transistors at each corner, with the detector pair characterised at
       each level's pulse top. The model's VGA now loses top gain with the
       offset that its coupling holds after a step (from a block run of the
       VGA alone). The transistors still settle the high level up to about
       a quarter slower than the model at ss_cold, because the subtractor's
       output sink runs short while that offset's DC flows through Rs,
       which the model does not have. model_agreement therefore keeps the
       low level's step, the worse of both levels is printed
       (``settle_error_worst_pct``) for the model's aim, and the high
       level's miss of the specification's 15 % stays in
       ``signoff/pending``.
     - model_agreement row and the stretch row model_agreement_aim
   * - W7
     - No bench measured what the loop takes from a Signal-only tone.
     - a user-facing figure without a run
     - The signal_band bench modulates the Signal input alone at 0.5, 1,
       2, 5 and 10 MHz with the loop running and again held at the control
       it settled to. The loop takes almost nothing from the band (the
       control follows the tone, but it only scales the Reference path's
       pulses, which carry nothing at the tone's frequency behind the
       coupling). The curve is in the datasheet.
     - stretch row signal_band_aim at every corner
   * - W8
     - CI used most of what two cores can run in 120 minutes.
     - the next drawn blocks could not land
     - The drawn blocks are simulated from their extraction with parallel
       fingers merged, every bench prints its CPU time, and CI prints a
       table of them and its own CPU time (design notes, "CI from a
       machine with two cores").
     - CI log

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - In signal mode the Signal VGA's whole pulse reaches the subtractor,
       whose output stage cannot carry it at 100 and 200 uA.
     - the signal-mode gain row fails
     - The subtractor's transimpedance drops by a stated ratio in signal
       mode. Not built yet: signal mode is listed in ``signoff/pending``.
     - not built yet
   * - X2
     - The signal-mode gain was to be compared against run mode, where the
       loop takes part of a Signal-only tone.
     - the row fails as written
     - Signal mode is compared against hold at the settled gain. Not built
       yet. The signal_band bench shows that the running loop takes at
       most 0.63 % of a Signal-only tone at tt, ss_cold and ff_cold, and
       up to 1.7 % at ss_hot where the channel still drifts over the window
       (CI run of commit 7468958, extracted), not the 9 % assumed.
     - not built yet
   * - X3
     - Power-down named only the vmid divider; two more strings and the
       bench's 20 uA into ibias would draw ten times the 5 uA row.
     - the power-down row fails
     - Every string stops and ibias is shunted in power-down. Not built
       yet: power-down is listed in ``signoff/pending``.
     - not built yet
   * - X4
     - The loss of a first-order loop at 5 MHz was put at 0.1 % for
       tau_loop = 0.2 us; it is 1.24 %.
     - loop aims sized wrong
     - The arithmetic was corrected. The signal_band bench then showed that
       a Signal-only tone in the lock-in band is not taken by the loop in
       that way at all (W7).
     - settling and signal_band rows
   * - X5
     - There was no room for the aims, the modes or a drawn signal path in
       the CPU budget.
     - CI could not land from two cores
     - The aims are stretch rows on figures the benches print anyway, the
       drawn blocks are simulated from merged extractions, and CI prints
       its CPU time against a budget of 150 CPU minutes (README).
     - CI log

Recorded runs
-------------

Each run below is ``signoff sim signoff/kernbalance.toml BENCH --corner C``
on the schematic, made while the first cut was designed.

R4, offset bench at the four corners, nominal devices (``make review-r4``,
2026-12-21, with the repaired detectors and the 255 ns integrator):

.. list-table::
   :header-rows: 1

   * - corner
     - before_mv
     - after_mv
     - step_mv
     - dnl_lsb
     - trim_code
   * - tt
     - 0.09
     - 0.64
     - 1.515
     - 0.080
     - 15
   * - ss_hot
     - 0.11
     - 0.95
     - 1.652
     - 0.107
     - 16
   * - ss_cold
     - 0.08
     - 0.69
     - 1.642
     - 0.092
     - 15
   * - ff_cold
     - 0.12
     - 0.57
     - 1.378
     - 0.063
     - 15

With detpair and agcint extracted (commit 3d7c2bf, 2026-12-21) the same run
read 0.19 / 0.96, 0.18 / 0.97, 0.15 / 0.67 and 0.18 / 0.47 mV before and
after trim at tt, ss_hot, ss_cold and ff_cold, with steps of 1.538, 1.676,
1.666 and 1.400 mV and a DNL of at most 0.054 LSB. The offset bench now
holds each DAC code 1 us (see the design notes, "DAC settling in the drawn
pair").

Over 30 mismatch samples at tt the offset before trim spans 0.15 to 7.94 mV
and after trim 0.07 to 0.89 mV, with no trim error (offset bench,
2026-12-21). The first cut read 0.64 mV after trim at tt and at most 0.88 mV
over the samples.

R5, TIA pulse bench at 200 uA in the high range (``make review-r5``): the
smallest drain current through a pulse is 672 to 700 uA in the NMOS and
1492 to 1495 uA in the PMOS over the four corners, so both devices conduct
through every pulse.

R7 and V3, VGA bandwidth bench (``make review-r7``), -3 dB bandwidth from
the VGA input to its output node at gains 0.75, 1.07 and 1.39, the gain at
the control rails, and the worst deviation of the response at 0.75 and 1.39
from the one at 1.07 up to 200 MHz, relative to 1 MHz. The first cut read
1862 / 811 / 600 MHz at tt and 553 MHz at 1.39 at ss_hot, with a shape
deviation of 9.45 % at tt. After the repair (2026-12-21):

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth, MHz
     - gain at vc = vss / vdd
     - shape deviation
     - phase difference at 200 MHz
   * - tt
     - 1954 / 1305 / 872
     - 0.469 / 1.662
     - 0.43 %
     - 4.95 deg
   * - ss_hot
     - 1896 / 1305 / 890
     - 0.490 / 1.572
     - 0.47 %
     - 5.55 deg
   * - ss_cold
     - 2075 / 1436 / 992
     - 0.488 / 1.670
     - 0.52 %
     - 5.55 deg
   * - ff_cold
     - 1919 / 1220 / 823
     - 0.463 / 1.647
     - 0.43 %
     - 4.36 deg

The shape deviation misses 0.5 % at ss_cold by 0.02 %, which stays open in
``signoff/pending``. The phase difference grows nearly in proportion to
frequency, so it acts as a delay, which moves no pulse top.

C4, the range switch point (``make review-c4``, balance_switch bench at tt,
nominal devices): with the weaker input at 100 uA in the low range the first
cut read 2.46 % at r = 0.7 and 0.78 % at r = 1.3. The repaired channel
(2026-12-21) reads 0.25 % and 0.22 %, settling in 1.03 and 0.80 us.

V4, detector swing at the low level (det_swing bench, 2026-12-21): the dark
to 50 uA change of each detector output is 116.6 / 115.5 mV at tt,
88.4 / 87.8 mV at ss_hot, 107.3 / 106.4 mV at ss_cold and 134.4 / 133.2 mV
at ff_cold (Signal / Reference), and the change for a relative change of one
in amplitude is 164, 130, 165 and 159 mV. ss_hot misses the 100 mV of swing
aimed for, and stays open in ``signoff/pending``.
