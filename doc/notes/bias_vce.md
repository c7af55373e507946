# Bias HBTs above 1.5 V collector-emitter at high supply

The delta-VBE pair, the cascode-gate reference and the dump follower first had their collectors close to vcc.
At 3.63 V their VCE passed the 1.5 V limit of the specification.

Fix: an NMOS cascode (delta-VBE cell) or an NMOS diode drop (Qy, Qd) now sits in each collector, so the HBT
sees about one VGS less.

## The VE/rppd converter at the fast-MOS crossing

The crossings run (`make crossings`) found qv, the HBT of the VE/rppd converter, at 1.539 V collector-emitter
through the vce bench's impulse at fmos_hot_high (ff MOS, wcs passives and HBT, 85 C, 3.63 V), 1.376 V of it
static. Its collector sits one PMOS VSG and 30 uA x XRcv below vcc, so it follows the supply one to one, and a
fast PMOS at 85 C has the smallest VSG. During the impulse vbase dips and takes qv's emitter with it, which adds
0.16 V.

Fix: XRcv went from 6.7 to 9.9 kohm. The same run gives 1.454 V at fmos_hot_high, and at the other end qv's
collector-base voltage is -0.39 V static and -0.47 V through the impulse at smos_cold_low (ss MOS, 2.97 V,
-40 C), where a forward base-collector junction carries no current to speak of (signoff sim of the vce bench
through review/blocks.toml, schematic, first stage extracted).
