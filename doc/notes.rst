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

CI over its 30 minutes
   The first CI run with the model, the trim logic's flow and their faults
   took 2144 s (commit 09538a8, 2026-12-21). The balance runs took 8.5 to
   9 min each where the architecture allows 8, hd3 took 236 s and power
   195 s against 1 min each, the model's four runs started only after every
   other bench, and the configurations ran one after another with the
   model's fault at the end. hd3 now reads six cycles of its tone at a 1 ns
   step from a gain table of nine settings (-53.38 and -51.08 dBc at tt and
   ss_cold, as before), power runs at a 0.5 ns step (37.452 mW, as
   before), the model's step starts at 1.5 us and its detector run holds
   shorter dark windows, the model and the flow come first in the channel's
   configuration, and the model's own row and fault have a configuration
   of their own. The next CI run (commit fe16396) showed that signoff
   starts the balance runs first whatever the order, and that the small
   configurations at low priority waited for the channel's to end, so it
   was stopped at 19 minutes. A balance loop run took 4 to 4.3 minutes
   with eight runs side by side, and 2.4 to 3.2 minutes with four. KLU ran the
   model's transistor step 12 % faster than the default sparse solver
   (84 against 96 s at tt, the same settling time), so the channel's
   transient decks now ask for it (noise keeps the default). Every
   configuration now runs side by side at normal priority. CI then took
   1494 s (commit 3ff5890). With KLU the balance figures moved a little:
   function_tt 0.41 to 0.44 %, function_corners 1.13 to 0.94 % at ss_hot,
   imbalance 1.44 to 1.48 % at ss_hot sample 1, overshoot 0.96 to 0.50 %;
   offsets, noise, hd3, power and the margins did not move.

CI from a machine with two cores
   A review of the signed-off channel timed CI at about 190 CPU minutes,
   against the 240 that two cores give in CI's 120 minutes, before any
   block of the signal path is drawn. The extracted detpair and agcint
   were the largest lever. Magic extracts every finger and every DAC unit
   as a device of its own (124 MOS in detpair, 79 in agcint), where the
   schematics give most of them one line with ``m``. ``make extracted`` now
   takes signoff's extraction of each drawn block and merges the parallel
   fingers of each device into one (``layout/merge_parallel.py``: same
   terminals, model, length and finger width; widths, finger counts and
   junction areas summed; shorted dummy resistors dropped; every capacitor
   kept), which leaves 30 and 52 devices. signoff matches that netlist
   against the schematic and checks its capacitance before any bench
   simulates it. Short runs of one loop deck at tt (2 us, one core each,
   2026-12-21) took 20.0 s with Magic's netlists, 13.5 s merged and 12.7 s
   with the schematics. A whole balance run at tt and ss_hot (``signoff
   sim``, two runs side by side) took 3.8 minutes a run against 4.5 with
   Magic's netlists, and read the same figures to within 0.05 % points
   (0.424 against 0.437 % at the low level at tt, 0.980 against 0.936 % at
   the high level at ss_hot, settling unchanged). An offset sample now
   takes 31 to 36 s and a DAC run of the drawn pair alone 2 s, against 54 s
   and 10 s. A larger maximum time step did not help: the low-level loop
   run at tt took 87, 82 and 83 s at 2, 3 and 4 ns, because the pulses'
   truncation error, not the step limit, sets most of the points. Every
   bench now prints its own CPU time (``cpu_s``), and CI prints a table of
   them with its own CPU time (``benches/cpu_table.py``).

   CI then took 1032 s and 126 CPU minutes (commit f6f501f) and 1393 s and
   174 CPU minutes (commit 7468958, which changed only the model bench), in
   fresh clones with nothing else running. The balance runs alone took 65
   and 104 CPU minutes, with the same decks. The machine had slowed down in
   between: the same 2 us loop deck that took 13.5 s of CPU at 15:00 took
   30.6 s at 17:55. The model bench, which now runs both levels' steps on
   the transistors and characterises the VGA and the detectors at each
   level, took 20.3 and 18.6 CPU minutes, over the 15 of its line, although
   its steps now start at 1 us instead of 1.5 us and the model steps at
   0.5 ns instead of 0.25 ns (the same low-level figures within 0.08 us at
   tt and ss_cold, ``signoff sim``, 2026-12-21). It stays in
   ``signoff/pending``.

Signal-only tones against the running loop (review finding W7)
   The signal_band bench modulates the Signal input alone by 1 % at each of
   0.5, 1, 2, 5 and 10 MHz (low level, r = 1, trim logic in reset at code
   16) and reads every tone at the output with the loop running and again
   held at the control it settled to. In the first runs the held tones moved
   by 0.3 to 2.5 % between maximum steps of 2 and 1.5 ns, more than the 1 %
   aim. The solver's error on each 6 ns pulse changed with the phase of a
   free-running time grid and fell into the band as noise (0.1 to 0.3 mV rms
   in the period means, against tones of 6 to 9.5 mV). A bench source with
   corners at 0 and 12.5 ns of every period now restarts the step at the
   same place in each period. The two steps then differ by a factor common
   to every tone (0.4 % in hold at tt), and the residual falls to 10 to 20
   uV. The held channel still drifts after the pulses start (at ff_cold its
   0.5 MHz tone reads 1.4 % higher from 0.5 us than from 3 us), so both runs
   read the same window, 3 to 5 us.

   At tt, ss_hot, ss_cold and ff_cold (nominal devices, detpair and agcint
   extracted, 2026-12-21) the loss at 5 MHz reads -0.16, 0.22, -0.09 and
   -0.17 %, and no tone loses more than 0.41 % (0.5 MHz at ff_cold). The
   same bench at tt with 0.5 % depth reads the same curve within 0.01
   points, and ss_hot at a 1.5 ns step moves every tone by 0.3 to 0.4 points
   (0.22 to -0.14 % at 5 MHz), which is the floor of the figure. The curve
   is not the magnitude of s tau / (1 + s tau). The control does follow the Signal tone as a
   first-order low pass (tau about 0.31 us at ff_cold and 0.36 us at the
   other corners), which would take 25 to 30 % at 0.5 MHz and 0.38 to 0.52 %
   at 5 MHz. The control steers only the Reference gain, and the Reference
   path carries nothing at the tone's frequency behind its coupling
   capacitor, so the gain ripple puts sidebands on the 40 MHz carrier and
   takes almost nothing from the lock-in band. Each run costs 40 to 58 s of
   CPU, 90 to 105 s a corner.

   In the CI run of commit 7468958, with the VGA after its noise repair, the
   same bench read -0.16, 0.97, -0.39 and -0.18 % at 5 MHz at tt, ss_hot,
   ss_cold and ff_cold, and -1.71 % at 1 MHz at ss_hot, where the control
   drifted by 6.6 mV over the window. The ss_hot figures therefore scatter
   beyond the 0.4 % found at the other corners.

Settling read against a moving final value
   The balance bench read the settling time against the mean gain of the
   last microsecond of each step, and the imbalance from the last 4 us,
   whatever the loop did before. At ss_hot the high level's gain still rose
   about 0.4 % over that last microsecond of its 6.5 us step, so the
   settling time came out short, and the tone window opened 1 us before the
   loop had settled (3.5 us against 2.5 us, balance run at ss_hot on the
   merged extraction, 2026-12-21). The bench now prints for every step how
   far the gain moves over the final microsecond (a straight line fitted
   over it, ``drift_*_pct``) and how long after the settling time the tone
   window opens (``window_lead_*_us``), and it fails when the drift exceeds
   0.5 % (a quarter of the 2 % band) or the window opens before the loop
   has settled.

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

Trim and loop on different mismatch draws
   The kit draws every device's mismatch when the netlist is expanded, in
   expansion order, under the run's seed. The balance bench trims on the
   bias and AGC blocks alone and runs the loop on the whole channel, and in
   the channel the TIAs, VGAs and subtractor were expanded first, so the
   trimmed code belonged to another detector pair than the loop's. The
   bias block and the AGC loop now come first in the channel, ahead of
   every other kit device, and the trim deck holds nothing before them.
   The bench prints the dark detector offset at the operating point (hold,
   logic in reset) of a deck with the trim deck's netlist at the corner
   temperature and of each loop run, and fails when the two differ by more
   than 0.05 mV. At tt (balance bench, ``signoff sim``, 2026-12-21) they
   agree to 0.1 uV in the nominal run and in the three samples (-26.15 to
   -20.62 mV). With the old order the same samples read -25.44 against
   -25.20 mV, -20.62 against -23.50 mV and -26.15 against -16.68 mV, and
   the bench failed each run as it should. With the draws shared, rejection
   over the samples rose from 29.8 to 39.5 dB to 44.4 to 56.6 dB.

Reference gain rippled with the bench's own tones
   Once the loop was faster, the Reference gain read pulse by pulse from
   its pulse tops rippled by about 1 % at 1 and 2 MHz, and settling read
   6.5 us (never within 2 %) although the gain reached its new value within
   1.5 us. Two things added up. The pulse tops were read on the solver's
   time points, and the Reference tap holds the summing node's voltage,
   which is no virtual ground at 40 MHz and carries the Signal path's
   pulses during a step. The gain is now the ratio of the 40 MHz amplitudes
   across the Reference sense resistor and at the VGA input, period by
   period on the interpolated trace, and a centred average over one cycle
   of the common tone removes the bench's tones. For a first-order step
   that average delays the band crossing by tau*ln(sinh(x)/x) with
   x = 0.5 us/tau, 0.05 us for tau = 0.5 us. A ringing loop faster than
   1 MHz would be partly hidden by it, so the overshoot figure is read on
   the same trace and a loop this fast must also be checked on its raw
   trace.

Operating point needing the transient fallback
   ngspice takes the end of a short transient as the operating point when
   gmin and source stepping fail, without an error. Every channel deck
   (noise, power, startup) now runs ``benches/op_check.py`` after it, and
   the script benches check each of their ngspice runs, so a run whose
   operating point needed the fallback fails.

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

Response shape against gain (review finding V3)
   The steered share reached the outputs through a 2.5 pF degeneration
   bypass, a x2 PMOS mirror and the quad, the straight share went straight
   to the outputs. Relative to 1 MHz, the response at gain 0.75 fell 9.5 %
   below the one at 1.07 by 200 MHz, and the one at 1.39 rose 5.2 % above it
   (vga_bw, tt, first cut). The bypass peaked the steered pair by 29 % at
   200 MHz, while the mirror (its diode has only 0.9 mS) and the quad cost
   the steered share about 13 deg there. A lead network cannot cancel a
   delay-like lag in magnitude and phase at once, so we match the in-phase
   part, which sets the magnitude: the bypass is now 1.07 pF across
   2 x 150 ohm. The shape figure is 0.43 % at tt, 0.47 % at ss_hot, 0.52 % at
   ss_cold and 0.43 % at ff_cold against 0.5 % (vga_bw, schematic), so
   ss_cold still misses by 0.02 %. The phase difference stays at 0.8 to
   0.9 deg at 40 MHz and up to 5.6 deg at 200 MHz, nearly a pure delay. A
   smaller degeneration with a larger bypass spreads less over the corners
   but peaks near 120 MHz, and a larger one spreads more, because the cold
   corners boost most.

   Two more attempts at ss_cold (vga_bw at the four corners, scratch runs,
   schematic, 2026-12-21). The bypass at 1.0, 1.14 and 1.21 pF read worst
   figures of 0.93, 0.88 and 1.29 % against 0.52 % with 1.07 pF. The
   feed-forward capacitor at 0.7 pF read 0.42 % at ss_cold but 0.85 % at
   ss_hot, and at 0.9 pF 0.73 % at ss_cold. The present pair of values is
   the best of those tried over the four corners, and ss_cold stays 0.02 %
   over.

Gain range and bandwidth at ss_hot (review finding V6)
   The steered pair is now 50/0.45 with 150 ohm instead of 30/0.45 with
   200 ohm, which takes the top gain at ss_hot from 1.48 to 1.57. The
   mirror and quad poles of the steered share then held the bandwidth at
   1.39 near 550 MHz at ss_hot. 0.8 pF from in to the quad's source node
   carries the high frequencies past the mirror, and the bandwidth at 1.39
   is 823 to 992 MHz over the corners. Taken from gn1, the same capacitor
   formed a divider with the coupling capacitor and lowered the mid gain
   by 3.4 %. From in it adds 0.8 pF to the TIA load, and the TIA loop kept
   85 deg of phase margin with 1.8 pF (scratch tia_loop runs at tt and
   ss_hot).

Servo at 1 MHz
   The shape figures are relative to 1 MHz, where the DC servo still moved
   the gain by about 0.3 % differently at each gain. Its capacitor is now
   20 pF, which halves that.

Channel operating point with a narrower steered pair
   A steered pair of 40/0.45 with 125 ohm gave the same shape and range, but
   the whole channel's operating point then failed in the noise deck at
   ff_cold (gmin stepping, source stepping and the transient fallback, a
   singular matrix at the servo pair). The 50/0.45 pair converged in every
   channel run made. This is the fragile operating point listed under
   Channel.

Noise after the shape repair
   The wider steered pair loads gn1 with about 40 fF more, which costs
   0.36 % of mid gain through the coupling capacitor. The noise row reads
   4.977 pA/rtHz at ff_cold (4.949 before) and 4.561 at tt (4.558), against
   5.0.

Pulse top against the envelope (vga_pulse)
   The vga_pulse bench drives five TIA and VGA pairs at gains 0.7, 0.75,
   1.07, 1.39 and 1.5 from one modulated pulse train. At the project's
   reltol of 1e-3 the 1 MHz envelope read 2.4 % low and the gain-to-gain
   figures moved by 0.3 % with the time step, so the bench runs at
   reltol 1e-4 with 0.5 ns steps. That costs about 14 minutes of CPU at tt
   against the 2 minutes aimed for. At 50 uA in the low range every gain
   stays within 0.18 % of 1.07 at tt, but the figure grows with the swing,
   and the worst case is 100 uA in the low range at gain 0.7 at every
   corner (make vga-pulse, schematic):

   ======== ================= ============= =============
   corner   top_ratio_dev_pct gain 0.7      gain 1.5
   ======== ================= ============= =============
   tt       1.16 %            +1.16 %       -0.54 %
   ss_hot   1.27 %            +1.27 %       -0.45 %
   ss_cold  1.10 %            +1.10 %       -0.51 %
   ff_cold  1.15 %            +1.15 %       -0.37 %
   ======== ================= ============= =============

   The AC shape cannot explain this, so it is the steered pair's own
   compression: at low gain its share is subtracted, so the top expands,
   and at high gain it is added and compresses. The wider steered pair has
   less overdrive than the first cut's, which made this worse, and HD3 at
   tt went from -65 to -53 dBc with it (hd3 bench). More steered current or
   more degeneration at the same range are the candidates; the power budget
   leaves about 0.3 mA.

   The attempts below were judged on a shortened copy of the bench (gains
   0.7 and 1.07 only, 100 uA in the low range, tt), which reads 1.11 % on
   the present VGA, and on vga_bw for the top gain at ss_hot (at least 1.55)
   and the shape (all scratch runs, schematic, 2026-12-21).

   Attempt 1, more degeneration: 250 instead of 150 ohm in the steered pair
   turned the figure over to -2.28 %, so the sign follows which share is
   the more linear. The top gain at ss_hot fell to 1.50 and the shape
   figure rose to 6 to 7.5 %, because the bypass is matched to 150 ohm.

   Attempt 2, more overdrive at the same current: 25/0.45 read 0.03 %,
   35/0.45 read 0.59 %, 30/0.45 with 120 and 100 ohm read 1.18 and 1.77 %.
   The top gain at ss_hot was 1.49, 1.53, 1.54 and 1.55. No size meets
   0.5 % and 1.55 together.

   Attempt 3, current moved into the steered share at constant supply
   current: steered tail 0.69 instead of 0.6 mA with a 40/0.45 pair, PMOS
   pair tail 1.05 instead of 1.3 mA with 232 instead of 250 ohm, and the
   fixed NMOS tail 2.02 instead of 2.1 mA, so the servo stays centred.
   Power at tt stayed 37.4 mW. The figure fell to 0.67 %, but the top gain
   at ss_hot was 1.53 and the noise row read 5.0001 pA/rtHz at ff_cold
   (4.98 before), over its limit.

   The figure is a difference of linearity between the shares: it goes to
   zero when the steered pair's current times its degeneration matches the
   straight pairs' (about 0.3 V against 0.09 V now) at the same steered Gm,
   which needs about 1.2 mA of steered tail and 1.8 mA more supply current
   in each VGA, about 12 mW over the 40 mW row. The VGA stays as it is, and
   the figure stays pending. The lock's imbalance rows, which this figure
   serves, are met at every corner and sample.

Noise margin at ff_cold (review finding W5)
   The noise row read 4.977 pA/rtHz at ff_cold against 5.0 and the aim of
   4.8. A copy of the noise bench with a points-per-summary argument names
   every device at 5 MHz (ff_cold, 2026-12-21, detpair and agcint from the
   merged extraction, the rest schematic). It put 64.5 % of the noise power
   in the two Rf and 30.2 % in the two VGAs: the NMOS degeneration 7.5 %,
   the quad 10.3 %, the NMOS pair 5.0 %, the PMOS degeneration 3.9 %, the
   PMOS pair 1.9 % and the gate bias resistors 1.4 %. The steered pair, its
   mirrors and the control shifters add nothing at mid gain, because the
   quad splits their noise equally between the outputs. About a quarter of
   the NMOS pair's noise power was the gate resistance of the kit's model
   (35 Ohm an instance, whatever ng), and more came from its bulk and well
   resistances. The 10 pF coupling capacitors also lost 6 % of the input at
   gn1 and 5 % at gp1 to the gate capacitance, and every source was referred
   to the input through that divider.

   Attempt 1, no extra current (kept): the pairs and the quad are now
   parallel instances (m), the coupling capacitors 20 pF with the bias
   resistors at 200 kOhm (4 us as before), Rs 422 instead of 440 Ohm for
   the same mid gain, and the steered bypass 1.06 pF to re-centre the
   shape. ``signoff sim`` on the channel's configuration (2026-12-21,
   detpair and agcint merged extraction, the rest schematic) reads, at tt,
   ss_hot, ss_cold and ff_cold where four figures are given:

   ============================ ============================ ============================
   figure                       before                       after
   ============================ ============================ ============================
   noise, pA/rtHz               4.562, 4.271, 4.292, 4.977   4.460, 4.186, 4.198, 4.847
   vga_bw shape, %              0.425, 0.471, 0.519, 0.432   0.443, 0.483, 0.497, 0.455
   top gain at ss_hot           1.572                        1.573
   bandwidth at 1.39, MHz       823 (ff_cold)                824 (ff_cold)
   hd3 at tt and ss_cold, dBc   -53.4, -51.1                 -53.9, -51.5
   power at tt, mW              37.45                        37.47
   start-up at tt, ss_hot, us   30.8, 36.0                   31.5, 37.2
   ============================ ============================ ============================

   The balance bench read 0.33 % and 1.33 us at tt (0.42 % and 1.40 us
   before) and 0.99 % and 3.60 us at ss_hot (0.98 % and 3.50 us before),
   and at ss_hot both versions fail the bench's early-window check in the
   same way. Where the corner ranges cross, the shape moved from 0.81 to
   0.86 % at ff_hot and from 1.01 to 1.07 % at ss_bcs, and the top gain
   from 1.51 to 1.52 and from 1.45 to 1.46.

   Attempt 2, current shared between complementary devices: the PMOS and
   NMOS pairs and tails, the mirror outputs and the quad at 1.09 times
   their width, their resistors and Rs at 1/1.09. The PMOS current returns
   through the NMOS pair, so 1.40 mW (38.85 mW at tt) raises the Gm of
   both. Noise 4.801 at ff_cold. The wider mirror outputs load the diode
   node, the steered share lags, and the best of six bypass and
   feed-forward settings read 0.50 to 0.54 % of shape.

   Attempt 3, lower overdrive: attempt 2 with the NMOS pair 1.5 times and
   the PMOS pair 1.3 times as wide. Noise 4.769 at ff_cold, which meets the
   aim. Only the straight share gains Gm, so with Rs trimmed for the mid
   gain the top gain at ss_hot fell to 1.551, and the shape read 0.49 to
   0.65 %. Raising the PMOS current by 13 % and widening the steered pair
   by 1.28 instead (1.11 mW) read 4.784, a top gain of 1.553 and 0.68 % at
   ss_cold.

   At a fixed Gm, which the gain and Rs set, a degenerated pair's noise
   lies between gamma and one times 4kT/Gm, and the quad's noise at balance
   follows its gm, which the steered current and the loop's slope set. So
   only more Gm in every share lowers it, at about 1.4 mW for 9 %, and
   every change that treats the straight and steered shares differently
   moves the ss_cold shape against the other corners. The aim of
   4.8 pA/rtHz stays missed at 4.847 with the power and shape kept.

   Contribution at 5 MHz, ff_cold, both paths, after attempt 1:

   ============================== ======= =======
   source                         pA/rtHz share
   ============================== ======= =======
   two Rf                         4.00    68.0 %
   TIA amplifiers and bias        0.97    4.0 %
   VGA NMOS degeneration          1.33    7.5 %
   VGA steering quad              1.49    9.4 %
   VGA PMOS degeneration          0.96    3.9 %
   VGA NMOS pair                  0.91    3.5 %
   VGA PMOS pair                  0.57    1.4 %
   VGA gate bias resistors        0.42    0.7 %
   VGA servo and the rest         0.20    0.2 %
   subtractor                     0.55    1.3 %
   bias and the rest              0.17    0.1 %
   total                          4.85
   ============================== ======= =======

Pulse-top headroom of the VGA at 3.0 V (review findings W3 and W4)
   One TIA and VGA were driven at each of the gains 0.75, 1.07 and 1.39 with
   the balance bench's high level (high range, the mean stepping from 153.8
   to 200 uA, or 118.3 to 153.8 uA at 1.39, with the 10 % common tone) and
   the summing nodes held at 0.53 vdd. The top gain is the output's peak to
   peak across Rs over the TIA's, period by period, against the same run at
   a tenth of the light (scratch runs, ss_hot, schematic, 2026-12-21). After
   the step the TIA swings 343 mV and its mean rises 0.15 V, so the driven
   gates rise up to 0.39 V above their rest. At gain 1.07 the top gain at op
   and the differential one (op against on) both fall to 0.86 at the tone's
   peaks. The driven NMOS device xn1 leaves saturation first. Its gate rises
   from 1.88 to 2.27 V while on falls from 1.58 to 1.18 V, so its Vds - Vdsat
   goes from +0.51 to -0.17 V and its share of the gain drops by 23 %. The x2
   mirror outputs run at 0.64 V of overdrive and leave saturation as q1
   rises (-0.08 V at 1.07, -0.15 V at 1.39), and the steered pair's driven
   half takes 0.57 of its 0.63 mA tail. xqd and xp2 on op are next (+0.02
   and +0.10 V), and the straight tail's cascode sits in triode at rest. The
   VGA runs out of room on both outputs at once, so moving the summing nodes
   only trades one side for the other (at 0.57 vdd on reads 0.96 and op
   0.88, at 0.49 vdd op reads 0.79).

   Attempt 1, no NMOS tail cascodes and the NMOS gate bias 0.15 to 0.2 V
   lower, with the quad gates 0.1 V lower or the mirrors twice as wide: the
   differential top gain read 0.945 at 1.07. Without the cascodes the small
   signal gain at on came out 5 to 12 % above the one at op, against 1.6 to
   2 % now, and the gap moved with gain.

   Attempt 2, the quiet gate of every pair biased 0.15 V above the driven
   one, which centres the pairs on the pulse and moves op down and on up by
   0.2 V: the differential top gain read 0.99 or better at every gain. The
   outputs' differential DC current became 0.63, 0.92 and 1.19 mA at gains
   0.75, 1.07 and 1.39, which would leave about 0.45 V of differential
   offset on the subtractor output at r = 0.7 and 1.3.

   Attempt 3, the same offset on the straight pairs only, the steered pair's
   quiet gate on its own RC, the NMOS bypass at 0.5 pF and Rs at 431 Ohm: the
   differential DC current read 0.94 to 0.96 mA at every gain and the
   differential top gain 0.987 at worst (with Rs still at 422 Ohm). The
   balance bench at ss_hot (``signoff sim``, detpair and agcint merged
   extraction, the rest schematic, 2026-12-21) read 2.80 us
   and 0.86 % at the high level against 3.58 us and 0.86 % with the present
   VGA, and its tone window still opened 0.30 us early (1.08 us with the
   present VGA). The Signal VGA's 40 MHz gain still dipped by 4.5 % for about
   3 us, which is the steered share's compression, common mode at mid gain.
   vga_bw's shape read 0.69, 0.65, 0.58 and 0.73 % at tt, ss_hot, ss_cold
   and ff_cold, and none of ten settings of the four bypass and feed-forward
   capacitors brought every corner under 0.68 %, because the offset pulls
   ss_cold away from the other corners. The noise row read 4.873 pA/rtHz at
   ff_cold (4.847). The present VGA is kept, and the settling aim stays
   missed at ss_hot.

Settling at ss_hot with longer steps (settling aim)
   With the balance bench's steps at 7.5 us (low level) and 10 us (high
   level), so that the final value has stopped moving, the high level at
   ss_hot settles in 4.03 us and reads 0.51 % of imbalance (``signoff sim``,
   nominal devices, detpair and agcint merged extraction, 2026-12-21), where
   the 6.5 us step read 3.58 us against a final value still rising. A
   fourth attempt at the settling aim raised the subtractor's output sinks
   from 0.3 to 0.45 mA each, so that the DC which the coupled offset drives
   through Rs after the step leaves the output stage room for the pulses
   (design notes, "Model too fast after the high-level step"). It cost
   0.99 mW (38.46 mW at tt), kept the phase margins (60.4 and 75.5 deg at
   ff_cold) and the noise, and settled the same step in 4.03 us with 0.65 %
   of imbalance, so it was not kept. The settling aim of 2.5 us stays
   missed at ss_hot. The VGA runs out of room on both outputs at 3.0 V
   (see "Pulse-top headroom of the VGA at 3.0 V"), and a VGA that keeps its
   top there needs its offsets centred without moving the shape at
   ss_cold, which none of three attempts managed.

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

Phase margin at the crossings, after the summing-node shunts
   The 3 pF shunts on the summing nodes (see Channel, "Imbalance at the low
   level") lowered the feedback factor at the crossover, and the crossings
   run (make crossings, schematic, 2026-12-21) read 42.2 deg at ff_hot (ff,
   70 C, 3.0 V, best-case passives) and 38.6 deg at ss_bcs (ss, 70 C, 3.0
   V, best-case passives), while the four corners of the specification
   read 47.0 to 52.4 deg. Best-case passives make the Miller capacitor
   smallest, and 70 C makes the output stage slowest. A sweep of the
   nulling resistor (sub_loop bench at the four corners and both
   crossings, schematic, 2026-12-21) read a worst margin of 38.6, 51.6, 62.8 and 71.7 deg with
   700 Ohm, 1 k, 1.3 k and 1.6 k. Both crossings are kept as rows of the
   configuration kernbalance-crossings.

   1.3 k came first, with 62.8 deg at ss_bcs, but the CI run of commit
   033fabd read 1.19 % of imbalance at ss_hot at the high level and 1.70 %
   at its first mismatch sample, against 0.70 and 1.41 % before. The loop
   at ss_hot settles in about 3.5 us while the bench reads the tones from
   2.5 us after the step, so that reading holds the end of the settling
   and follows every change in the loop's dynamics. Balance runs at
   ss_hot (schematic, nominal devices, 2026-12-21) for each compensation:

   ================== ========= ========== ===========
   Rz, Cc             low level high level worst PM
   ================== ========= ========== ===========
   700 Ohm, 3.0 pF    0.51 %    0.54 %     38.6 deg
   1.3 k, 3.0 pF      0.76 %    1.04 %     62.8 deg
   1 k, 3.0 pF        0.65 %    0.91 %     51.6 deg
   850 Ohm, 3.75 pF   0.53 %    1.04 %     49.1 deg
   850 Ohm, 3.37 pF   0.56 %    0.82 %     47.2 deg
   ================== ========= ========== ===========

   The nulling resistor is now 1 k, which keeps 6.6 deg over the row at
   ss_bcs and gives back part of the imbalance.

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

Detector swing at the low level
   The det_swing bench holds both VGAs at gain 1.07 in the low range and
   lights both inputs with 45 and then 50 uA. At tt (schematic, 2026-12-21)
   the detectors moved by only 33.9 mV between dark and 50 uA, and by 64.5
   mV for a relative change of one in amplitude (gain_s_mv), against a tap
   top of 117 mV. ss_cold read 30.8 and 62.9 mV. ss_hot read 19.7 and
   18.1 mV, a gain below the swing that is not understood yet.
   The follower must return the bleed's charge in the few nanoseconds
   around each pulse top, so its source sits about n*kT/q*ln(T/t_on) below
   the top (70 to 80 mV here). That shift does not depend on the bleed
   current, and a 120 mV pulse is only three to four times n*kT/q.

   Scratch runs of the detector pair alone, driven by the channel's tap
   waveform at tt, showed what does not help. A PMOS follower in its own
   well on the valleys of the complementary output gave 34.7 and 69 mV,
   so the body effect was not the limit. Scaling the hold capacitor and
   the bleed together (0.3 to 5 V/us of decay) gave 19 to 38 and 43 to 72
   mV, and follower widths from 5 to 80 um gave no more. A tap top 1.5
   times larger gave 67 and 115 mV, twice as large 105 and 162 mV.

   Returning each hold capacitor to the complementary VGA output (on_s,
   on_r) instead of vss pulls the follower's source down by the pulse
   while its gate goes up, so the follower sees both outputs. In a scratch
   run of the whole channel (with ``rshunt=1e12``) this gave 121, 91, 110 and 142 mV of swing
   (tt, ss_hot, ss_cold, ff_cold) and 173, 144, 171 and 185 mV of gain,
   with the DAC, the dark offsets and the trim unchanged (offset bench,
   tt samples 9 and 15, the same figures to 0.01 mV). The hold capacitor
   and the bleed stay as they are, so the hold node still decays at about
   1 V/us, but the bench's droop figure then also reads the complementary
   output's tail (about 6 V/us). Each detector now has a second tap (tapn)
   on the complementary output, and the loop gain rose by about 2.7 times.
   With the repaired VGA as well, the det_swing bench (schematic,
   2026-12-21) reads 116.6, 88.4, 107.3 and 134.4 mV of swing on the Signal
   detector (tt, ss_hot, ss_cold, ff_cold) and 164, 130, 165 and 159 mV of
   gain, so ss_hot still misses 100 mV of swing. No second attempt at it
   has been made. With detpair and agcint extracted (det_swing bench on
   commit 033fabd, 2026-12-21) the swing reads 114.8, 87.1, 105.9 and 132.2
   mV and the gain 161, 135, 168 and 165 mV, so the half step of 0.75 mV is
   at most 0.56 % of imbalance.

   Without ``rshunt=1e12`` in the options, ff_cold stops at the channel's
   operating point in this bench, as in the other channel benches. With it
   ff_cold read 41.7 and 69.9 mV, and at tt the swing moved by 0.2 mV and
   the gain by 1.2 mV, which is the solver's noise on a 7 mV step.

Unknown logic outputs at the operating point
   The output bridges of the co-simulated logic drove an unknown output at
   half the logic supply, which biased every level shifter halfway, and the
   channel's operating point failed. An unknown now reads low.

Real-number model and trim logic
--------------------------------

The model (``model/kernbalance.sv``) takes its block figures from runs at the
corner (``benches/model.py``), so each failure below was found by comparing a
block run or the model with the transistors.

Model loop twice as slow as the transistors
   The first model read the detectors' swing from taps driven through Rs by
   ideal sources, with the summing nodes held. After the low-level step it
   settled in 2.90 us at tt against 1.325 us for the transistors (dev runs
   in ``signoff sim``, detpair and agcint extracted, 2026-12-21), with a
   loop time constant of 0.89 against 0.36 us. The summing nodes are no
   virtual ground at the pulse harmonics. A subtractor run with the Signal
   VGA's current alone moved the Reference tap by about as much as the
   Signal tap's own drop across Rs, so the detectors see a difference of the
   two VGA currents grown by 1 + 2 times a share of it, where a common change
   is not grown at all. The detector run now drives the taps as current
   sources into Rs and the real subtractor, and its skew windows give the
   share (0.51 at ff_cold to 0.69 at ss_hot). With the share in the model the
   settling times agree within 4.7 to 10.7 % at the four corners (CI run
   of commit 3ff5890). The model settles a little
   faster than the transistors at every corner but ff_cold.

Model too fast after the high-level step
   With each level's own detector figures the model settled the high-level
   step in 0.925 us at tt against 1.150 us on the transistors (19.6 %), and
   the low level agreed within 5.4 % (model bench, ``signoff sim``, tt,
   detpair and agcint extracted, 2026-12-21). The detectors and the
   integrator were not the cause. With the channel held at two fixed gains,
   the detector difference per unit gain error read 0.84 V at the high level
   against 0.76 V in the model, and the detectors followed a Signal step
   alone as fast as the model's did, and further. The cause is the step's own
   mean. The Signal TIA's mean rises by 0.115 V at tt, and the VGA's input
   coupling holds that offset for about 5 us. The Signal VGA passes its pulse
   top with less gain while the offset lasts, and the offset's DC current
   through Rs (about 0.2 mA) leaves the subtractor too little sink current
   for the imbalance pulses. The summing nodes then rise by up to 77 mV, and
   the detector difference falls by about a third until the loop has
   balanced. With the step's mean cancelled by a DC source at the Signal
   input, the transistors settled the high-level step without tones in 0.975
   us at tt against 1.125 us with the mean (VGA before the noise repair), and
   in 1.525 and 1.300 us at ss_hot and ss_cold, where the bench with its mean
   and tones reads 2.650 and 2.250 us. The model without tones or offset term
   reads 0.900, 1.400 and 1.200 us there (runs of the model bench's decks
   outside the bench, 2026-12-21, detpair and agcint extracted).

   The model's VGA now scales its gain by a quadratic in the coupled offset
   at its input (the mean of the last laser period). A block run takes it
   from the VGA alone with its summing nodes held, driven with the level's
   Signal pulses after the step, their mean stepped by 1.5 times the level's
   own step up and then down, and the same run gives the coupling's time
   constant (4.0 to 6.0 us from ff_cold to ss_hot, in place of a fixed 4 us).
   At the high level's step the top falls by 2.2 % at tt, 11.2 % at ss_hot,
   6.5 % at ss_cold and 1.4 % at ff_cold. The model's test bench starts both
   couplings charged to the lit mean, as the transistor run does, because a
   coupling charged from dark compressed both paths for microseconds. The
   integrator's ramp is now read over the last 0.3 us of each skew window,
   after the detectors have settled, which moves tau_int from 196 to 203 ns
   at tt and from 231 to 242 ns at ss_hot, in line with the int_ramp bench.
   The detector run copies the VGA's 422 Ohm sense resistors and uses the
   default solver, because with KLU its operating point fell back on a
   transient one at ss_cold. The model bench (``signoff sim``, detpair and
   agcint extracted, 2026-12-21, 3.6 to 3.9 CPU minutes a corner) reads:

   ======== ================== ================== ====== ====== ======
   corner   low, model / tr.   high, model / tr.  low    high   worst
   ======== ================== ================== ====== ====== ======
   tt       1.325 / 1.350 us   1.050 / 1.175 us   1.9 %  10.6 % 10.6 %
   ss_hot   1.950 / 2.025 us   2.200 / 2.650 us   3.7 %  17.0 % 17.0 %
   ss_cold  1.725 / 1.725 us   1.700 / 2.250 us   0.0 %  24.4 % 24.4 %
   ff_cold  1.025 / 1.050 us   0.800 / 0.750 us   2.4 %  6.7 %  6.7 %
   ======== ================== ================== ====== ====== ======

   The subtractor's part is not in the model, so the high level's step
   misses 15 % at ss_hot and ss_cold. A run of the VGA into the real
   subtractor, with an ideal Reference held at the balance of zero offset,
   lost 9.0 % of the top at tt (2.2 % on the VGA alone), and the model with
   that figure settled in 1.90 us against 1.175 us, because in the loop this
   loss fades as the imbalance does, so it was not kept. The model needs the
   subtractor's sink limit against both the DC through Rs and the imbalance.
   Keeping the step's mean out of Rs in the circuit (a faster servo in the
   VGA, or more sink current in the subtractor) would also speed the
   high-level step itself.

   The three attempts at the high level's step are the level's own detector
   figures (19.6 % at tt), the VGA's top against its coupled offset (17.0 %
   at ss_hot, 24.4 % at ss_cold) and the subtractor's loss of top as a fixed
   figure (1.90 against 1.175 us at tt, not kept). With the model bench's
   steps started at 1 us and the model stepped at 0.5 ns, the CI run of
   commit 7468958 (model against the channel with detpair and agcint
   extracted) reads 14.3, 17.0, 20.9 and 11.1 % on the high level at tt,
   ss_hot, ss_cold and ff_cold, which are the best figures so far. The
   locked row model_agreement reads the low level's step only (3.75 % at
   worst there), so signoff run does not judge the high level's miss, and it
   is listed in ``signoff/pending`` (model_high_level).

Detector levels read with the integrator held
   The first detector run read the lit levels in hold. det_s still crept by
   about 15 mV for a microsecond after the light came on, because in hold
   R1 is open while R2 keeps charging C2 from det_s, so each level was read
   while it still moved. The light part of the run now keeps the
   integrator released, as in the loop, and reads each level 0.3 to 0.6 us
   after its change. At tt the swing gain moved from 1.60 to 1.65 and the
   share from 0.63 to 0.59 (``signoff sim``, 2026-12-21).

Half step with the wrong sign in the model
   The model's DAC first added the half step to det_r - det_s. The logic
   testbench found every search one code low (59 failures), because the
   half unit sinks on the Reference side and lowers det_r. The block run
   reads it as -0.65 mV at tt (model bench, ``signoff sim``, 2026-12-21,
   detpair and agcint extracted), and the model takes it with its sign.

Comparator offset of the latch
   The first comparator run stepped its input from 5 mV below its sample to
   5 mV above, and the decision never turned. With nominal devices the
   latch turns at 7 to 9 mV above the sample (``make model``, 2026-12-21,
   schematic latchcomp) (charge injection of the
   sample switch and the latch's own asymmetry). An 8 us trim window ramps
   vint by about 30 mV for the half step, so this refers back to about
   0.2 mV at the detectors. The run now steps from -40 to +40 mV in 2 mV.

DAC step in the loop and in the trim
   The detector run reads 1.30 mV a code at tt (codes 8 to 24, the
   integrator released; model bench, ``signoff sim``, 2026-12-21,
   extracted), where the offset bench reads 1.54 mV with the integrator in
   reset (``make review-r4`` on commit 3d7c2bf, extracted). R1 loads det_r only while the integrator runs, and
   that is how the trim's integration windows see the DAC, so the model
   takes the released figure.

Time step of the detector run
   At a 1 ns time step the tops read on the solver's points came out low
   and the summing share moved by 6 % against a 0.5 ns step (0.668 against
   0.628 at tt). The run keeps 0.5 ns, which costs about 65 s of its
   4 minutes.

Stored code loaded after code_load falls
   The flow's timing checks found that ``load_q`` stays high for two clock
   cycles after ``code_load`` falls, so ``code_in`` is loaded again in those
   cycles. The datasheet asks for ``code_in`` to hold from the rise of
   ``code_load`` until three clock cycles after its fall.

Flow on the trim logic
   ``check_drc`` is ``drt::check_drc`` in this OpenROAD. A core edge at
   20.16 um was snapped to the next 3.78 um row (IFP-0028), so every edge of
   the core now sits on whole sites and rows.

Layout
------

The detector pair and the integrator are drawn by ``layout/detpair.py`` and
``layout/agcint.py`` from the kit's PCells. What went wrong on the way:

Shorts and opens in the first detector pair
   The PMOS mirror's gate bar ran across the left dummy's gate pad and
   shorted ib to vdd, the vdd label sat just off the end of its bus, and
   the source bar of one DAC column stopped 0.36 um short of its substrate
   tie. LVS named each one. The bar now starts at the first real gate and
   leaves on Metal2, the label sits on the bus, and the source bar reaches
   the tie.

DRC on the first drawings
   Intermediate via pads were under the minimum area on Metal2 to Metal4,
   0.26 um wires met 0.29 um via pads in small notches, adjacent resistor
   stripes left gaps in pSD and EXTBlock (which are now drawn over each
   group), the thick-oxide edge sat 0.25 um from a substrate tap, the
   n-well ended too close to its tap inside thick oxide, and TopMetal1 tabs
   that started at a MIM edge were too close to the MIM, because the cmim
   PCell insets its top plate by 0.18 to 0.5 um. The via_stack PCell stops
   with a TypeError when its counts are given as strings, so the scripts
   draw their own vias.

Coupling between the detector outputs
   The first detector layout put det_s and det_r on adjacent channel
   tracks, adjacent buses and parallel Metal4 risers, 45 fF between them.
   det_s then took the first track and det_r the last, with the vdd riser
   between them, which left 8 fF.

Detector halves that were not alike
   On that layout the balance bench at tt (extracted detpair and agcint,
   2026-12-21) read 0.33 % at the low level and 0.97 % at the high level,
   against 0.45 and 0.17 % on the schematic, and the agcint layout alone
   changed nothing (0.42 and 0.15 %). The extracted detector pair was
   lopsided: det_s coupled 26.6 fF to nb against 3.8 fF for det_r, det_r
   13.9 fF to nh against 0.3 fF, and the gates, taps and outputs differed
   by 4 to 8 fF to the rails. The followers ran ABBA ABBA ABBA with the
   outer diffusion strips on det_s and both end dummies tied to det_s, so
   det_s also carried a junction of 16 um2 and 175 um of perimeter that
   det_r did not. Scratch runs on a copy of the extracted netlist showed
   the share of each: 20 fF more on det_r gave 0.17 and 0.65 %, and every
   mirrored capacitance made equal gave 0.22 and 0.52 %, so the rest was the
   junction.

   The detector block is now drawn about one axis with the Signal and
   Reference parts as mirror images. The followers are finger pairs that
   share a source strip, with drains on vdd, in the order S R R, S S R,
   and every dummy sits on vdd. The detector nets run as pairs of Metal3
   lines between vss shields, and each channel of the DAC array has det_s
   and det_r at its two edges beside their own copy of nb. In the extracted
   netlist (signoff extract, 2026-12-21) every mirrored capacitance of gs,
   det, tap and tapn now agrees within 0.11 fF, except
   det to n4 (0.42 fF), and vrs and vrr differ by 0.5 fF in total, where
   the DAC's switch gates (a bit on one side, vg on the other) and the
   half-step switch are unlike by design. The balance bench at tt then read
   0.47 and 0.13 %, and rejection 46.9 dB at both levels, against 46.6 and
   47.0 dB on the schematic.

   Six follower pairs, three a side, cannot be both common centroid and
   mirror symmetric, so an unused middle pair was added as a dummy. No
   mirror-symmetric, common-centroid stripe order of the high-pass
   resistors let all their Metal2 links fit on the resistor heads, so three
   links drop to a second Metal2 level through Metal1 jogs; only internal
   resistor nodes are affected. Moving the buses down left the riser to
   the n0 bus under the Metal2 minimum area (M2.d), and it now runs 0.25 um
   past its via.

Row of the drawn pair judged at one corner only
   The first detpair configuration gave its DAC-step row 30 samples and no
   corners, and signoff ran it at tt alone, because a row with samples
   runs at the typical corner unless it names its corners. It now names
   the four corners.

DAC settling in the drawn pair
   The offset bench read a DNL of 0.25 LSB at tt on the extracted pair
   against 0.08 on the schematic, while operating points code by code on
   the pair alone read 0.02 (detpair_dac bench). A transient step from code
   15 to 16 on the pair alone (scratch bench, tt, 2026-12-21) showed why:
   det_r - det_s jumped by about 2.6 mV and fell back within about 0.4 us,
   against no overshoot on the schematic. The unit drains now carry 26 to
   58 fF of wiring, so a unit that changes sides first draws or returns
   that charge through the DAC resistor, and the high-pass resistor carries
   the dip to the follower's gate. The bench read each code only 0.25 to
   0.4 us after the change. The trim is not affected, because the
   integrator is reset for 1 us after each code. The offset bench now holds
   each code 1 us and reads its last 0.4 us, which gives a DNL of 0.06 LSB
   at tt on the extracted pair (offset bench, nominal devices, 2026-12-21)
   and costs about a quarter more run time.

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

   Attempt 3, after the review of the first cut: shared mismatch draws in
   trim and loop, the detectors on both VGA outputs, the integrator at
   255 ns, and the VGA's steered share matched to its straight share. With
   the detector and integrator repairs alone the low level still read
   2.41 % at tt (balance bench, first-cut VGA, 2026-12-21), so most of the
   miss was the VGA's gain-dependent response. With the VGA repaired too,
   the same bench read 0.40 % at the low level and 0.05 % at the high level
   at tt, and a whole ``signoff run`` (2026-12-21) read at most 1.41 % over
   every corner and mismatch sample.

Stretch row, imbalance of 1 % (imbalance_stretch)
   The CI run of 2026-12-21 (schematic) reads at most 0.70 % over the
   corners with nominal devices and 0.22 to 0.94 % over the mismatch
   samples, except at ss_hot samples 2 and 3 (1.32 and 1.41 %). The row
   gates nothing, and no attempt at it has been made. At ss_hot the
   detector gives 130 mV for a relative change of one, so the trim's half
   step of 0.75 mV alone can leave 0.58 %, and the VGA's pulse-top
   compression at low gain (vga_pulse) is the other suspect.

   The CI run of commit 3d7c2bf (detpair and agcint extracted, subtractor
   nulling resistor 1 k) reads at most 1.13 % over the corners with nominal
   devices (ss_hot, 0.78 % at ss_cold) and 0.23 to 0.99 % over the mismatch
   samples except at ss_hot, where all three samples miss (1.07, 1.25 and
   1.44 %). At ss_hot the loop settles in 3.6 to 3.9 us, and the bench
   reads the tones from 2.5 us after the step, so the figure there holds
   the end of the settling as well (see Subtractor, "Phase margin at the
   crossings"). Steps of 9 us, as in make balance-full, would read the
   settled figure. They add about a fifth to the balance bench's CPU time,
   about 3 minutes of CI's 21.7, and have not been tried in CI.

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

   Later runs (power bench at tt and ss_cold, op analysis alone, 2026-12-21)
   showed the failure to be fragile rather than one defect. Pinning any
   single node to the value it has in the solution (the range shifter's
   output, the hold shifter's output, vmid), or 100 MOhm from the range
   shifter's output to ground, each made gmin stepping converge, and at
   ss_cold the dark channel failed as well. The OSDI resistor models
   reported Newton steps far beyond their vmax during the failing runs. A
   photodiode junction alone did not help. ``.option rshunt=1e12`` made
   every case converge by gmin stepping, with and without the junction, so
   it stays in the options. It puts 1 pA/V on every node, 0.13 uV across
   the integrator's 73 kOhm. The balance bench at tt on the first cut
   without and with it (2026-12-21) read trim code 15 both times, imbalance
   2.894 and 2.852 %, rejection 49.82 and 49.83 dB at the low level and
   46.52 and 46.79 dB at the high level, 1.234 and 1.203 % at the high
   level, and overshoot 5.58 and 5.75 %. Settling at the low level read
   4.84 and 2.86 us, because the pulse-top gain of that run rippled along
   the edge of the 2 % band (see "Reference gain rippled with the bench's
   own tones"); these differences are the solver's, not the 1 pA/V.

   The photodiode model now has its junction (anode at ground) behind the
   20 Ohm. With it the start-up run at ff_cold stopped at 1.3 us with a
   time step too small on the junction, and a run with a 10 ns maximum step
   passed. A junction capacitance of 10 fF in the diode model lets the run
   pass with its 20 ns step.

Loop speed after the detector repair
   With the hold capacitors on the complementary outputs and tau_int still
   85 ns, the balance bench at tt (2026-12-21, first-cut VGA) reached its
   new gain within about 0.6 us but overshot by 15 % and rippled with the
   bench's tones. Tripling C1 and C2 (2.55 pF, tau_int about 255 ns) gave
   settling of 1.38 and 1.25 us at the low and high level, overshoot below
   0.1 %, and 1.40 to 1.75 us over three samples. The integrator's phase
   margin (int_loop bench) is 59.6 deg at tt, 57.8 at ff_cold and 61.6 at
   ss_hot.

Loop speed and high-level imbalance at ss_hot (review findings W3 and W4)
   The integrator is not slow at ss_hot. The int_ramp bench holds detpair
   and agcint in run mode with lit taps (tops of 123 and 233 mV), moves
   det_r - det_s by about +15 and -15 mV with DAC codes 4 and 28, starts
   vint near the control levels of G = 0.75, 1.07 and 1.39 and reads the
   ramp both ways. It reads tau_int = 201, 248, 243 to 245 and 162 ns at
   tt, ss_hot, ss_cold and ff_cold (``signoff sim``, detpair and agcint
   extracted, 2026-12-21), within 1 % over both levels and all three
   control levels at every corner, and 198 and 245 ns on the schematic at
   tt and ss_hot. The passives explain the 24 % between tt and ss_hot. The
   amplifier's open-loop gain stays above 14,000 up to 2.3 V of output at
   ss_hot (DC sweep, schematic), and the switch and the detector's output
   resistance are inside the figure.

   The balance bench's high-level step, rerun with the AGC nodes written
   out (nominal devices, detpair and agcint extracted, 2026-12-21), shows
   the real cause. In 0.25 us windows vint moves at det_r - det_s over 0.19
   to 0.29 us at ss_hot. The review's 0.8 us compared one point of the
   detector difference, which ripples by 17 mV at 1 MHz there, with a gain
   averaged over 1 us. After the step to r = 1.3 the Signal VGA compresses
   its pulse top while the TIA's 0.15 V step of mean output decays through
   the VGA's input coupling, and op_s peaks at 1.93 V at 3.0 V. Its top gain
   (top across Rs over the TIA's top) falls from 1.06 to between 0.85 and
   1.0, lowest at the peaks of the common tone, and takes about 3 us to
   recover. The balance point moves with it, and the Reference gain rises
   at a nearly constant 0.08 per us for 2.5 us. det_r - det_s stays near
   -25 mV over each 1 MHz cycle, which is the lag of a 0.25 us integrator
   that follows a target moving at that rate. At tt the dip lasts 0.5 us
   and the step settles in 1.15 us. It settles in 2.35 us at ss_cold, in
   2.5 us at ss_hot at 3.3 V and in 3.5 us at ss_hot at 3.0 V.

   The same compression makes the W4 error. Over the last 4 us of the step
   at ss_hot, both VGAs pass the top with 9 to 13 % less gain than the band
   (0.91 and 0.90 of it, 0.88 and 0.87 at sample 1), against 0.99 and 1.01
   at tt. The Signal VGA has the larger input (TIA top 178 against 137 mV)
   and compresses harder at the peaks of the 10 % common tone. Its top
   moves by 5.9 % against 8.7 % for the Reference (8.8 % at sample 1), so
   the detectors see 12 to 17 mV of 1 MHz difference at balance (3 mV at
   tt), and vint follows it with 6 to 9 mV at 1 MHz. det_r - det_s still
   averages -5.1 mV (-8.1 mV at sample 1, -0.1 mV at tt), because vint is
   still rising by 13 mV/us 5 us after the step. These runs read 0.98, 0.81
   and 1.23 % at ss_hot nominal and samples 1 and 2. agcint was left
   unchanged, because the repair belongs in the VGA's pulse-top range at
   3.0 V and the slow process.

Pulse shape behind the balance figures
   The balance bench drives sin² photocurrent pulses 6 ns wide at the base,
   every 25 ns, peaking at 8.3 times the mean (``benches/include/pulses.inc``).
   Scratch runs of the whole channel (detpair and agcint extracted, trimmed
   at 27 C by trim_sar, the loop released near its balance point at the
   final ratio, then a 3 % modulation common to both inputs and one on the
   Signal input alone, read at 1, 2 and 5 MHz) compared that pulse with a
   triangle of the same mean, 0.5 ns rise and 1 ns fall, which is what a
   fast 5 pF photodiode gives for a short laser pulse. With the triangle
   the high level misses the 2 % limit at ss_hot (r = 0.7) and at ss_cold
   (r = 0.7 and 1.3), and the 1 % stretch row at tt on both ratios, while
   the sin² pulse stays within 1 % in every case run (four corners, and two
   mismatch samples at tt). The frequency of the tone makes almost no
   difference. The cause is the pulse top: with the triangle the loop settles where the small-signal
   ratio of the two paths is off the input ratio, so it balances pulse tops
   that no longer scale with the mean. The specification gives no pulse
   shape, so the sin² pulse stays in the bench, and the README and the
   datasheet name it beside the balance figures. These runs are not kept
   in the project and were not repeated for this note.

Noise away from balance
   The noise bench holds the loop at the Signal gain, at balance (r = 1),
   in the low range, where .noise on the schematic agrees with the noise
   row. Away from balance the Reference gain rises with r, and with it the
   Reference path's share of the output noise. Scratch .noise runs on the
   schematic, held at the gain that balances r = 1.3, exceed 5 pA/rtHz at
   tt and ff_cold in the low range and at every corner in the high range.
   At r = 0.7 every corner run stays under it. The specification's row
   names no ratio, so the row keeps its condition at balance, and the README
   and the datasheet state it with the case that fails. These runs are not
   kept in the project and were not repeated for this note.

Crossings of the corner ranges
   make crossings runs each block's shortest bench (tia_loop, vga_bw,
   sub_loop, int_loop, offset, det_swing, power, startup and noise) at
   ss_cold (the specification's slow and cold corner at 3.0 V), ff_hot (ff,
   70 C, 3.0 V), ss_bcs (ss, 70 C, 3.0 V, best-case passives) and ff_wcs
   (ff, 0 C, 3.6 V, worst-case passives), with nominal devices. The first
   run (schematic, 2026-12-21) found the subtractor's margin at 42.2 deg at
   ff_hot and 38.6 deg at ss_bcs, which was mended (see Subtractor) and is
   kept as rows. The run of commit fa664a9 (detpair and agcint extracted,
   the rest schematic, the subtractor's nulling resistor at 1.3 k,
   2026-12-21) read:

   ============== ======== ======== ======== ========
   figure         ss_cold  ff_hot   ss_bcs   ff_wcs
   ============== ======== ======== ======== ========
   TIA PM, deg    86.0     85.8     85.5     86.6
   sub PM, deg    80.6     66.5     62.8     86.2
   CMFB PM, deg   94.3     79.7     76.4     97.4
   int PM, deg    59.6     55.9     56.8     58.4
   noise, pA      4.29     4.92     4.95     4.27
   power, mW      33.6     33.9     33.4     41.3
   startup, us    32.5     28.5     29.7     37.0
   offset after   0.67     0.51     0.51     0.66
   DAC step, mV   1.67     1.39     1.38     1.70
   DAC DNL, LSB   0.04     0.06     0.06     0.05
   swing, mV      106      114      111      112
   VGA shape, %   0.52     0.81     1.01     0.46
   top gain       1.67     1.51     1.45     1.83
   ============== ======== ======== ======== ========

   With the resistor at 1 k the subtractor reads 68.4, 55.3, 51.6 and 74.9
   deg there (CMFB 83.4, 70.2, 67.1 and 88.9 deg, sub_loop at the four
   crossings). Every row of the specification holds at the crossings except power at
   ff_wcs, which runs at 3.6 V while the power row is set at tt and 3.3 V.
   The VGA's shape figure and its top gain miss the aims of review findings
   V3 and V6 at ff_hot and ss_bcs, which are listed as pending. Best-case
   resistors make the sense resistor smallest, so every gain falls by about
   9 %: the gain at vmid is 0.97 at ss_bcs, and 0.47 to 1.45 still spans
   r = 0.48 to 1.49 around it, so the loop's range holds. The hd3 row's
   fixed gain of 1.5 would not be reached there.

Both ratios at both levels (make balance-full)
   CI's balance bench steps once a level to keep its CPU time. make
   balance-full steps r from 1 to 1.3, 1.0 and 0.7 at the low level and to
   0.7, 1.0 and 1.3 at the high level, each held 9 us. The run of commit
   fa664a9 at tt (detpair and agcint extracted, nominal devices,
   2026-12-21) read 0.07, 0.11 and 0.41 % at the low level and 0.48, 0.19
   and 0.17 % at the high level, settling within 1.63 us and rejection of
   46.9 dB at both levels. With the 1 k nulling resistor in the subtractor
   (the datasheet run, ``make datasheet-plots``, 2026-12-21) it read 0.07,
   0.12 and 0.38 % at r = 1.3, 1.0 and 0.7 at the low level and 0.45, 0.21
   and 0.13 % at r = 0.7, 1.0 and 1.3 at the high level, settling within
   1.55 us, rejection 48.5 and 48.4 dB. It was not run at the other corners
   or over mismatch.

Recovery from an integrator rail
   After a dark interval the integrator can sit at either rail, which
   takes the Reference gain to 0.49 or 1.48. The balance bench's rail runs
   (make rail-recovery, tt, 2026-12-21) start the loop from vint at 0.1 V
   or vdd - 0.1 V with light at r = 0.7 and no hold. On the schematic the
   gain stayed near 0.48 for 1.5 us while the integrator left saturation,
   and was within 2 % of its final value 2.7 us after the low rail and at
   most 2 us (the earliest time the bench reads) after the high rail, with
   0.42 and 0.44 % of imbalance after 12 us. With detpair and agcint
   extracted (commit fa664a9) the recoveries read 3.3 and 2.4 us and the
   imbalance 0.49 and 0.49 %, as in the step runs. The first version of
   these runs read the gain from 1 us, and the settling figure stopped
   with its window outside the trace, because it needs 1 us before its
   step and the gain average another 1 us; they now read from 2 us. These runs start lit, so they skip the check of the
   mismatch draws against the trim; their netlist is the one that the step
   runs check.

Gain range of the VGA at ss_hot (hd3 row)
   The hd3 row asks for a Reference gain of 1.5. With the first-cut VGA,
   ss_hot reached only 1.48 at vc = vdd (vga_bw bench and the hd3 bench's
   gain table), so the hd3 bench stopped there with a failing run. The
   wider steered pair (see VGA, "Gain range and bandwidth at ss_hot")
   reaches 1.57 there.
