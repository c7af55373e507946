# lm_servo first cut: failures met and their fixes

The figures below come from the first cut's block testbenches (`benches/blocks/lm_servo_unit.sp` and
`lm_servo_settle.sp`, then run at tt and the four corners by a Python driver), with the chain replaced by a
noiseless model of Zt = 1.7 Mohm. They are schematic figures. The first cut has since been replaced by the
symmetric servo described in `servo_symmetric.md`, and the block testbenches now run under `signoff sim`.

## Transconductor 1/f with 400 um2 devices

A degenerated hv PMOS of 400 um2 showed about 40 nV/rtHz at its gate at 200 Hz in `.noise`. As one side of the
pair, that alone is more than 3 pA/rtHz at the input, twice the whole servo budget.

Fix: each device is now 2000u/5u (10000 um2) and each degeneration rppd is 15 um wide. Together they still give
1.3 to 1.5 pA/rtHz (pair) and 1.1 to 1.2 pA/rtHz (rppd, mostly thermal) at the input at 200 Hz.

## Range at 2.97 V with 7 kohm degeneration

With Rs = 7.4 kohm (Gm_s = 60 uS) the pair reached only -13 uA (hot_low) and -20 uA (slow_cold) on the side
where the reference device must turn off. That side turns off only when the tail node falls below vref + |VT|,
and the tail node cannot fall below q1c + 110 uA x Rs while the other device carries the whole tail.

Fix: Rs is 5.4 kohm and the replica puts the tail 0.30 V below vcc at balance. The range is now -37 to +45 uA at
hot_low, -46 to +47 uA at slow_cold and -55 to +44 uA or better elsewhere, so +-35 uA is nulled at every corner.
Gm_s rose to 67 to 85 uS, and its share of the noise rose with it.

## Bias noise reaching the input

The bias diode's flicker reaches the 110 uA tail eleven times over. Through the gate capacitance of XMgp, the
integrator node picks up part of it. At first this was 1.2 pA/rtHz at the input from the diode alone.

Fix: the diode and tail have L = 6 um, which cuts the diode's share to 0.35 to 0.45 pA/rtHz. A noise current on
the ibias pin still reaches the input with a weight of 0.06 to 0.10 at 200 Hz (`ibias_to_input`). The present
lm_bias sink (10u/4u NMOS mirror) gives about 23 pA/rtHz at 200 Hz, so it would add about 2 pA/rtHz at the
input. A longer, larger sink for ibservo in lm_bias would remove most of that.

## Noise budget

The servo gives 2.2 to 2.9 pA/rtHz at the input at 200 Hz against a budget of about 1.5. At tt it is made of
the integrator output devices (1.8), the transconductor pair (1.3), the degeneration (1.1) and the bias (0.4).
The integrator term follows from a weak-inversion OTA of 1.8 nS on 203 pF at an 18 Hz corner, and its square
scales with Gm_s times the corner frequency over the capacitance. The budget can only be met with a larger
capacitor or a lower corner. In the amplifier total of about 10 pA/rtHz at hot_low the difference is about
0.2 pA/rtHz.

## Offset null in DC analysis

At fast_hot an operating point with a 35 uA offset did not converge, and the continuation in a DC sweep fell
back to a transient operating point. The offset null is therefore shown in `lm_servo_settle.sp` as a step response
in transient. A 35 uA step clips the outputs, the OTA slews vint at 0.4 to 0.6 V/s, and the loop settles to 10 mV
in 0.7 to 1.5 s.

## Integrator gain after the stacks became single devices

The OTA's series stacks were replaced by single devices so that the chain's operating point converges (see
the note on operating points). With 1u/20u units the integrator's DC gain fell, the servo left 38 mV of
differential offset at fast_hot, and the THD there fell to -46.6 dBc (signoff run, schematic). Units of 1u/60u
(100 in each diode) bring it to about 31 mV and -48.2 dBc.

The remaining offset at fast_hot was first put down to the drain-voltage difference between the mirror diodes
and their output devices. That was wrong. The output devices leak only about 0.13 pA. The offset comes from
gate-induced drain leakage in the wide PMOS copy device XMcopy (100u/60u) that fed the NMOS mirror, with about 3 V from gate
to drain. It leaks 0.44 nA against its 5.6 nA branch at fast_hot, which gives 33 mV at the output (9.7 mV at
hot_low, 1.7 mV at tt). A copy of the same W/L at 10u/6u gave -1.4 mV at fast_hot. The symmetric servo has no
such device.
