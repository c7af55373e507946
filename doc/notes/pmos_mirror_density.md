# PMOS mirrors too strongly inverted

The first pve and pptat mirrors ran sg13_hv PMOS at about 9 uA per square. Their source-gate drop reached 1.5 V,
which left no headroom for the stage-2 and stage-3 sources at 2.97 V and made the copies sensitive to drain
voltage.

Fix: every mirror now runs near 1 uA per square (W = 40 um, L = 4 um for each 10 uA; the PTAT side uses
L = 10 um), so the source-gate drop is about 0.9 V at typical.
