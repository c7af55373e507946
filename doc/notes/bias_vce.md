# Bias HBTs above 1.5 V collector-emitter at high supply

The delta-VBE pair, the cascode-gate reference and the dump follower first had their collectors close to vcc.
At 3.63 V their VCE passed the 1.5 V limit of the specification.

Fix: an NMOS cascode (delta-VBE cell) or an NMOS diode drop (Qy, Qd) now sits in each collector, so the HBT
sees about one VGS less.
