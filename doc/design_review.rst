Design review
=============

The plan of the channel was reviewed twice before design work, by reading and
arithmetic only. The first review (R1 to R8) changed the plan before any
circuit was drawn. The second (C1 to C5) reached the first transistor cut.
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
     - logic testbench cases with the comparator stuck at either level
       (not built yet, listed in ``signoff/pending``)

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
     - vga_bw bench (gain at vc = vss and vdd). The run with light returning
       at r = 0.7 from either integrator rail is not built yet and is listed
       in ``signoff/pending``.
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

Recorded runs
-------------

Each run below is ``signoff sim signoff/kernbalance.toml BENCH --corner C``
on the schematic, made while the first cut was designed.

R4, offset bench at the four corners (``make review-r4``):

.. list-table::
   :header-rows: 1

   * - corner
     - before_mv
     - after_mv
     - step_mv
     - dnl_lsb
     - trim_code
   * - tt
     - 0.13
     - 0.64
     - 1.520
     - 0.025
     - 15
   * - ss_hot
     - 0.15
     - 0.70
     - 1.660
     - 0.039
     - 15
   * - ss_cold
     - 0.15
     - 0.68
     - 1.648
     - 0.029
     - 15
   * - ff_cold
     - 0.13
     - 0.57
     - 1.381
     - 0.028
     - 15

Over 30 mismatch samples at tt the offset before trim spans 0.11 to 7.92 mV
and after trim 0.07 to 0.77 mV, with no trim error.

R5, TIA pulse bench at 200 uA in the high range (``make review-r5``): the
smallest drain current through a pulse is 672 to 700 uA in the NMOS and
1492 to 1495 uA in the PMOS over the four corners, so both devices conduct
through every pulse.

R7, VGA bandwidth bench (``make review-r7``), -3 dB bandwidth from the VGA
input to its output node at gains 0.75, 1.07 and 1.39, and the gain at the
control rails:

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth, MHz
     - gain at vc = vss / vdd
   * - tt
     - 1862 / 811 / 600
     - 0.593 / 1.558
   * - ss_hot
     - 1828 / 841 / 553
     - 0.611 / 1.482
   * - ss_cold
     - 2046 / 1012 / 610
     - 0.618 / 1.570
   * - ff_cold
     - 1785 / 758 / 633
     - 0.582 / 1.545

The bandwidth at G = 1.39 misses 600 MHz at ss_hot, and the gain reaches
only 1.48 at the upper rail there, short of the 1.5 that the hd3 row asks
for.

C4, the range switch point (``make review-c4``, balance_switch bench at tt):
with the weaker input at 100 uA in the low range the imbalance reads 2.46 %
at r = 0.7, where the Reference gain also did not settle within 2 %, and
0.78 % at r = 1.3. This is the same miss as at r = 0.7 in the balance bench,
and it is listed in ``signoff/pending``.
