# Injector transient at the corners

The inj bench steps the code pins through 0, 1, 2, 4, 8, 16, 32 and 63 in one transient, 20 us a code, with
10 ns edges through 1 kohm, and the post takes the bus current over the end of each slot. The first cut ran this
at tt only. At hot_low its nominal run stopped 3 ns into the first code edge ("timestep too small", ngspice
blaming a bias HBT). The changes below make nearly every sample run at all five corners, and the remaining stops
are listed at the end. All figures are schematic.

## Pin and buffer loads

The code, test and isolate nets carried no wire capacitance, so the 1 kohm drive saw only a few femtofarads of
gate and the edge had a time constant of a few picoseconds. Each net now carries an estimate of its route:

| Net | Load | Basis |
|---|---|---|
| code0 to code5, test | 100 fF | about 500 um from the IP's edge at 0.2 fF/um |
| isolate | 60 fF | about 300 um to the isolation switches in lm_stage1 |
| buffer and switch-gate nets | 10 fF | about 50 um of local wiring |

## Make-before-break steering

Each bit was steered by an inverter pair, so on a falling code the busp switch turned off before the busn switch
turned on, and for that moment the leg's drain had no path at all. Each pair of switch gates now comes from two
cross-coupled NOR gates. A gate rises (switch off) only after the other gate has fallen, so the leg's drain is
always held by a bus. During the overlap the leg's current divides between the buses.

## Idle bus at cold_high

At cold_high the isolation switches in lm_stage1 (2u/1u, body on vcc) are in weak inversion. At code 0 the busn
side sat 0.44 V above inn with 630 nA, and the idle busp side, which carried no current at all, floated down to
0.68 V against 1.21 V at inp. When bit 0 moved onto busp, its 10 nA slewed the bus for 1.5 to 2 us, and the
nominal cold_high run stopped at 21.6 us, just as the isolation switch began to conduct.

The termination is now split between the two buses: seven units from the last node, then a branch of two units to
each bus. Each bus carries 5 nA at every code, so neither floats, and the nominal cold_high run went through. The
bit figures are half the difference of the two bus currents and do not see this common-mode current. With test
low it goes to dump with the rest. The isolation switches themselves belong to lm_stage1 and were not changed.

## Integration method

The bench keeps the trapezoidal rule. Neither method is clean: with the changes above, 99 of 100 samples ran with
gear (cold_high sample 12 stopped at 20.002 us, 2 ns into the first code edge) and 99 of 100 with the
trapezoidal rule on an earlier version of lm_bias (hot_low sample 9 stopped at 140.004 us, where the pins of bits 0
to 4 rise together). Each stopped deck ran to the end with the other method. At both stops only a pin ramp and the
input inverters were moving, no switch gate or bus had changed, and ngspice blamed a bias HBT (xqa or xqb1) with
the step at 6e-19 s. The cold_high stop also happened with self-heating switched off in every lm_bias HBT and with
100 iterations a time point, so it is a convergence failure in lm_bias at a time-step cut, not an event in lm_inj.

## Results

| Run | Blocks | Ran | Stops |
|---|---|---|---|
| gear, 5 corners x 20 samples | lm_servo with vint and vgm ports | 99 of 100 | cold_high sample 12, bias HBT at an edge |
| trapezoidal, 5 corners x 20 samples | lm_servo without vint and vgm ports | 93 of 100 | six slow_cold operating points, fast_hot sample 18 at 140.004 us |

Every run's operating point needed dynamic gmin stepping (direct iteration did not converge), as in the first
cut. In the gear run all 100 completed there and none went on to true gmin stepping, source stepping or a
transient operating point. In the trapezoidal run on the later lm_servo, six slow_cold samples failed dynamic and
true gmin stepping and source stepping, and the transient operating point then failed too, with NaN on every
node. With the termination to dump alone (not split between the buses), sample 1 converges (samples 1 and 10
also converge with the first-cut injector), but the nominal cold_high transient stops again at 21.6 us. Both
follow from the bus being defined only through the isolation switch, which is nearly off at the cold corners,
and both stay open.

## After the chain-level fixes

Three changes outside lm_inj closed the remaining stops. The sign-off options now carry pivtol=1e-15, which made
the cold corners' factorisation fast and their operating points converge (`cold_factor_time.md`). The dump
follower's collector diode in lm_bias is wide enough to feed its catch current (`startup_dump.md`). Last, the
bench's code edges stop on ngspice's first step after a corner in the same way as the vce bench's impulse did
(`impulse_first_step.md`): each edge now opens with a 0.1 ns segment to 1% of its swing and still takes 10 ns
through 1 kohm, and the bench runs on the sign-off's gear method like every other bench. With that, all 100
samples ran at the five corners (signoff sim, first stage extracted): full scale 622.6 to 637.4 nA, bit 0 9.80
to 10.25 nA.

The isolation switches in lm_stage1 are still nearly off at the cold corners (0.44 V across them at 630 nA at
cold_high). The injected current does not depend on it, because the ladder is a current source, but a bus with
no current would float without the split termination.

With test low, the node between each bus switch and its isolation switch now has a third switch to dump, so
it no longer floats on leakage (`op_convergence.md`).

## The block bench at the fast-MOS cold crossings

The injector's block bench (`benches/blocks/lm_inj_unit.sp`) stopped on a time step at fmos_cold_low and
fmos_cold_high in the crossings run, 3 ns into the edge where all six code pins switch together, with the
trouble on its ideal ibias feed. The chain's own inj bench ran at both crossings. The block bench still used
plain 10 ns edges, while the chain benches open each edge with a 0.1 ns segment to 1%. With the same edges the
block bench runs at both crossings and gives 629.9 and 630.4 nA full scale (signoff sim through
review/blocks.toml, schematic).
