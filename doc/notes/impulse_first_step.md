# The 2 mA impulse stopped the transient on its first step

The vce bench's 2 mA, 100 us impulse through the loop got through at hot_low and cold_high only when the
clipped sine ran before it. Run alone (a test copy of the bench), it stopped at the impulse's first edge with
"Timestep too small", with ngspice naming a bias HBT (XQv, XQ3, XQa, XQb1 or XQd, a different one from run to
run) and printing "The temperature limiting function received NaN". These runs are schematic, with
`signoff sim` at hot_low and cold_high, and plain ngspice on copies of the run folder for the variants below.

## What it was not

No node collapses. A DC sweep of the input current from 0 to 2 mA (loop removed, all of it into the emitters)
converges at every 10 uA step at hot_low, and vbase moves by only 33 mV over the sweep. In the runs that did get
through, vbase moves between -120 mV and +86 mV during the impulse. Holding vbase with an ideal source (a
diagnostic copy) did not help, and neither did 20 pF on vbase and VE, KLU, the trapezoidal rule, a smaller
maximum step, more iterations per step, looser or tighter tolerances, removing rshunt, or the kit resistors
replaced by ideal ones. Removing the servo, the injector or the clamps did not help either.

## What it was

The run stops on the first step after the edge's corner, before the input current has changed by more than a
few percent. With a B-source step in place of the pulse it even stopped on steps that ended before the step in
the source, so a failed Newton attempt left a state from which no later attempt could converge.

ngspice takes its first step after a breakpoint as a tenth of the next segment, so 10% of the edge, 200 uA here.
The first Newton iterate is the linear response of the chain at its operating point, and with about 2 Mohm of
transimpedance it puts stage-3 and output nodes hundreds of volts past the rails. The HBT self-heating model
then gets an absurd power and returns NaN, and the NaN stays in the state that the next attempt starts from.
Consistent with that, the run got through with the stage-2 outputs shunted by 100 ohm (gain removed), with
self-heating off in every HBT, with 20 uA or 700 uA in place of 2 mA but not with 200 uA or 1.2 mA.

## Fix

The circuit is not at fault, so the bench changes, not the circuit. Each impulse edge now opens with a 10 ns
segment to 1% of its step (20 uA) and then rises to 2 mA within the same 1 us. ngspice then starts with a first
step of 1 ns and 2 uA and grows it by its own error control. The impulse also runs alone in a transient of its
own after the clipped sine, from a fresh operating point, for 20 ms so that the recovery can be read. With that,
the impulse ran at tt, hot_low and cold_high (signoff sim, vce bench), and the vce bench ran at every corner in
the sign-off.

A user who drives the IP with ideal steps in a larger simulation can meet the same stop. The datasheet will say
to give an input edge a short soft start.
