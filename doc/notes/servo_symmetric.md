# Symmetric servo: design and failures met

The servo integrator is now fully differential. The OTA's two diode loads each drive one 1u/60u source into
their own output (vintp from dp, vintn from dn), and a matched pair of 1u/60u sinks on ncm takes the same
57 pA back out. The transconductor gates sit on vintp (device into q1cp) and vintn (device into q1cn), so both
gates are built the same way and supply ripple reaches them as common mode only. A floating capacitor of
4 x 13.5 pF of cap_cmim, half of the units with the top plate on each node, carries the differential signal.
Each node also has 2 x 25 pF to ground, which sets the common-mode loop's crossover.

The common mode is sensed at the transconductor tail against rhead, 0.46 V below vcc. An NMOS pair at 11.4 nA
compares them and drives ncm through a PMOS mirror. Both transconductor wells sit on the tail, and the 110 uA
tail has a wide weak-inversion cascode biased from a replica diode. A start-up aid copies the excess of a
detector current over a 3 nA threshold into both gates while the tail is more than about 0.1 V below rhead.
In operation it is off (below 0.1 pA at 85 C). The ibias input goes through an NMOS cascode whose gate sits on a
two-diode stack, so the lm_bias sink sees a fixed drain voltage.

All figures below are schematic. Block figures come from `benches/blocks/lm_servo_unit.sp` and
`lm_servo_settle.sp` (noiseless chain model of 1.7 Mohm, collectors at 1.81 V), chain figures from the chain
benches, each run with `signoff sim` at the five corners (runs in `build/servo/runs/final2`).

| Figure | tt | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| f_low, chain (Hz) | 19.6 | 20.9 | 19.7 | 10.3 | 36.4 |
| servo phase margin, chain (deg) | 89.5 | 89.6 | 89.4 | 89.7 | 89.3 |
| common-mode crossover, block (Hz) | 2.7 | 3.0 | 2.7 | 2.1 | 3.8 |
| strong-side margin at +-41 uA, block (V) | 0.47 | 0.083 | 0.85 | 0.018 | 0.91 |
| common mode settled from empty capacitors, block (ms) | 107 | 123 | 95 | 141 | 85 |
| 41 uA offset step settled to 10 mV, block (ms) | 1030 | 1172 | 907 | 1268 | 831 |
| servo noise at the input, 200 Hz, block (pA/rtHz) | 3.2 | 2.7 | 3.6 | 2.8 | 3.6 |

The chain's input noise at hot_low is 12.9 pA/rtHz (12.8 with the first cut). The strong-side margin is the
source-drain voltage less vdsat of the transconductor device carrying 96 uA.

## Range convention

The range of +-41 uA is the offset current in the loop, which is half the difference of the two
transconductor currents. Holding it takes a 96/14 uA split of the 110 uA tail and about 0.75 V between the
gates at tt. An earlier headroom estimate used a 75/35 uA split (a 41 uA difference), which is half the
offset, and so understated the strong side's resistor drop by about 0.1 V.

## Floating capacitor sized twice too large

The first netlist had eight floating units of 19.5 pF, placed as four in each orientation. All eight are in
parallel, so the floating capacitor was 156 pF, and f_low came out at 8.1 Hz at tt. The differential
capacitance that sets f_low is twice the floating capacitor plus the capacitance to ground of one node
(including about 15 pF of transconductor gate). Four units of 13.5 pF and 2 x 25 pF to ground give 19.6 Hz.

## Supply rejection with the servo holding an offset

At balance the chain's differential output does not move with vcc at any corner (below 1e-5 mV/V, nominal).
With the servo holding 40 uA (an offset source in the p-side bases of a test copy of lm_stage1), 10 mV on vcc
gave 116 mV/V at 1 kHz at tt. The lm_bias sink that feeds ibias has its drain at vcc less one PMOS diode
drop, so its current followed vcc. The tail copies it eleven times, and at a 96/14 uA split the two sides
take about 8% more and less of any tail-current change.

Fix: the NMOS cascode XMic holds the sink's drain at a fixed level, which gives 15.6 mV/V at tt and 15.3 mV/V
at cold_high (41 uA). With the servo replaced by two fixed currents the same test gives 12.6 mV/V at tt, so
most of what remains is the first stage itself. At a 4% imbalance its emitters follow the base ripple
(2.7e-3 V/V of vcc) by different amounts, and the difference drives current through the loop. This rises to
80 mV/V at 100 Hz, where the loop impedance is lower.

## Strong side in triode at 2.97 V

With Rs = 5.4 kohm and a 0.40 V head, the strong device at 96 uA with the collectors at 1.81 V had 0.034 V
above vdsat at slow_cold and -0.033 V at hot_low. Rs is now 4.3 kohm and the head 0.46 V, which gives 0.083 V
at slow_cold and 0.018 V at hot_low. The hot_low case still has less than 50 mV there with the collectors at
1.81 V (their level at hot_low is about 1.77 V). The capacitor was resized for the higher Gm_s.

## Tail source close to vdsat at fast_hot

In the block testbench at fast_hot, with the servo holding 41 uA, 10 mV on vcc gave 58 mV/V at 1 kHz. The
tail current moved by about 190 nA/V because XMtail runs only 25 mV above its vdsat there and its output
resistance had collapsed. Raising its share of the head from 0.20 V to 0.24 V brings it to 35 mV/V (tt 3.8,
slow_cold 1.9, hot_low 0.8, cold_high 4.4). This is still open. A cascode on the sink that biases the tail
cascode (gate on the diode stack) gave 32.5 mV/V, but the chain's operating point then failed at slow_cold,
so it was taken out.

## Common-mode loop

With 25 pF to ground a node, the common-mode loop crossed near 8 Hz and the gates followed vcc by 0.46 V/V at
10 Hz, which converts through the transconductor's output conductance in the offset state. With 50 pF a node
it crosses at 2.1 to 3.8 Hz with 90 degrees of margin (loop broken at the sense gate in a test copy).

## Start-up

From empty capacitors the sources charge the gates at 57 pA a node, so the common mode would take well over
half a second. The start-up aid charges them at about 8 nA a node until the tail is within about 0.1 V of
rhead, and the common mode then settles within 85 to 141 ms. The differential side is slew limited at about
0.8 V/s, so a 41 uA offset takes 0.8 to 1.3 s to settle.
