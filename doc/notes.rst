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
