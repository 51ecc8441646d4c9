* 40 MHz laser pulse train

* unit train
* sin^2 pulses, 6 ns at the base, every 25 ns from 5 ns on, mean exactly 1 V.
* The train starts at its mean, so the operating point sees the mean
* photocurrent. A smooth source has no breakpoints, which lets the solver
* take about half the time points of a sampled one.
bshape shape 0 v = time < 5n ? 1 : (time - 5n - 25n * floor((time - 5n) / 25n) < 6n
+ ? 8.333333333 * sin(pi * (time - 5n - 25n * floor((time - 5n) / 25n)) / 6n) ^ 2 : 0)

.include benches/include/photodiode.inc
