# Laumag datasheet

Laumag is a low-input-impedance VLF current preamplifier IP for a magnetic-loop receiver chip on IHP SG13G2. The
loop connects straight to the emitters of a common-base npn13G2 pair with rsil loads and emitter resistors, and two
more resistor-loaded npn13G2 stages turn the loop current into a differential voltage of about 1.8 mV/nA around
mid-supply. A DC servo (an OTA-C integrator driving a degenerated PMOS transconductor into the first-stage
collectors) sets the low corner near 20 Hz and nulls the offset that the loop's DC short puts across the input. A
6-bit current-steering DAC injects a known test current, and a 4-bit static trim centres the output common mode.
The IP has no clocked logic.

```
   loop   +--------------------------+   +------------------+   +------------------+
 inp o--->| lm_stage1: CB npn pair,  |-->| lm_stage2: npn   |-->| lm_stage3: shift,|--o outp
 inn o--->| rsil RL and RE, cascodes |c1 | pair, PMOS trim, |c2 | degenerated pair,|--o outn
          | clamps, isolation sw.    |   | Miller caps      |   | emitter followers|
          +-----^-------------^------+   +--------^---------+   +--------+---------+
                | injp/injn   | i_servo           | trim[3:0]            |
          +-----+-----+   +---+--------------------------------------v---+
 code --->|  lm_inj   |   | lm_servo: 1/10 attenuator, OTA-C integrator,    |
 test --->| M-2M DAC  |   | PMOS transconductor                              |
          +-----^-----+   +--------------------------------------------------+
                |     lm_bias: mirrors of iref, VE reference, VE/rppd currents
 iref ----------+
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 3.3 V +-10% | single supply |
| inp, inn | in | about 1.25 V DC | loop terminals, the first-stage emitters |
| outp, outn | out | vcc/2 DC | differential output, 1 Vpp differential linear swing |
| iref | in | about 0.87 V | 10 uA reference current sunk by the IP |
| test | in | 3.3 V CMOS | 1 connects the injector to the input, 0 isolates it |
| code[5:0] | in | 3.3 V CMOS | injector code, bit n steers 10 nA x 2^n to inp (1) or inn (0) |
| trim[3:0] | in | 3.3 V CMOS | static output common-mode trim |

## Operating conditions

| Parameter | Range |
|---|---|
| supply vcc | 2.97 to 3.63 V |
| supply ramp from zero | 10 us or longer, with the reference current rising alongside |
| junction temperature | -40 to 85 C |
| reference current into iref | 10 uA |
| source | a loop of 10 ohm in series with 100 mH across inp and inn |
| output load | the next stage's input, 10 pF from each output to gnd and 20 kohm across the pair |
| control pins | static CMOS levels, driven through about 1 kohm |

## Electrical characteristics

All figures come from the local release check of 2026-12-24, `signoff run signoff/laumag.toml --release`
(recorded in `doc/review/release.txt`, SIGNOFF PASS), at the five corners of the specification: tt (tt, 3.3 V,
27 C), slow_cold (ss, 2.97 V, -40 C), fast_hot (ff, 3.63 V, 85 C), hot_low (ff, 2.97 V, 85 C) and cold_high (ss,
3.63 V, -40 C), with the passive and HBT corners of the specification. The first stage is simulated from its
extracted layout (capacitance only, with the input wiring's resistance at the top level) and every other block
from its schematic. Rows marked with samples ran 20 fixed-seed mismatch samples at each corner, and every sample
ran. The noise figures are from ngspice `.noise` with the loop as the source.

| Parameter | Condition | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|---|
| Input-referred current noise | 200 Hz to 30 kHz, loop as source | at most 16 pA/rtHz | 12.89 (tt 10.12) | hot_low, at 200 Hz | `.noise`, stage 1 extracted |
| Input-referred current noise | 1 kHz (stretch) | at most 12 pA/rtHz | 5.91 | hot_low | `.noise`, stage 1 extracted |
| Transimpedance | 1 kHz, through 10 Mohm | at least 1.0 mV/nA | 1.351 (tt 1.818, cold_high 2.181) | hot_low | ac, stage 1 extracted |
| Low -3 dB point | through 10 Mohm | below 50 Hz | 36.7 (tt 19.7) | cold_high | ac, stage 1 extracted |
| Phase at the low -3 dB point | through 10 Mohm, servo closed | 30 to 60 deg | 45.0 to 45.2 deg | all | ac, stage 1 extracted |
| High -3 dB point | through 10 Mohm | above 30 kHz | 278.3 kHz | hot_low | ac, stage 1 extracted |
| Differential input resistance | 1 kHz | at most 100 ohm | 84.4 (tt 51.9) | hot_low | ac, stage 1 extracted |
| Output common mode after trim | code chosen at each corner, 20 samples | within +-50 mV | -4.9 to +5.0 mV | cold_high | trim transient, stage 1 extracted |
| Trim step | adjacent codes, 20 samples | 5 to 15 mV, all of one sign | 8.69 to 11.45 mV | hot_low, fast_hot | trim transient, stage 1 extracted |
| Trim span | code 0 to code 15, 20 samples | at least 120 mV | 147.4 to 169.5 mV | hot_low | trim transient, stage 1 extracted |
| Differential output offset | trim code 8, 20 samples | none | -37.0 to +43.4 mV (sigma 18.0 to 22.9 mV) | cold_high | trim transient, stage 1 extracted |
| Injector full scale | code 63 against code 0, 20 samples | 598.5 to 661.5 nA | 624.1 to 637.2 nA | slow_cold, cold_high | inj transient, stage 1 extracted |
| Injector bit 0 | 20 samples | 9.5 to 10.5 nA | 9.76 to 10.30 nA | slow_cold, cold_high | inj transient, stage 1 extracted |
| Supply power | typical | at most 16 mW | 10.90 mW | tt | power bench, stage 1 extracted |
| Largest VCE of any npn13G2 | clipped sine and 2 mA input impulse | at most 1.5 V | 1.367 V | slow_cold | vce transient, stage 1 extracted |
| Largest VCE at the end trim codes | clipped sine | at most 1.5 V | 1.476 V | cold_high | vcetrim transient, stage 1 extracted |
| Largest VCE through power-up | vcc from 0 in 10 us, nominal devices | at most 1.5 V | 1.358 V | cold_high | startup transient, stage 1 extracted |
| First-stage emitter level | | at least 1.1 V | 1.212 V | cold_high | vce transient, stage 1 extracted |
| Transimpedance in test mode | codes 16 and 48 at 1 kHz | at least 1.0 mV/nA | 1.328 (tt 1.774) | hot_low | tran, stage 1 extracted |
| Servo phase margin | loop broken at the servo's attenuator inputs | at least 60 deg | 89.3 deg | cold_high | servo ac, stage 1 extracted |
| THD | 1 Vpp differential output, 1 kHz (stretch) | at most -50 dBc | -49.2 dBc, missed (tt -55.4; fast_hot -49.9, missed) | hot_low | tran, stage 1 extracted |
| Supply rejection | 1 kHz, nominal devices | at most 10 mV/V | 0.0077 mV/V | cold_high | psrr ac, stage 1 extracted |
| Supply rejection | 1 kHz, 20 samples at tt | none | 2.0 to 112 mV/V, median 20 | tt | psrr ac, stage 1 extracted (`make review-psrr`) |
| Power-up | vcc from 0 in 10 us, nominal devices | reaches the operating point | reached in 12 to 14 us | all | startup transient, stage 1 extracted |
| Power-up | the same, 20 samples | none | reached in 49 to 584 ms at tt and 30 to 524 ms at cold_high, 20 of 20 each | tt, cold_high | startup transient, stage 1 extracted (`make review-startup`) |
| Largest VCE through power-up | the same, 20 samples | at most 1.5 V | 1.223 V at tt; 1.557 V at cold_high, missed in 1 of 20 | cold_high | startup transient, stage 1 extracted (`make review-startup`) |
| Model against the chain | transimpedance at 1 kHz | at most 0.5 dB | 0.169 dB | cold_high | model from block runs |

The THD stretch row is missed at hot_low and fast_hot by under 1 dB. The output offset has no limit in the
specification, but a DC-coupled next stage must allow for it; it comes from the servo, whose next revision
addresses it.

**Simulating the IP.** Every npn13G2 in the IP's netlists, the drawn first stage's included, carries `selft=0`,
the kit's switch for the HBT self-heating network. No HBT in the chain rises by more than 0.093 K in its
operating point at any corner, with self-heating on. With the network on, ngspice's first Newton iterate gave
NaN temperatures in every run, and at -40 C that lost operating points. A user who turns self-heating back on
should expect the same. Direct Newton iteration does not converge on the whole chain at any corner, so ngspice
reaches every operating point through dynamic gmin stepping. Three start-ups hold the bias lines up along that
path (`doc/notes/gmin_startups.md`), and no nodeset or initial condition is needed. The sign-off's options are
`method=gear reltol=1e-4 rshunt=1e14 pivtol=1e-15`.

## Transimpedance response

![Transimpedance](plots/response.png)

Through 10 Mohm (solid lines, the chain's ac bench) the response is flat from the servo corner to the upper
corner. The servo sets the low corner, at f_L = k (Gm_ota / C_int) Gm_t Zq / 2 pi, where k is the attenuator's 1/10,
Gm_t the transconductor and Zq the transimpedance from the first-stage collectors to the outputs. Zq, a
weak-inversion Gm_ota and 1/C_int all rise in the cold, so f_L is highest at cold_high. The upper corner is set by
the Miller capacitors of stage 2 across the first-stage load, about 1/(2 pi RL1 x 2 Cm (1 + A2)).

With the loop connected (dashed lines, from the model, current source across the loop) the loop's own inductance
takes the low corner: below about (R_loop + R_in) / (2 pi L), 100 Hz at tt, the loop current divides in favour of
the loop's own short and the response falls at 20 dB a decade. Above that the response equals the 10 Mohm one.

## Noise

![Input-referred noise](plots/noise.png)

The input-referred current noise is from `.noise` of the whole chain with the loop as the source and the
injector present and off. It is highest at the low end of the band, where the loop's impedance is smallest and
the input pair's collector shot noise acts as a voltage noise across it, and at hot_low, where the pair runs at
the least current. The review record `doc/review/noise.txt` (make review-noise) gives the contributions of every
device.

## Output common mode and trim

![Trim](plots/trim.png)

The output common mode is trimmed at the tester's own temperature and supply. The output offset in the table is
the one left after trim.

1. Set test low and leave the code pins at any static value.
2. With trim at 8 (1000), measure the output common mode, (outp + outn) / 2 - vcc/2.
3. Each trim step lowers the common mode by about 10 mV (8.7 to 11.5 mV over the corners and samples). Choose
   code = 8 + round(offset / step), limited to 0 to 15, and measure again. Step once more in the same way if the result is more than half a step
   from zero.
4. The code then holds the common mode within half a step (about 6 mV) of mid-supply, well inside the +-50 mV of
   the specification.

Code 0 puts the common mode 62 to 125 mV above mid-supply and code 15 puts it 35 to 94 mV below (all corners, 20
samples each), which covers the untrimmed spread of -20 to +38 mV at code 8. The sign-off holds every step between
5 and 15 mV and of one sign, and the span from code 0 to code 15 at least 120 mV, so a trim that does nothing or
steps the wrong way on one bit fails.

The trim moves the common mode only. The differential output offset at code 8 is -34.5 to +40.0 mV at tt (mean
-3.5 mV, sigma 20.7 mV) over 20 samples, and the widest at any corner is -37.0 to +43.4 mV at cold_high (sigma
22.9 mV). Nominal devices give under 1 mV. The offset is that of the servo's OTA times its attenuation of 10, and a
next stage coupled at DC must allow for it.

| Corner | Differential output offset, 20 samples (mV) | Sigma (mV) |
|---|---|---|
| tt | -34.5 to +40.0 | 20.7 |
| slow_cold | -36.2 to +42.9 | 22.6 |
| fast_hot | -32.5 to +38.2 | 19.6 |
| hot_low | -29.7 to +34.7 | 18.0 |
| cold_high | -37.0 to +43.4 | 22.9 |

(trim bench of the release check, stage 1 extracted.)

## Test mode

![Injector](plots/injector.png)

With test high the injector's two buses connect to inp and inn, and each code bit steers 10 nA x 2^n to one or the
other, so the common-mode current into the input stays constant. A tester applies a 1 kHz square wave by toggling
between codes 16 and 48, which moves bit 5 alone: 320 nA peak to peak, a fundamental of (4 / pi) x 160 nA = 204 nA
peak. The expected output is the fundamental times the transimpedance at 1 kHz:

| Corner | Transimpedance at 1 kHz (mV/nA) | Output fundamental (V peak, differential) |
|---|---|---|
| tt | 1.774 | 0.362 |
| slow_cold | 1.747 | 0.356 |
| fast_hot | 1.777 | 0.363 |
| hot_low | 1.328 | 0.271 |
| cold_high | 2.110 | 0.430 |

(tran bench of the release check, nominal devices, stage 1 extracted; the delivered fundamental was 203.8 to
204.1 nA.) A tester can accept 0.27 to 0.43 V peak across the corners. Mismatch adds the injector's spread, bit 5
from 316.7 to 324.4 nA over 100 samples (-1.0% to +1.4%), and a small spread of the gain, which the sign-off does
not sample.

The step keeps the output linear: 320 nA times the largest transimpedance is 0.70 V peak to peak differential,
under the 1 Vpp linear swing.

With test low the isolation switches in the first stage are off, and every code bit is held on the inn side, so
the code pins have no effect. The buses and the nodes next to the isolation switches sit at a dump node about
20 mV above the input. With the code pins toggling between 0 and 63 at 1 kHz and test low (the isolation bench,
`signoff sim review/blocks.toml isolation`, nominal devices, stage 1 extracted), those nodes move by 0.017 mV peak
to peak at tt, 0.052 mV at fast_hot and 0.060 mV at hot_low. The 1 kHz current that reaches the input is 0.0042 pA
at tt, 0.0024 pA at fast_hot and 0.0018 pA at hot_low, which is the bench's numerical floor of a few femtoamps.

## Supply rejection, power-up and overload

Supply rejection is the differential output per volt of 10 mV ac on vcc at 1 kHz, with the loop as the source (the
psrr bench). With nominal devices it is 0.0024 to 0.0077 mV/V at every corner (release check), because the chain
is symmetric and both of the transconductor's gates carry the same supply ripple. Mismatch breaks that symmetry:
over 20 fixed-seed samples at tt the figure spreads from 2.0 to 112 mV/V, median 20 mV/V (`doc/review/psrr.txt`, make review-psrr), set
by stage 2's resistive tail, which turns vcc ripple into a common-mode current that pair and load mismatch make
differential. This is listed as open.

At power-up (the startup bench: vcc, the reference and the pins ramp from zero in 10 us, with the loop across the
input, test low and trim at code 8) the chain reaches its operating point with nominal devices within 12 to 14 us
at every corner (release check). The bias needs help to get there. vbase waits for the first-stage cascode gate,
which is fed from pve, whose current comes from vbase through the VE/rppd converter. A small NMOS from pve onto
the converter's emitter, with its gate on the iref cascode line, starts that loop as soon as the reference flows,
and goes subthreshold once vbase is up. The injector's dump sink is a copy of iref, so it holds the dump node
down from the start. Through this power-up no npn13G2 sees more than 1.358 V collector-emitter (the startup
bench's largest VCE, at cold_high on the dump follower). The supply must take 10 us or longer to rise. `make review-ramps` (`doc/review/ramps.txt`, nominal devices, stage 1
extracted) ran ramps from 8 us to 1 ms at the five corners. All of them start, and from 9 us up the largest VCE
stays at or under 1.460 V, while an 8 us ramp puts 1.593 V on the dump follower at cold_high.

Under mismatch the servo first has to null the offset that the loop's DC short leaves across the input pair.
The outputs then settle within 10 mV of their operating point in 49 to 584 ms over 20 samples at tt, and in 30 to
524 ms over 20 samples at cold_high (`doc/review/startup.txt`, make review-startup). The servo's integrator slews
at tens of picoamps, which sets these times, and its next revision addresses them. The same runs give the
largest VCE through power-up under mismatch. At tt it stays at 1.223 V or less. At cold_high 19 samples stay at
1.499 V or less, but sample 3 puts 1.557 V on the stage-3 pair 7 us into the ramp, when the input offset has
pushed the outputs 0.77 V apart before the servo acts, the cut-off side's collector is near vcc, and the level
shift is still coming up. This is listed as open.

No npn13G2 sees more than 1.367 V collector-emitter at any corner, through a clipped 1 kHz sine at the output and
a 2 mA, 100 us current impulse into the input (the vce bench), nor 1.476 V at the end trim codes (vcetrim). Every
clamp is an npn13G2 base-collector diode, so through the sine and the impulse no emitter-base junction sees more
than about 0.23 V reverse. At power-up the aid lifts the converter's emitter before vbase, which puts up to 0.65 V
reverse on its emitter-base junction (startup bench, cold_high), against a BVEBO of at least 1.0 V. After
the impulse the servo unwinds and the differential output is back within 10 mV of its operating point in 46 to
61 ms (the vce bench of the release check at the five corners).

## Model

`laumag/model.py` computes the transimpedance response, the input-referred noise spectrum, the servo corner, the
input resistance and the injector's errors from parameters that block runs supply at each corner (the `model`
bench, `laumag/model_bench.py`). The block runs give the first stage's collector current, current gain, emitter input resistance, RE and RL1, the
gains and corners of stages 2 and 3 and stage 2's input resistance and Miller capacitance, the servo's attenuator
ratio, integrator constant and transconductance, the noise spectra of RE, RL1, the pair's base and the servo, and
the injector's feed current and ladder shares. In the release check the model agrees with the chain's ac bench
at 1 kHz within 0.124 dB at tt, 0.110 dB at slow_cold, 0.141 dB at fast_hot, 0.088 dB at hot_low and 0.169 dB at
cold_high. Its servo corner reads 7 to 14% low against the chain's -3 dB point (17.8 against 19.7 Hz at tt), and
its input-referred noise at 200 Hz is 9.9 pA/rtHz at tt against 10.1 from `.noise` of the chain. The model leaves
out the stage-2 pair's base current noise.

## Drawn first stage

![Layout of lm_stage1](plots/layout.png)

The first stage (`lm_stage1`) is drawn by `layout/lm_stage1/draw.py`. The input pair of 2 x 32 npn13G2 Nx=10
forms a common centroid around the base replica, with dummies around it tied to gnd. RE and RL are interleaved rsil
meanders 10 um wide. The cascodes sit in their own isolation boxes, and the injector's isolation switches next to
the inputs. The drawn block passes its own sign-off (`signoff run signoff/lm_stage1.toml`: zero DRC errors, an LVS
match, its input-resistance row at the five corners and its planted layout fault caught). Both sides of RE and RL
have the same Metal2 links, and the gnd and vcc ends mirror each other about their labels. The simulated netlist
puts each resistor body's extracted capacitance on its resistor's ends. The input wiring measures 57 and 58 mohm a side at
typical sheet resistance and 111 and 112 mohm at the high sheet and 85 C; the top level carries 92 and 93 mohm
with a temperature coefficient.

## Plots

The plots are made by `python3 doc/plots.py` from the run folders of the release check and the drawn GDS; the
script names its inputs in its first lines.
