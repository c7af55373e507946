# Operating points lost with the servo closed

With the servo in the chain, about one fresh operating point in twenty failed: direct iteration, both gmin
steppings, source stepping and the transient operating point all gave up, and ngspice blamed a bias HBT (Qa).
It happened in mismatch samples of the trim and injector benches and at some offsets of the servo-range sweep.
With the servo loop opened (vgm held by a source) or the servo removed, the same decks converged every time.
Smaller gmin, more iterations, KLU, other pivot tolerances, nodesets and clamp diodes on the integrator did not
help.

The cause was the series stacks of short units in the servo OTA: the 1:100 output stacks at 57 pA and the
11-unit tail stack at 11 nA. Their inner nodes float whenever a Newton step turns a stack off. Widening the
output devices or replacing each stack with one long device made the failing samples converge.

Fix, in two steps:

1. The sign-off options carry rshunt=1e14, 10 fS from every node to ground. On a failing injector sample
   this moved one output by 0.8 mV (1e13 moved it by 7 mV). It cured most samples but not all.
2. The OTA now uses single devices: the output devices are one 1u/60u unit each against diodes of 100 such
   units, and the tail is one 1u/110u device (11.4 nA at tt, Gm_ota 1.77 nS against 1.83 before). With both,
   every sample of the trim and injector benches converged at tt and the trim bench at cold_high.

The servo's sensitivity to femtoamp leakage is a property of the design, and it is kept in mind for the drawn
servo.

Even then, a fresh operating point after a step of the trim or code pins failed now and then (2 of 20 trim
samples in one CI run), because ngspice starts each such point over with gmin stepping. The trim and injector
benches therefore take one operating point and step their pins in a transient, as a tester would: the trim code
every 20 us (the common mode settles in well under 5 us) and the injector codes 0, 1, 2, 4, 8, 16, 32 and 63
every 20 us. The injector figures agree with the old operating-point bench (bit 5 from 316.82 to 322.94 nA over
the same 20 samples). The injector transient uses the trapezoidal rule, because gear stopped on a time step
where five code pins switch together.

The trim transient also uses the trapezoidal rule: with gear, 7 of 20 samples stopped on a time step at
hot_low; with trap all 20 ran at tt, cold_high and hot_low (make review-trim). The injector transient then
stopped on code edges away from tt. That is closed now, with gear, by soft-start code edges and the chain-level
fixes described in `inj_corners.md`.

## Fresh operating points at slow_cold, this round

With the symmetric servo and the reworked injector, the trim bench (loop as the source, test low) found no
operating point for 5 of its 20 fixed-seed samples at slow_cold: dynamic and true gmin stepping, source
stepping and the transient operating point all failed, the last with NaN on every node. Every sample at the
other corners converged, as did all 100 samples of the inj bench (test high). Two findings so far, from
op-only copies of a failing sample's deck (plain ngspice):

1. The same sample converges with the injector removed, and it still fails with the servo removed or with the
   first cut's injector in place. With test low, the node between the injector's bus switch and the isolation
   switch in lm_stage1 was held only by the two switches' leakage, femtoamps at -40 C. Two PMOS switches now
   hold that node at dump while test is low (a T-switch). That cured sample 1 and left 4 of 20 failing.
2. rshunt=1e13 in place of 1e14 left 1 of 20 failing. We keep 1e14, because a user's simulation will not have
   our options, and list the row as open.

The count over the whole sign-off's sampled runs is in `doc/review/opcount.txt` (`make review-opcount`).
