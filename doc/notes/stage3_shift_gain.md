# Level shift loading stage 2

The 50 kohm level shift lost about 20% of the chain's gain into the stage-3 input resistance. Cutting it to
12.5 kohm at 40 uA then pulled c2 down by about 0.25 V and moved the output common mode by about +220 mV.

Fix: a PMOS source returns the same 40 uA into each c2 node, so the shift current no longer loads stage 2, and
the stage-3 fixed load currents were set to 54 uA to centre the output at trim code 8.
