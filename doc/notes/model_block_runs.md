# Operating points of the model's block runs

The model bench (`laumag/model_bench.py`) simulates each block with its bias in a deck of its own: the servo with
the first stage, the first stage fed with the servo's current, stages 2 and 3 driven at the first stage's
collector level, and the injector with its buses held at VE. The figures below are from `signoff sim
signoff/laumag.toml model` with nominal devices, first stage extracted, other blocks schematic.

## Bias without its load

The first decks held lm_bias without the first stage. vbase then had only qv's and qd's bases to hold it, so it
rose, and with it every current taken from VE/rppd (pve 2.219 V against 2.169 V in the chain at hot_low, nls
1.719 V against 2.046 V). The model's transimpedance came out 1.28 dB below the chain's at hot_low and the
injector's full scale 8.6% low. Every block deck now carries the first stage as the bias's load, with the loop
across its input as in the chain, and the model then agrees with the chain within 0.09 dB at hot_low and 0.12 dB
at tt.

## Operating points that fall back to a transient one

At slow_cold, fast_hot and cold_high one block deck or another finds no operating point: the direct iteration,
gmin stepping and source stepping fail, and ngspice falls back to a transient operating point, which the bench
refuses. The log shows the kit's HBT model reporting a NaN in its temperature limiting function at the start of
the gmin stepping. From there every fallback of the same run starts from NaN and fails, so nothing in the circuit
collapses. Which deck fails changes with small changes that leave the circuit's solution where it was: the order
of the subcircuits in the netlist, a 10 ohm loop across an unused input, whether the first stage's dummies are
floating, tied to gnd or tied to ve. The same happens to some mismatch samples of the chain's trim and injector
benches at slow_cold (`op_convergence.md`).

What was tried:

| Change | Result |
|---|---|
| nodesets from the chain's own operating point in every block deck | tt, slow_cold, hot_low and cold_high failed, only fast_hot ran |
| restarting a failed deck with `noopiter`, longer gmin and source stepping, or both | the same decks failed from every start |
| `rshunt=1e13`, `gmin=1e-10` in a failing deck | one of three decks ran, the others did not |
| dummies removed, or tied to ve | one deck ran that had failed, another failed that had run |

Since no restart helped and each failing start costs minutes of transient operating point, the bench runs each
deck once and stops on the first that falls back to a transient operating point. It never takes a figure from
such a run. The row model_zt stands in the pending list for the corners where a block deck fails.

## Since selft=0

Every HBT in the IP now has the kit's self-heating network switched off (`selfheat_nan.md`). The NaN message is
gone. In the local sign-off run after the change (log `build/sh/full3.log`), the block decks ran at tt, fast_hot,
hot_low and cold_high, where model_zt is 0.124, 0.141, 0.088 and 0.169 dB. At slow_cold the injector's deck
(test high) still finds no operating point at code 0. Its gmin stepping meets NaN near 5.6e-9 S. Without lm_inj
the same deck converges with no NaN, and with ideal resistors in place of the kit's it still fails
(`build/nan/dm/mi`). This remains open.
