# Clamp diodes that reverse-biased an emitter-base junction

The first cut clamped inp against inn, c1p against c1n, c2p against c2n and c3p against c3n with anti-parallel
npn13G2 diodes, each an emitter-base junction (base tied to collector). In the 2 mA, 100 us impulse through the
loop, one diode of a pair conducts and its forward drop falls across its partner in reverse. The most negative
VBE in the vce bench was -0.93 V, at a clamp diode at the cold corners, against a BVEBO of 1.0 V minimum.
That margin is too small, and reverse stress on an emitter-base junction degrades beta and 1/f noise.

Fix: every clamp is now an npn13G2 used as a base-collector diode, with its emitter tied to its base. The anode
is the base and emitter, the cathode the collector. The reverse voltage of a pair then falls on the
base-collector junction, and no emitter-base junction of a clamp sees any voltage at all. The collector-to-
emitter clamps of the input pair (XDqp, XDqn) were changed the same way. They sit at about 0.45 V forward in
normal operation and leak well under a microamp even at 85 C, which is nothing against the 1 mA of a side.

The change was made before the first stage was drawn. With it, the most negative VBE of any npn13G2 through the
clipped sine and the impulse is an input-pair or stage-2 device at about -0.2 V (vce bench, signoff sim at tt,
hot_low and cold_high, first stage as schematic; the sign-off's figure at every corner is `vce.vbe_min`).
