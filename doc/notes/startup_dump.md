# Power-up stopped at hot_low when the dump node was caught

The startup bench (vcc, the reference and the pins ramp from 0 in 10 us, no operating point, loop across the
input) first ran at tt, slow_cold, fast_hot and cold_high but stopped at hot_low 13.8 us into the run with
"Timestep too small" (signoff sim, first stage extracted, other blocks schematic). Before the injector's
changes of this round it also stopped at tt, and it ran to the end with the injector removed (a diagnostic copy).

During the ramp the injector's ladder current flows into the dump node through the bus switches (test low)
before the sink XMnd in lm_bias has its gate bias, so dump charges to about 2.5 V. When the bias comes up, dump
falls back, taking the ladder's gate and well charge with it, and the emitter follower XQd catches it one VBE
below vbase. XQd's collector was fed by a 1u/1u NMOS diode from vcc. The catch current collapsed that node by
0.45 V in 15 ns, XQd saturated, and the run stopped in the next steps.

Fix: the collector diode XMdd is 10u/1u. It still keeps XQd's VCE one VGS below vcc (1.17 V at fast_hot with the
narrow device, about 0.1 V more with the wide one, against the 1.5 V limit), and it now feeds the catch current.
The startup bench then reached the operating point at all five corners.
