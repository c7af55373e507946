# Power-up put up to 2.65 V collector-emitter on the bias followers

## Failure

The startup bench (vcc, the 10 uA reference and trim3 ramp from zero in 10 us, loop across the input, test low)
only judged whether the outputs reached their operating point. Once it saved every npn13G2 terminal and printed
the largest collector-emitter voltage through the run, the new project row startup_vce (at most 1.5 V at every
corner) failed on the circuit as it stood: 2.209 V at tt (`signoff sim signoff/laumag.toml startup --corner
tt`, first stage extracted). A copy of the same deck cut to 60 us and run with plain ngspice at each corner gave:

| Corner | Largest VCE | Device | Most negative VBE |
|---|---|---|---|
| tt | 2.209 V | bias qv (XQv) | -2.09 V, XQd |
| slow_cold | 2.065 V | bias qv | -1.99 V, XQd |
| fast_hot | 2.047 V | bias qv | -1.94 V, XQd |
| hot_low | 1.918 V | bias qv | -1.79 V, XQd |
| cold_high | 2.652 V | bias qv | -2.54 V, XQd |
| tt at 2.97 V and 85 C | 1.776 V | bias qv | -1.72 V, XQd |

XQy in lm_stage1 (the cascode-gate stack's follower) reached 1.876 V at tt and 2.304 V at cold_high in the same
runs. Every HBT that hangs from vbase with its collector one drop below vcc (XQv, XQd, XQy) was exposed.

## Cause

vbase stayed near one VBE for most of the ramp. With vcg low, the stage-1 cascodes are off and the input pair
sits in saturation, so its 64 base-collector junctions take vbase's whole 30 uA feed. vcg is fed from pve
through XMpm, and pve carries only XQv's current, which needs vbase. The loop let go only once the few
microamps that XQv drew with its emitter near 0.1 V had charged vcg, 9.5 us into the ramp at tt and at its end
at cold_high. Meanwhile pve followed vcc through the gate capacitance of every pve-gated PMOS, so XQv's
collector sat one subthreshold VSG under vcc with its emitter near ground. The dump node's sink took its gate
from nve, a pve mirror, so the injector ladder (test low) lifted dump to 2.9 to 3.4 V over a base under 1 V.

## Attempts

All on copies of lm_bias. Figures are the largest VCE at cold_high in the 60 us deck unless noted.

| Change | Result |
|---|---|
| A switched aid: 1 x iref drawn from pve until an NMOS on ev pulls its switch gate down | 1.539 V (XQv); pve's gate capacitance (about 16 pF) takes the 5 uA for microseconds |
| The same with 4 x and 8 x iref | 1.479 V and 1.948 V on the stage-3 pair: pve driven past its operating current turns on stage 3's PMOS loads before its tail and level shift |
| 2 x iref, dump sink gated by iref | 1.50 V on XQd: dump pulled low under a low vbase leaves XQd's collector one VGS under vcc across it |
| XQd diode-connected onto vbase | VE 28 mV low at every corner, because XQd's current then comes out of vbase's feed (and would move with the ladder current between test low and high); dropped |
| 2 x iref through XRcv, the dump sink switched by the aid, a base-collector clamp from dump to vbase | 1.367 V (XQy) at 10 us in `signoff sim` at every corner, but `make review-ramps` lost 9 of 30 runs (ramps of 20 us to 1 ms) to "Timestep too small", with NaN on inp after a failed Newton step. Most stops fell where the aid let go, and the old circuit ran the same nine decks through. A capacitor on the switch gate, or the aid drawn from pve, still left three or four of the nine stopping; dropped |
| A source follower from pve onto ev with its gate on vcas, and the dump sink gated by iref | 1.358 V (XQd); all nine decks ran; kept |

## Fix

XMsa, an NMOS from pve to ev with its gate on vcas, lifts ev to about one VGS under vcas as soon as the
reference is up. Its current runs through XRv and the PMOS diode, so pve, its mirrors and the cascode-gate line
come up with the reference, and vbase follows within the ramp. Because it feeds the same resistor as XQv, pve
never carries more than VE/XRv, and there is no switch-over: once vbase is up, ev sits at VE and XMsa is
subthreshold, taking 1 nA (fast_hot) to 0.3 uA (cold_high) of XQv's 30 uA emitter current. The dump sink XMnd
now takes its gate from iref (2 uA, a fifth of the iref diode), so it holds dump down from the start of the
ramp.

In operation pve and every node of the chain stay within 2 mV of the old circuit at all five corners (60 us deck
at 40 us, nominal devices), except dump, which moves by -6 to +4 mV because its sink is now an exact iref copy.
The aid lifts ev before vbase, so XQv's emitter-base junction sees up to 0.65 V reverse at power-up.

## Results

`signoff sim signoff/laumag.toml startup` (nominal devices, first stage extracted):

| Corner | startup_vce | Device | Most negative VBE | Reached |
|---|---|---|---|---|
| tt | 1.193 V | bias qd | -0.572 V, XQv | 12.9 us |
| slow_cold | 1.191 V | bias qd | -0.618 V, stage-1 replica | 14.0 us |
| fast_hot | 1.299 V | bias qd | -0.517 V, XQv | 11.8 us |
| hot_low | 1.065 V | stage2 pair | -0.444 V, XQv | 12.4 us |
| cold_high | 1.358 V | bias qd | -0.647 V, XQv | 13.2 us |

XQd's figure at fast_hot is its static level. The 60 us deck gave 1.049 V at tt at 2.97 V and 85 C. A copy of
it with vcc, iref and trim3 switched off for 200 us and back up in 10 us gave the same largest VCE as the first
power-up at all five corners, and the same operating point after each.
`make review-ramps` (`doc/review/ramps.txt`) runs the startup bench with ramps of 8, 9, 10 and 20 us, 100 us
and 1 ms at every corner. All 30 runs reach the operating point. From 9 us up the largest VCE stays within
1.5 V (worst 1.460 V, XQd at cold_high and 9 us), and from 20 us up within 1.30 V. An 8 us ramp gives
1.593 V on XQd at cold_high, so the datasheet asks for 10 us or longer.

At the eight crossings of `review/blocks.toml` the 60 us deck gave at most 1.462 V (XQd at fmos_cold_high), and
XMsa carried 0.2 to 51 nA in operation. `make crossings` itself was not rerun.

## Still open: stage 3 under mismatch

`make review-startup` (20 mismatch samples at tt and at cold_high, `doc/review/startup.txt`) prints the same
figure for each sample. At tt the largest is 1.223 V. At cold_high 19 samples stay at 1.499 V or less, but
sample 3 puts 1.557 V on the stage-3 pair 7 us into the ramp (vcc at 2.41 V): the input offset has already pushed
the outputs 0.77 V apart, the cut-off side's collector sits near vcc, and its emitter is still low because the
level shift is coming up. A 1 ms copy of that sample's deck with the earlier lm_bias (XMsa kept as an
inert device with its gate on gnd, so that the mismatch draws stay the same) gave 1.522 V on the same device,
so the fault was there before and was hidden behind XQv's 2.66 V. It stands in `signoff/pending`
(startup_vce_mismatch).

## A code edge in the injector bench

Adding XMsa to lm_bias shifts the mismatch draws of every instance after it, so each sample number of the
sampled rows is a new chip. In the first whole sign-off with the aid, two inj samples at cold_high (3 and 5)
stopped with "Timestep too small" 4 ns into the edge from code 32 to code 63, where five code pins rise
together. The same two decks with the earlier lm_bias (XMsa kept with its gate on gnd, so that the draws stay
the same) stopped at the same point, so the aid is not the cause. A 2 pF capacitor on vcas, iref, ev or ibinj
did not help either. Each edge of the bench now opens with a 0.02 ns segment to 0.2% of its swing ahead of the
existing 0.1 ns segment to 1%. With that change all 100 samples (20 at each corner) ran, and the figures of the
samples that ran before are the same to six digits.
