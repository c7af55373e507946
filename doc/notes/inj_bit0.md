# Injector bit 0 above 10 nA

The injector divides 640 nA from its feed mirror in an M-2M ladder of sg13_hv PMOS units. At each node the leg
takes half of the current and the rung passes the other half down, so bit n carries 10 nA x 2^n. In the first
cut bit 0 came out about 2% high at every corner, while its mismatch sigma is 0.1 to 0.16 nA against a limit of
10.5 nA. All figures here are schematic.

| Corner | bit 0, first cut (nA) | full scale, first cut (nA) |
|---|---|---|
| tt | 10.189 | 633.33 |
| slow_cold | 10.183 | 633.63 |
| fast_hot | 10.196 | 633.17 |
| cold_high | 10.244 | 634.32 |

These are nominal runs of the inj bench (`signoff sim ... inj --samples 0`) on the first cut.

## Causes

Two errors add up. The feed mirror gave 642.6 nA from an ideal 10 uA at tt (643.1 nA at slow_cold), which is
0.4% high. Its diode was 125 um as 25 fingers of 5 um and the feed 8 um as 2 fingers of 4 um, so the width offset
of a finger did not scale with the ratio.

The larger part came from the ladder itself. With an ideal 640 nA feed and every leg drain held at 1.45 V, bit 0
was 1.29% high at tt (1.20% at slow_cold, 1.38% at fast_hot), and the error fell by about 0.28% per bit towards
bit 5, which was 0.28% low. So every node gave its leg slightly less than half. The error stayed the same with
the feed at 64 nA, 640 nA and 6.4 uA, with unit widths of 2, 8 and 32 um, and with the leg drains at 1.25 V
instead of 1.45 V. That rules out the inversion level, channel-length modulation and leakage.

A direct test shows where it comes from. One unit was compared with two parallel pairs of units in series, which
is the same device in an ideal charge-sheet model. In the linear region the two agree within 0.01%. Once the
drain end saturates, the stack passes 0.8 to 0.9% more. Switching off channel-length modulation, DIBL, impact
ionization, GIDL, gate current, velocity saturation and the saturation smoothing in a copy of the model card
left this unchanged. In PSP a saturated unit therefore passes about 1.6% less than the linear-region integral
gives. Only the last unit of each leg saturates. Below a node, the saturated units of the lower legs are in
parallel and make up a smaller share of the path, so the ladder below is a little stronger than the leg and the
shortfall accumulates towards bit 0.

## Fix

The feed and its diode are now built from identical 1 um fingers (8 and 125 fingers at L = 20 um). From an ideal
10 uA the feed gives 640.2 nA at tt, 639.7 nA at slow_cold and 640.5 nA at fast_hot.

The ladder error scales with the saturated unit's share of a leg. A leg of 2n units with a rung of n units cuts
it by n. Runs of the ladder alone with an ideal 640 nA feed give:

| Leg and rung | Unit (W/L) | bit 0 error tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 2 and 1 (first cut) | 8u/8u | +1.29% | +1.20% | +1.38% |
| 4 and 2 | 8u/4u | +0.58% | +0.51% | +0.66% |
| 8 and 4 | 8u/2u | +0.22% | +0.17% | +0.32% |

We use legs of eight 8u/2u units and rungs of four. A leg keeps the 128 um2 of gate area of two 8u/8u units, so
matching is unchanged, and the ladder top sits within 15 mV of where it was. The termination keeps eight unit
lengths (seven units, then two branches of two units to the two buses, see `inj_corners.md`).

## Result

Nominal runs of the inj bench (the whole chain, test high) and of the unit bench `inj_unit` (an ideal 10 uA
bias, buses held at 1.25 V) now give:

| Corner | bit 0, chain (nA) | full scale, chain (nA) | bit 0, unit (nA) | full scale, unit (nA) |
|---|---|---|---|---|
| tt | 10.037 | 630.99 | 10.024 | 630.16 |
| slow_cold | 10.025 | 630.42 | 10.011 | 629.63 |
| fast_hot | 10.054 | 631.46 | 10.040 | 630.54 |
| hot_low | 10.042 | 630.94 | 10.029 | 630.04 |
| cold_high | 10.041 | 631.07 | 10.023 | 630.24 |

The chain runs about 0.15% above the unit bench because the 10 uA from lm_bias is slightly high. Over 20 mismatch
samples at each corner (the run listed in `inj_corners.md`) bit 0 spans 9.78 to 10.23 nA with a sigma of 0.10
to 0.14 nA, and full scale spans 623.2 to 635.7 nA.
