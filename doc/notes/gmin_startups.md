# Lines that held the gmin path: three start-ups

## Failure

Every chain run needs dynamic gmin stepping, because direct Newton diverges on the whole chain at every corner.
At -40 C six runs of a release check lost their operating point (the servo bench and the startup bench's
reference `.op` at slow_cold, the model bench's injector block deck at slow_cold, and inj samples 1, 14 and 20
at slow_cold). The gmin path stalled near 5.4e-7 S in all of them. The gmin-path readings before this round are in
the review of the drawn stage's landing, "Lost operating points at slow_cold: what the gmin path shows".

A line that carries a current I and touches N nodes comes up only once gmin is below about I/(N V), because
ngspice puts gmin on every node, device-internal nodes included. A self-biased loop, or a line that has no feed
of its own until another line is up, then has a turning point on the homotopy even though the real circuit has
one state.

## Cause and fix

We read each failing case from op-only copies of its deck (`set ngdebug`, the sign-off's options), looking at the
gmin steps, and from runs with rshunt set to 1/g that show which nodes move fastest near a stall.

| Line | What held it down under gmin | Fix |
|---|---|---|
| servo bias line nc | self-biased (XMncf copies pbias, nc gates XMic); its only push was the 1u/200u pull-up XMnsu, a few hundred nA at slow_cold | XMnsu at 1u/20u |
| stage-1 cascode gate vcg | fed from pve, whose current comes from vbase through XQv; while vcg is low the pair saturates and its 64 base-collector junctions take vbase's feed | XMsu in lm_bias, 1u/4u from pve to ve with its gate on vcas |
| servo start-up detector (pa) | in operation the tail sits 0.12 V above rlow, at 85 C only about three times nVt; near the end of the gmin path the tail sags by tens of mV, the detector fires, and the aid has to turn off within the last gmin step, which is a fixed jump from 1e-12 S to rshunt's 1e-14 S | rlow 0.24 V below rhead (XRlw 88 kohm) |

The last one was found on inj sample 13 at fast_hot, which had lost its operating point once the first two were
in. There, dynamic gmin stepping reached 1e-12 S and the final step failed, which left NaN in the state for every
fallback after it. With rshunt at 1/g the solution showed the detector node pa at 3.28 V for g = 1e-11 S and 3.61 V
for 1e-12 S (3.618 V at the solution), with the tail 72 mV under its final level at 1e-11 S. A stronger threshold
device (1u/20u) or the wider window both let the deck pass, while 1% changes of the same two devices (XMth 1u/79u,
XMdb 10u/10.1u) left it failing, so the detector and not chance was the weak point. The stronger threshold would
have exceeded the detector's 11.4 nA and turned the aid off for good, so the window was widened instead.

## What the start-ups cost in operation

The figures below come from op-only copies of the power bench's deck (`signoff sim signoff/laumag.toml power` at
each corner, nominal devices, first stage extracted), with a 0 V source in series with XMsu, and from the power
bench at tt on this commit and on the one before the start-ups.

| Change | Operating effect |
|---|---|
| XMnsu 1u/20u | always on; supply power at tt 10.895 mW against 10.883 mW (3.6 uA more); nc rises from 1.68 to 2.05 V and ibservo from 0.76 to 1.06 V at tt |
| XMsu | 0.17 nA at tt, 0.055 nA at fast_hot, 0.11 nA at hot_low, 1.41 nA at slow_cold and 6.61 nA at cold_high, against the 30 uA of pve |
| XRlw 88 kohm | the aid stops when the tail is 0.24 V under rhead instead of 0.12 V; at fast_hot pa now sits 0.5 mV under vcc, against 12 mV in sample 13 before |

XMnsu is a supply path into nc. nc only sets the cascode level of the servo's bias sink (XMic), so ripple on it
reaches the tail through the sink's output resistance alone.

## Results

- op-only copies at slow_cold, first stage extracted: all 20 inj samples, the servo deck and the startup deck
  complete dynamic gmin stepping. In the range 3e-8 to 2e-7 S, where the two stalls were, the tightest
  successful step is 2.8% (inj sample 7); it was under 0.1% in 7 of 20 inj samples before.
- `signoff sim signoff/laumag.toml inj --corner slow_cold` and `--corner fast_hot`: 20 of 20 samples each.
  servo at slow_cold: 89.58 deg. startup at all five corners: reached in 12 to 16 us. model at slow_cold:
  zt_err 0.110 dB with all its block runs.
- The whole sign-off's count is in `doc/review/opcount.txt`.

## Still marginal, not mended

Every slow_cold deck takes 30 to 50 very small gmin steps (down to 0.08%) between about 3e-10 and 1e-9 S. The
rshunt scan shows the injector's M-2M ladder coming up there leg by leg: 640 nA feeds about 130 nodes, so the
line rises only when gmin is below about 640 nA / (130 x 2 V). Every deck crosses it. A start-up on the ladder's
top line would have to switch off within a few tens of mV of the line's level to stay below the 10 nA LSB's
accuracy, which is the same switching inside the homotopy that the servo detector showed, so it is left as is
and watched in the operating-point counts.
