# Lost operating points: the HBT self-heating network (mended) and what remains (open)

## Failure

At single corners and mismatch samples, ngspice found no operating point for the chain. Direct iteration,
both gmin steppings, source stepping and the transient operating point all failed. Every such run printed the
kit's "The temperature limiting function received NaN" message first. Then every node was NaN. These losses
were:

- the trim bench at slow_cold sample 19 and cold_high sample 3;
- the inj bench at slow_cold samples 9 and 19;
- the vcetrim bench at fast_hot;
- the model bench's block decks at slow_cold and cold_high;
- the noise, power and psrr operating point at the smos_hot_low crossing.

Nodesets, other solver starts, rshunt, gmin, pivot tolerances and dummy tie-offs only moved the failures from one
sample to another (`op_convergence.md`, `model_block_runs.md`).

## Cause

The NaN comes from the kit's self-heating network in the npn13G2 model. Each device has a thermal node whose
voltage is its temperature rise: `rth = selft * 3.26 kK/W * (4/Nx)^0.9`.

- The plain operating point at tt, with self-heating on, was run op-only (`build/nan/v/A_asis`). Its direct
  Newton iteration printed the message.
- Every run of the last whole sign-off printed it in its direct iteration too, good runs included. Their
  dynamic gmin stepping then recovered.
- A single npn13G2 shows the message when its base is driven hard, with the collector grounded. The test was
  10 kohm from 3.3 V into the base (`build/nan/m/d5.sp`). With 100 kohm or more, or with 1 kohm in the
  collector, the message did not appear.
- With `selft=0` on that device the message did not appear.

A Newton iterate far from the solution can give a device a large negative dissipation. Its temperature rise can
then take the absolute temperature below zero, and the temperature-scaled model terms become NaN. At -40 C less
of a swing is needed, which fits with most failures being cold.

In ngspice the limiting function replaces a NaN temperature with 0 only the first time in a process. From then
on a NaN passes through. A fallback that meets the same state again therefore fails on NaN every time.

## Size of the effect that the network models

The temperature rise of every HBT was taken from the thermal nodes of the operating point with self-heating on.
These are op-only copies of the last whole sign-off's noise decks (`build/nan/sh.py`, runs `build/nan/v/sh_*`).

| corner | HBTs | largest rise | device |
|---|---|---|---|
| tt | 156 | 0.083 K | lm_bias XQa (Nx=1, delta-VBE cell) |
| slow_cold | 156 | 0.093 K | lm_bias XQa |
| fast_hot | 156 | 0.075 K | lm_bias XQa |
| hot_low | 156 | 0.076 K | lm_bias XQa |
| cold_high | 156 | 0.093 K | lm_bias XQa |

For XQa, 0.093 K is about 0.2 mV of VBE against the cell's 54 mV delta-VBE. That is under 0.4% of the PTAT
current. The matched pairs sit at equal rises. The thermal time constant, rth times cth, is a few nanoseconds,
so a transient adds no thermal memory at the chain's frequencies.

## Fix

Every npn13G2 in the IP now has `selft=0`, the kit's own instance switch for the self-heating network. The
drawn first stage is simulated from Magic's extraction with the same switch added to each of its 116 HBT
instances. `layout/lm_stage1/sim_netlist.py` (`make netlist`) writes that netlist, and `signoff/laumag.toml`
names it as the cell's `extracted` netlist. LVS of the drawn stage and the configuration of the drawn block
(`signoff/lm_stage1.toml`) still use Magic's netlist unchanged.

A user who simulates the IP with self-heating on will meet the same NaN in the first iteration. The
datasheet says so.

## Runs that show the fix

Each failing run folder of the last whole sign-off was rerun with plain ngspice on the same deck, with
self-heating off in all 156 HBTs (`build/nan/rerun.py`, mode s156) and in the 40 schematic HBTs only (mode s40):

| run | as it was | s40 | s156 |
|---|---|---|---|
| inj slow_cold sample 19 | fails | fails | runs, no NaN message |
| inj slow_cold sample 9 | fails | fails | runs, no NaN message |
| trim cold_high sample 3 | fails | runs | runs, no NaN message |
| trim slow_cold sample 19 | fails | runs | runs, no NaN message |
| vcetrim fast_hot | fails | runs | runs, no NaN message |

Then `signoff sim signoff/laumag.toml trim --corner slow_cold` was run with the new netlists
(`build/sh/trim_sc`). All 20 samples ran, none printed the message, and each reached its operating point by
dynamic gmin stepping: out_cm -4.18 to +4.94 mV.

## What remains

The whole sign-off was run with the fix, `signoff run signoff/laumag.toml`, locally. The kit's NaN message no longer appears in any run. The operating point is still lost in
a few runs, though, most of them at slow_cold.

The first such run (log `build/sh/full1.log`) lost these runs: inj slow_cold samples 1, 14 and 20, the servo bench at slow_cold, the
model bench's injector deck at slow_cold, and the startup transient at cold_high (at 9.2 ms). The trim and
vcetrim runs that failed before now run. The total is about the same as before the fix, 6 runs against 7,
because other runs failed in their place.

The runs were read with `set ngdebug` (`build/opfix/var/dbg`, `i1_dbg`, `i2_dbg`). These are op-only copies
of the servo bench at slow_cold and the inj bench at slow_cold, samples 1 and 2. They show:

- The direct iteration drives stage 1's rsil loads far past their voltage range. The r3_cmc model warns
  about vmax, and the solution turns to NaN.
- Dynamic gmin stepping then starts cleanly. In the failing runs it stalls at a gmin of about 5.4e-7 S and
  ends there. The good sample 2 slows down near 5e-7, 7e-8 and 1e-9 S and gets through.
- True gmin stepping and source stepping then meet NaN again and fail.

So the gmin path of this circuit has folds: gmin levels near which the solution turns sharply. Whether a run
passes them depends on its mismatch draw and corner.

Findings on op-only copies of the failing decks:

| change | result |
|---|---|
| rshunt 1e12 in place of 1e14 | the two tested decks run; rejected, because 1 pS a node moves the outputs by tens of mV |
| every node given a nodeset at its own solution | direct iteration converges, no fallback |
| nodesets on the 53 chain-level nodes only | both tested decks run after dynamic gmin stepping |
| nodesets on one block's nodes, or on the bias lines or signal nodes alone | some decks run, others do not |
| nodesets from the tt solution, moved with vdd | 2 of 4 decks run |
| 1 pS on every node of one block | a different block cures each deck |
| ideal resistors in place of rsil, rppd and rhigh (model's injector deck) | the NaN stays |
| the model's injector deck at code 0 without lm_inj | no NaN, the operating point is found |
| the same deck with test low | NaN in the gmin path, but the operating point is found |
| KLU, pivtol 1e-13 or 1e-10, gmin 1e-10, noopiter, more gmin and source steps | no cure |

The dummy HBTs of the drawn stage are tied to gnd on all four terminals. The "singular matrix" warnings of the
failed fallbacks name their internal nodes. Leaving these dummies out of the simulated netlist cured four of the
five failing decks that were tried (`build/nan/dm`). The whole sign-off without them (log `build/sh/full2.log`) still lost
8 runs, though: ac, thd and trim sample 7 at slow_cold, inj slow_cold samples 2 and 16, the model bench's
injector deck at cold_high and its chain deck at slow_cold, and the startup transient at cold_high. So the
dummies stay, as Magic extracts them.

This is read as a fragility of the chain's gmin path at -40 C and the slow corner. The NaN in the model's
injector deck with test high points to lm_inj as one source of it. No circuit change has been found that cures
it, and the rows that it touches stay in `signoff/pending`.
