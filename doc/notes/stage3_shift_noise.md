# Level-shift sinks too noisy

The first stage-3 level shift used 50 kohm with short NMOS sinks. Their flicker current, 18.5 pA/rtHz each at
200 Hz in the chain's noise run, reached the stage-3 bases through the shift resistors.

Fix: the sinks are long devices (L = 40 um) with 12.5 kohm of source degeneration on a separate nls line.
