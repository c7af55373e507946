# Input pair forward-biased at the collector when cold

With the cascode gate about 0.3 V above VE, the input pair sat at a collector-base voltage of -0.42 V at
slow_cold, which pushes the npn13G2 towards saturation and raises its base current.

Fix: the resistor that sets the cascode gate offset (Rx in lm_stage1) was raised to 52 kohm, which puts the
collectors about 0.5 V above VE at every corner.
