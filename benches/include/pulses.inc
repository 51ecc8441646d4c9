* 40 MHz laser pulse train

* unit train
* sin^2 pulses, 6 ns at the base, sampled every 0.5 ns and repeated every 25 ns
* from 5 ns on. The trapezoids keep the mean at exactly 1 V. The train starts
* at its mean, so the operating point sees the mean photocurrent.
vshape shape 0 pwl(
+ 0 1 4.99n 1 5.0n 0.000000 5.5n 0.558227
+ 6.0n 2.083333 6.5n 4.166667 7.0n 6.250000 7.5n 7.775106
+ 8.0n 8.333333 8.5n 7.775106 9.0n 6.250000 9.5n 4.166667
+ 10.0n 2.083333 10.5n 0.558227 11.0n 0.000000 30n 0
+ ) r=5n

.include benches/include/photodiode.inc
