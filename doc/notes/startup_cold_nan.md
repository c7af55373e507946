# Power-up stops on a NaN at the cold, high-supply corners (mended in the transient)

The startup bench (vcc, the reference and the pins ramp from 0 in 10 us with uic, 1.5 s at a 2 ms maximum step)
stops with "Timestep too small" at fmos_cold_high (ff MOS, wcs passives and HBT, -40 C, 3.63 V) and in 14 of 20
mismatch samples at cold_high. The instance named in the message changes from run to run (XQ3, XQv, XQd, XQa and
XQb1 in lm_bias, but also stage-1 and stage-2 devices), so it says where the solver gave up and not what went
wrong. All figures here are from the schematic chain with the first stage extracted.

## What the runs show

With every node saved, the last accepted point is a clean operating point. A `show` of the HBTs after the stop
gives NaN for every device (samples 5 and 12), and with `set ngdebug` ngspice reports the node solution as NaN. The kit's "temperature
limiting function received NaN" message comes from the same NaN. So one failed Newton attempt leaves a NaN in the
solution, and every retry at a smaller step starts from it until the step reaches its floor. Nothing in the
circuit collapses before the stop.

The stops fall into two groups.

| Group | Runs | When | What moves at that moment |
|---|---|---|---|
| servo release | fmos_cold_high nominal, cold_high samples 5, 7, 8, 10, 11, 15, 18, 19, 20 | 8.5 to 11.1 ms, on steps near 1 ms | the servo tail crosses rlow and the start-up aid turns off (pa rises from 2.9 V toward vcc) |
| early ramp | cold_high samples 6, 12, 13, 14, 16 | 1 us to 0.6 ms | the bias and servo are still coming up |

In the first group the integrator common mode is still slewing when the aid lets go. At fmos_cold_high vintp and
vintn climb from 0.57 V at 20 us to 1.9 V at 12 ms, driven by the aid copies, and the tail follows them up to
rhead. The whole slew takes about 11 ms, so the aid releases when the solver is already taking 1 ms steps. We
checked this timing at fmos_cold_high and in sample 5, and the other samples of the group stop in the same window.
A diagnostic copy of the fmos_cold_high run with a 20 us maximum step runs through the release (to 30 ms) without
a glitch.

## What was ruled out

| Change, in a diagnostic copy | Result |
|---|---|
| self-heating off (`selft=0`) on the lm_bias HBTs, 20 samples at cold_high | still 14 of 20 stop, same times |
| self-heating off on every HBT, cold_high sample 12 | stops at 1.036 us as before |
| pivtol back to 1e-13, cold_high sample 12 | stops at 1.036 us as before |
| no rshunt, cold_high sample 12 | stops at 1.036 us as before |
| itl4 = 60, fmos_cold_high | stops at 11.1 ms as before |

Self-heating off on the lm_bias HBTs let fmos_cold_high run, but the 20 samples show that this was a changed step
sequence and not a cure. The lead's new XRcv (9.9 kohm) moved the sample stops around (the earlier record had
15 of 20 stopping near 9 ms), which points the same way.

## Runs

| Run | Command | Result |
|---|---|---|
| x1 | `signoff sim review/blocks.toml startup --corner fmos_cold_high --samples 0 --out build/powerup/x1` | stop at 11.11 ms |
| m1 | `signoff sim signoff/laumag.toml startup --corner cold_high --samples 20 -j 2 --out build/powerup/m1` | nominal reached (0.018 ms), 14 of 20 samples stop |
| m2_selft | as m1 on a copy of the cells with self-heating off in lm_bias | 14 of 20 samples stop |

The diagnostic decks (all nodes written, fine step, `show` after the stop) are in build/powerup/d1, d2, s5 and
s12. No fix has been found yet, so lm_bias is unchanged.

## Fix

The stops came where the solver took steps of about 1 ms: at the servo's release, and early in the ramp. The
startup bench now has a pulse source on a node of its own, 1500 pulses of 20 us. The solver puts a time point at
each pulse edge, so the first 30 ms run on steps of about 10 us or less. After the marks the 2 ms maximum step
holds again, and the run to 1.5 s still takes minutes. The circuit is unchanged, and the ramps of vcc, the
reference and the pins are as before. The check above had already shown the mechanism: a 20 us maximum step ran
through the release at fmos_cold_high.

The same change came with the kit's self-heating network off in every HBT (`selfheat_nan.md`). The earlier row
"self-heating off on every HBT, sample 12" above missed the drawn stage's HBTs: its extracted netlist writes
`npn13g2` in lower case. A rerun of that deck with all 156 HBTs off still stopped at 1.036 us
(`build/nan/r/s156`), so the statement stands.

| Run | Command | Result |
|---|---|---|
| nominal | `signoff sim signoff/laumag.toml startup --corner cold_high --samples 0 --out build/sh/su_ch` | reached, 0.018 ms |
| review | `REVIEW_JOBS=8 make review-startup` (`doc/review/startup.txt`) | tt: 20 of 20 reach, 47 to 749 ms; cold_high: 19 of 20 reach, 33 to 675 ms |

At cold_high, sample 3 gives no figure. Its reference operating point (the bench's `op`, before the transient)
is not found, which is the fragility at -40 C that `selfheat_nan.md` describes. In the local sign-off run with the
marks, the nominal startup bench at slow_cold failed the same way, in its reference operating point, while the
bench had reached the operating point at slow_cold in the run before the marks. Both stay open in
`signoff/pending`.
