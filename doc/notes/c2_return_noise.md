# Noisy current returns into c2

The PMOS sources that return the 40 uA level-shift current into c2p and c2n were short copies of the pve master
(W = 160 um, L = 4 um, no degeneration). In the per-device noise run (make review-noise, schematic) each gave
2.7 pA/rtHz at the input at tt and 3.1 at hot_low at 200 Hz, the largest MOS terms in the chain.

A first repair with L = 10 um and 0.25 V of degeneration ran out of headroom at 2.97 V: the copies left
saturation and the hot_low transimpedance fell from 1.34 to 1.07 mV/nA (signoff sim ac at hot_low).

Fix: a new master line (pls in lm_bias) is fed from a copy of the nls master, so each return follows its sink,
and the copies are W = 400 um, L = 5 um with 0.15 V of rppd degeneration. The input noise at 200 Hz went from
10.58 to 9.95 pA/rtHz at tt and from 13.41 to 12.76 pA/rtHz at hot_low, and the hot_low transimpedance is back
at 1.34 mV/nA.
