# Injector code edges reached the isolated buses with test low

With test low the isolation switches in lm_stage1 (XMip, XMin) are off, and lm_inj holds the nodes on their far
side (injp, injn) at dump through its hold switches. Its bus switches send the whole 640 nA of the ladder into
dump as well. dump is the emitter of the follower XQd in lm_bias, one VBE below vbase, with a 2 uA sink. The
node next to each isolation switch should therefore stay still whatever the code pins do. Once the steering
became make-before-break and the termination was split, it did not.

## What moved

The isolation bench (`benches/isolation.sp`) runs the whole chain with the loop across the input, test low and
trim at code 8, and toggles all six code pins between codes 0 and 63 at 1 kHz from 0.5 ms. Its post script
(`laumag/isolation.py`) takes the figures over 2 to 5 ms. We read more nodes of the same runs to find the
cause (signoff sim through `review/blocks.toml`, tt):

| Node | Peak to peak | Static level, code 0 and 63 |
|---|---|---|
| busp, busn (lm_inj) | 262 mV, 305 mV | 1.2886 V and 1.2905 V |
| dump | 158 mV | 1.2886 V at both codes |
| injp, injn | 154 mV | 1.2886 V at both codes |
| vbase | 0.43 mV | |
| inp | 0.41 mV | 1.2661 V |

The static levels do not depend on the code. Every volt of the swing comes from the code edges. A few
nanoseconds after each edge, dump dips by about 95 mV, overshoots by about 58 mV, and takes some 20 us to come
back. The hold switches copy this onto injp and injn. The two nodes move together, so the chain sees it as
common mode.

The charge comes from the steering switches. Every bit has a transmission gate to each bus, and the
cross-coupled NOR drivers move their gates in two steps. The first step turns on the PMOS to the new bus while
the NMOS to the old bus turns off (both take charge from the buses), and the second step turns off the old PMOS
while the new NMOS turns on (both give it back). With all six bits switching, the first step pulls both buses
and dump down, and the follower answers quickly. The second step pushes dump up, where only the 2 uA sink can
pull it back. The kick also reaches vbase through XQd's base, and the input's common mode follows vbase. We
checked the path with a diagnostic copy in which the hold switches went to an ideal 1.2886 V source. injp then
moved by only 0.62 mV, but dump, vbase and the input kept their kicks.

## Fix

With test low the code pins no longer reach the switch drivers. The first inverter of each code buffer is now a
NAND with testp (a new series NMOS, 0.6u/0.5u, and a new PMOS from vcc to codeNn, 1.2u/0.5u, the inverter's own
sizes). With test low codeNn is high and codeNb low, so the NOR pair drives gateNn low and gateNp high, and every
bit stays on busn as at code 0. The buses, dump and the hold nodes then carry a fixed current and stay at their
DC levels, about 22 mV above the input at tt, fast_hot and hot_low. With test high the NAND is an inverter, and
the ladder, switches and buses are unchanged. A latch hold (both NOR inputs low) would have been smaller, but its
operating point would not be unique.

## Results

Figures from the isolation bench (`signoff sim review/blocks.toml isolation --corner NAME -j 2`), nominal
devices, first stage extracted:

| Corner | injp pp before (mV) | after (mV) | input common-mode tone before (nV) | after (nV) | differential tone before (pA) | after (pA) |
|---|---|---|---|---|---|---|
| tt | 154.3 | 0.018 | 0.177 | 0.0025 | 0.0023 | 0.0056 |
| fast_hot | 188.7 | 0.051 | 0.091 | 0.0010 | 0.0028 | 0.0042 |
| hot_low | 116.8 | 0.062 | 0.015 | 0.017 | 0.0013 | 0.0032 |
| slow_cold | 121.3 | 0.0078 | 0.186 | 0.033 | 0.0002 | 0.0030 |
| cold_high | 194.5 | 0.0062 | 0.441 | 0.019 | 0.0053 | 0.0020 |

injn moves by the same amount as injp within 0.01 mV. The differential tone is the output's 1 kHz component
over the transimpedance at 1 kHz, fitted together with a slow polynomial drift. A plain Fourier integral reads
the servo's drift after the operating point (about 1.8 uV/ms at the output) as a tone of about 0.23 pA at tt, which
was the floor of the earlier figure. With nominal devices the chain is symmetric, so the common-mode kick
gives almost no differential tone, and both columns stay at the bench's numerical floor of a few fA. The same
deck with static code pins gives 0.0021 pA and 0.0052 nV at tt. At hot_low the common-mode figures are at
the floor before and after. Under mismatch the common-mode kick would convert to a differential tone, and
this bench samples no mismatch.

## Test mode unchanged

With test high the gated buffers give the same levels, so the injector delivers what it did. These runs use
`signoff sim signoff/laumag.toml BENCH --corner NAME -j 2`, 20 samples for inj:

| Run | Before | After |
|---|---|---|
| inj at tt, full scale | 625.13 to 635.09 nA | 625.13 to 635.09 nA |
| inj at tt, bit 0 | 9.8335 to 10.242 nA | 9.8335 to 10.242 nA |
| tran at tt, zt_tran and i_tone | 1.77362 mV/nA, 203.938 nA | 1.77362 mV/nA, 203.938 nA |
| noise at hot_low, in_max | 12.8896 pA/rtHz | 12.8896 pA/rtHz |

After the change, the inj bench gave full scale 628.06 to 635.22 nA and bit 0 9.873 to 10.234 nA at fast_hot
(19 of 20 samples), 625.48 to 634.71 nA and 9.862 to 10.223 nA at hot_low, 624.11 to 634.93 nA and 9.787 to
10.268 nA at slow_cold, and 624.76 to 635.59 nA and 9.802 to 10.283 nA at cold_high. fast_hot sample 13 finds no
operating point (dynamic and true gmin stepping and source stepping fail, ngspice names a stage-1 HBT). The same
sample fails in the same way with the injector as it was before this change, so the change did not cause it.
