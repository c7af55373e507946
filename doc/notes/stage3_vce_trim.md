# Stage-3 VCE at the end trim code

A vce run at trim codes 0 and 15 (the project row vce_trim) gave 1.591 V on the stage-3 pair at cold_high and
1.567 V at slow_cold, both at code 0 (signoff run, schematic). Code 0 leaves c2 at its lowest, so the stage-3
emitters sit lowest, and the clipped swing adds about 0.42 V to the cut-off side's collector.

Fix: the level shift went from 0.5 V to 0.375 V (9.4 kohm), which lifts the stage-3 emitters by 0.125 V, and the
stage-3 PMOS load currents went from 54 uA to 66.5 uA to put the output common mode back. The row now reads
1.476 V at cold_high. The stage-3 collector-base voltage is 0.125 V lower for it.
