# Zero-current state of the cascode bias

The first cascode gate was taken from vbase. The bias loop then had a second stable state with vbase at about
0.5 V and no current anywhere, which the operating point found at slow_cold.

Fix: the cascode of the delta-VBE cell takes its gate from a stack of two NMOS diodes fed by iref (vcas), which
exists as soon as iref flows and so cannot settle at zero.
