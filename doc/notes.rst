Design notes
============

Each entry is a failure met while designing, with its cause and the fix, or
an attempt at a limit that is still missed. Figures name the run that made
them.

Testbenches and measurements
----------------------------

Imbalance read on a loop of ideal blocks
   The first balance bench modulated both inputs by 5 % at 1 MHz and the
   Signal input by 5 % at 2 MHz. On a loop made of ideal behavioural blocks
   (a scratch run outside the project, which has no mismatch and no offset
   but the DAC's half step), it read 0.3 to 1.2 % imbalance. Part of it was
   real: the DAC leaves up to half a step (0.75 mV), which is 0.6 % of the
   smallest detector amplitude. The rest came from the method. The loop
   follows the Signal tone a little, and that 2 MHz ripple of the Reference
   gain mixes with the common 1 MHz tone into the 1 MHz bin, as half the
   Signal depth times the loop gain at 2 MHz. The Signal depth is now 1 %
   and the common depth 10 %, which keeps this error near 0.1 %.

Co-simulated logic runs once per ngspice process
   After the first analysis of a run, ngspice's d_cosim instance loses its
   Icarus simulation (``mismatched XSPICE/co-simulator input counts``) and
   its outputs stop. A trim at 27 C followed by the loop at another
   temperature therefore cannot share one process. The balance bench is a
   script that runs the trim and each loop level as separate ngspice runs
   of the same sample (same seed, same netlist), and hands the trimmed code
   to the loop runs through code_load.

CPU time of the whole channel
   The first balance run at tt spent about 7 minutes on the trim alone and
   about 2 minutes of CPU for each microsecond of the loop, against a budget
   of 8 minutes for the whole run. Four causes were found with short runs of
   the same deck (0.5 to 5 us each, tt, one core):

   - XSPICE lowers trtol to 1 in any deck with a code model, which doubled
     the time points. ``set xtrtol=7`` in the ngspice initialisation keeps
     the analog default.
   - A 0.1 ns output step also set a 0.1 ns maximum step. The loop decks now
     ask for 2 ns.
   - The pulse train was a sampled PWL whose 26 breakpoints a period each
     restarted the step from a few picoseconds. A smooth behavioural source
     has no breakpoints and needs about half the points.
   - reltol was 1e-4. At 1e-3 the points halve again.

   The trim clock's edges cost about 25 time points a cycle. The trim now
   uses a smooth clock and runs on the bias and AGC blocks only (see the
   balance bench), in 48 s. The loop costs about 20 s of CPU a microsecond.

A forward junction in the photodiode model
   The start-up bench first stopped at 4.5 us with the photodiode node
   falling without limit, because the light ramped up with the supply and
   the model's current source pulled an unpowered input below ground. A
   junction diode in the model cured that, but it made the channel's
   operating point fail at most mismatch samples of the balance bench
   (Newton steps into the diode overflowed). The model has no junction
   again, and the start-up bench turns the light on once the supply is up.

Operating point of the channel at some gain settings
   With the default gmin of 1e-12 the operating point in hold failed at
   some gain_set values (for example 1.365 V at tt), while 1e-11 converged.
   All benches run with gmin = 1e-11.

Trend removal next to a large tone
   The linear trend was first fitted alone. Over four cycles a tone
   correlates with a straight line, so the fit took part of the large
   Signal tone and put it into the small common one (a 10 % error in the
   unit test with a 25:1 tone ratio). The line is now fitted together with
   both tones and only the line is removed.

TIA
---

Operating point lost with the second feedback capacitor open
   In the low range the node between the second Cf and its switch floated,
   and the operating point failed at several corners (gmin and source
   stepping both gave up; at some corners the input settled at -0.87 V).
   A small transmission gate now ties that node to the output while the
   range bit is low, so the capacitor carries no charge and never floats.
   A resistor to the input also worked but added 0.13 pA/rtHz.

Gate and well resistance noise did not scale with fingers
   The first cut read about 1.7 nV/rtHz at the input. The kit's sg13_hv
   model gives each instance a fixed gate resistance (about 35 Ohm for the
   NMOS and 15 Ohm for the PMOS) and a well resistance whose noise does not
   shrink with ng. The input NMOS and the PMOS load are now eight and
   sixteen parallel instances (m), as they will be drawn, which brought the
   amplifier to 1.19 nV/rtHz at tt (scratch .noise run at 100 uA, low range).
   At ss_hot it reads 1.32 nV/rtHz against the block target of 1.2. The
   channel's noise row judges the total.

Bias resistor of the PMOS gate against start-up
   The noise current of the resistor that biases the PMOS gate enters the
   input through the coupling capacitor, and a larger capacitor does not
   remove it. The gate node settles with about twice R times C, because the
   input moves against it. 300 kOhm settles to 10 mV in 38 us at ss_hot
   from the start of a 10 us supply ramp (scratch run); 400 kOhm would give
   1.14 nV/rtHz but 47 us, too close to the 50 us start-up limit.

VGA
---

Common-mode share of the single-ended drive
   Only one gate of each input pair is driven, so every tail node moves with
   about half the input. With plain tails the common-mode share at the
   outputs reached 10 to 40 %. Cascoded tails, 10 pF on the mirror gate
   lines and small neutralising capacitors from the driven gate to each tail
   brought it to 1 to 3 % in the band and 5 to 7 % at 200 MHz (scratch AC
   runs at tt).

Headroom of the steering quad
   A quad stacked on the input pair left the NMOS stack about 0.1 V short at
   3.0 V, and a version with PMOS followers shifting the control clipped vc
   near vmid + 0.26 V. The steered pair now feeds x2 PMOS mirrors and a PMOS
   quad, and the controls reach it through NMOS followers. The unsteered
   share (a complementary pair wired straight to the outputs) keeps the
   gain between 0.58 and 1.57 from vc = vss to vc = vdd, so it never
   reverses (vga_bw bench, all four corners).

DC through the sense resistors
   The PMOS and NMOS tails come from separate mirrors and cannot match to
   1 %, which sent tens of microamperes through Rs. A slow servo now trims
   the straight NMOS tail. Its first version moved the gain at 1 MHz by 1 to
   1.7 %, depending on gain; with a 5 uA tail and 5 pF it is 0.1 to 0.5 %.

Noise and compression, first cut
   The VGA reads 3.9 nV/rtHz at tt and 4.4 at ss_hot against its 3.4 target
   (scratch .noise at mid gain), and compresses the pulse top by 2.7 % at
   0.54 V pp (tt) and up to 6.4 % at 0.62 V pp and G = 1.43 (ff_cold),
   against 0.5 %. About 1.3 % of that is intrinsic, the rest is headroom at
   the pulse top. No sizing within the spare current and 3.0 V met both. The
   channel noise row still passes (noise bench, all corners), and the
   compression is a suspect in the imbalance miss below.

Subtractor
----------

Latched operating point
   The first subtractor found a DC state with the outputs at 0.1 V and the
   summing nodes at 0.4 V with the input pair off (ss corners). All the
   first-stage load current is now under the CMFB, with a 5 uA bleed.

CMFB offset
   A mirror ratio error into a short diode and a weak CMFB pair left 70 to
   100 mV of output common-mode offset. It is 35 to 40 mV now.

Phase margin at a crossing
   The differential loop had 45.07 deg at ff, 70 C and 3.0 V, a crossing of
   the corner ranges. A 700 Ohm nulling resistor in series with the Miller
   capacitor gives 57 deg there (60 deg for the CMFB).

AGC blocks and trim logic
-------------------------

Integrator resistor loading the detector
   The detector's output resistance (14 to 17 kOhm) is in series with the
   integrator resistor, so the static DAC read 14 % low through it. It is
   now folded into tau_int, and the reset opens the input resistor so that
   the reset does not load det_r.

Reset to vmid
   Shorting the second capacitor to vmid at reset pulled up to 1 uA through
   vmid and stepped it at release, about 0.3 mV of trim error. The reset
   shorts the feedback capacitor only, so vint settles near the Signal
   detector's level, and the comparator compares the ramp with its own
   sample.

Two bridge thresholds clocked the logic twice
   With separate low and high thresholds a clock edge passed through x,
   which the RTL counted as two rising edges, and the search finished at
   41.5 us instead of 47.2 us. The input bridges now use one threshold.

Floating comparator sample
   The sample node floats until the first reset, and the operating point
   fails without help. Every transient testbench starts it at vmid with
   ``.ic``.

Follower gain
   The detectors' source followers have their bulk at vss (no isolated
   well among the allowed devices), which alone limits the gain to about
   0.84, and the charging of the peak against amplitude takes it to 0.62 to
   0.66 (scratch runs at each corner), against 0.85. The loop is therefore
   about 1.3 times slower than planned. tau_int was kept at 85 ns.

Unknown logic outputs at the operating point
   The output bridges of the co-simulated logic drove an unknown output at
   half the logic supply, which biased every level shifter halfway, and the
   channel's operating point failed. An unknown now reads low.

Channel
-------

Imbalance at the low level, r = 0.7 (function_tt and imbalance rows)
   Attempt 1, the first cut of every block: the balance bench at tt read
   3.19 % at the low level after the step to r = 0.7 and 1.41 % at the high
   level at r = 1.3, and the Reference gain did not settle within 2 %. Its
   pulse-to-pulse ratio wobbled by about 3 % at 2 MHz, the Signal-only tone.
   The subtractor's loop crosses near 90 MHz, so its summing nodes are no
   virtual ground at the pulse harmonics, and the Signal path's pulse
   current moved the Reference detector's tap.

   Attempt 2: 3 pF from each summing node to ground, inside the
   subtractor's feedback network. At tt the imbalance at the low level fell
   to 2.99 %, the high level read 1.20 %, settling came to 4.86 us, and the
   subtractor's phase margin fell from 66 to 48.5 deg (sub_loop bench, 47
   deg at ff_cold). A third attempt is not made yet. The suspects that
   remain are the VGA's gain-dependent response (it peaks by up to 20 %
   near vmid - 0.5 V, where the Reference sits at r = 0.7, so its pulse top
   and its band gain move apart), the compression of the pulse top (2.7 %
   and more at the VGA), and the half-step residual of the trim (0.64 mV at
   tt, about 0.8 % of the smallest detector amplitude with a follower gain
   of 0.64).

Operating point of the whole channel (noise, power, startup, hd3 and the balance rows)
   In the last sign-off run (schematic, 2026-12-20) the channel's DC
   operating point failed at ss_cold in the noise bench, at tt in the power
   bench, at ff_cold in the start-up bench, at two hd3 corners, and in the
   loop runs of the balance bench at ff_cold and 6 of 12 mismatch samples.
   gmin stepping, source stepping and the transient fallback all gave up.
   What was tried and what it did, each on a single failing deck:

   - The comparator's sample node floated at the operating point. The
     logic now holds int_rst high outside trim, so the sample switch is
     closed; the integrator obeys int_rst only while trim is high. This made
     the hold-mode operating point converge by gmin stepping at tt.
   - Unknown logic outputs drove the level shifters at half supply; an
     unknown now reads low (int_rst high).
   - gmin of 1e-11 instead of 1e-12 converged one hd3 setting that failed.
   - A forward junction in the photodiode model made it worse, and was
     taken out again.
   - ``.nodeset`` on the comparator's latch nodes and larger iteration
     limits (itl1, gminsteps, srcsteps) did not help.

   The cause is not found yet. Each failing run is listed in
   ``signoff/pending`` under its row.

Gain range of the VGA at ss_hot (hd3 row)
   The hd3 row asks for a Reference gain of 1.5. At ss_hot the VGA reaches
   1.48 at vc = vdd and 1.41 at vmid + 0.5 V (vga_bw bench and the hd3
   bench's gain table, schematic), so the hd3 bench stops there with a
   failing run. Its bandwidth at G = 1.39 is 553 MHz there against 600. No
   attempt has been made yet; more unsteered current or a steeper quad are
   the candidates.
