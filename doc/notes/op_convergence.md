# Operating points lost with the servo closed

The NaN in the HBT model's self-heating, which most of the runs below report, is traced and removed in
`selfheat_nan.md`; what remains open is described there.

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

## Injector switches as transmission gates

The injector's bus and dump level is about 1.3 V at slow_cold. Every switch on that level (steering, dump and
hold) was a PMOS with its gate at ground and its body on vcc, which is barely on at 1.3 V and off below it once
the body effect is counted. A Newton iterate that took a bus or a leg output low therefore left it with only the
ladder's current sources and femtoamp leakage. On a failing sample (trim bench, slow_cold sample 1, op-only copy
in plain ngspice), a wider dump PMOS or the switch bodies on top did not help, while a nodeset on busp and busn
alone, at the solution or at 2 V, made it converge, and so did an NMOS in parallel with each dump switch.

Each steering, dump and hold PMOS now has an NMOS in parallel. The dump and hold NMOS take testn. A steering NMOS
takes the gate of the other side's PMOS, so in steady state it is on with its own PMOS, and at a code edge it opens
before that PMOS closes, so the leg keeps its PMOS path. The new devices are placed last in lm_inj, so the mismatch
draws of the others stay as they were and the runs below compare the same samples.

All runs are schematic apart from the extracted lm_stage1, with the sign-off options (rshunt=1e14).

| Run | lm_inj | trim, slow_cold, samples with no fresh operating point |
|---|---|---|
| `build/opfix/base2` | PMOS switches | 3 of 20 (samples 1, 16, 19) |
| `build/opfix/fix3` | NMOS halves | 1 of 20 (sample 19) |

The inj bench at slow_cold (test high) did not get better: 2 of 20 samples failed with the PMOS switches
(`build/opfix/sc_inj_base`, samples 12 and 16) and 3 of 20 with the NMOS halves (`build/opfix/sc_inj`, samples 2, 6
and 9). Both of these runs had the first stage's dummies tied to ve for a while, a change that was since undone.
The whole local release run with the NMOS halves and the dummies on gnd lost 2 of 100 trim samples (slow_cold
19, cold_high 3) and 2 of 100 inj samples (slow_cold 9 and 19), and the vcetrim bench at fast_hot
(`doc/review/release.txt`). In every failing run the direct Newton iteration fails at slow_cold even on good
samples, and nearly any small change rescues one sample and loses another, which points to a fragility of the
whole chain at -40 C (and to the NaN that `startup_cold_nan.md` describes) rather than to one node. The isolation
switches in lm_stage1 (XMip, XMin) are PMOS only on the same 1.3 V level; an NMOS half on each needs a complement
of isolate and a change to the drawn stage, and was not tried.

Sample 19 still fails with lm_inj replaced by a source on isolate and 1 Mohm from each bus pin to dump, so its
cause lies outside lm_inj and is open.
At tt the figures did not move: inj i_bit0 10.039 against 10.038 nA and i_fs 630.99 nA in both
(`build/opfix/tt_inj_base`, `build/opfix/tt_inj`), trim cm_err 4.182 mV in both (`build/opfix/tt_trim_base`,
`build/opfix/tt_trim`).

Note that which samples fail shifts with any change that moves the mismatch draws or the drawn stage 1, so a
count should be compared only between runs with the same draws. The stage-1 layout change that grounds the dummies
came between two runs with the old injector, and the count went from 5 (samples 1, 2, 7, 15, 16,
`build/opfix/base`) to 3 (`build/opfix/base2`).

The injector bench at slow_cold (test high) does not improve. With the grounded dummies and the old injector 2 of
its 20 samples found no fresh operating point (samples 12 and 16, `build/opfix/sc_inj_base`), and with the NMOS
halves 3 of 20 (samples 2, 6 and 9, `build/opfix/sc_inj`). Over both benches the count goes from 5 to 4, and the
samples that fail move. We read this as a chain-level fragility of the homotopy at -40 C that no single injector
node explains. The bus mechanism above is real (a nodeset on two nodes decides sample 1), but it is one of several,
and the remaining samples are open.
