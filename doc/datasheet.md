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
| junction temperature | -40 to 85 C |
| reference current into iref | 10 uA |
| source | a loop of 10 ohm in series with 100 mH across inp and inn |
| output load | the next stage's input, 10 pF from each output to gnd and 20 kohm across the pair |
| control pins | static CMOS levels, driven through about 1 kohm |

## Electrical characteristics

All figures come from one whole sign-off run, `signoff run signoff/laumag.toml` (the local release check of 2026-12-23, recorded in `doc/review/release.txt`), at the five corners of the
specification: tt (tt, 3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C), fast_hot (ff, 3.63 V, 85 C), hot_low (ff,
2.97 V, 85 C) and cold_high (ss, 3.63 V, -40 C), with the passive and HBT corners of the specification. The first
stage is simulated from its extracted layout (capacitance only, with the input wiring's resistance at the top
level) and every other block from its schematic. Rows marked with samples ran 20 fixed-seed mismatch samples at
each corner. The noise figures are from ngspice `.noise` with the loop as the source.

| Parameter | Condition | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|---|
| Input-referred current noise | 200 Hz to 30 kHz, loop as source | at most 16 pA/rtHz | 12.89 (tt 10.13) | hot_low, at 200 Hz | `.noise`, stage 1 extracted |
| Input-referred current noise | 1 kHz (stretch) | at most 12 pA/rtHz | 5.92 | hot_low | `.noise`, stage 1 extracted |
| Transimpedance | 1 kHz, through 10 Mohm | at least 1.0 mV/nA | 1.352 (tt 1.821, cold_high 2.186) | hot_low | ac, stage 1 extracted |
| Low -3 dB point | through 10 Mohm | below 50 Hz | 36.7 (tt 19.7) | cold_high | ac, stage 1 extracted |
| High -3 dB point | through 10 Mohm | above 30 kHz | 278.5 kHz | hot_low | ac, stage 1 extracted |
| Differential input resistance | 1 kHz | at most 100 ohm | 84.5 (tt 52.0) | hot_low | ac, stage 1 extracted |
| Output common mode after trim | code chosen at each corner, 20 samples | within +-50 mV | -5.4 to +4.9 mV (100 of 100 samples) | tt | trim transient, stage 1 extracted |
| Injector full scale | code 63 against code 0, 20 samples | 598.5 to 661.5 nA | 622.6 to 637.4 nA (97 of 100 samples ran, see below) | slow_cold, cold_high | inj transient, stage 1 extracted |
| Injector bit 0 | 20 samples | 9.5 to 10.5 nA | 9.80 to 10.25 nA (97 of 100) | slow_cold, cold_high | inj transient, stage 1 extracted |
| Supply power | typical | at most 16 mW | 10.88 mW | tt | power bench, stage 1 extracted |
| Largest VCE of any npn13G2 | clipped sine and 2 mA input impulse | at most 1.5 V | 1.366 V | slow_cold | vce transient, stage 1 extracted |
| Largest VCE at the end trim codes | clipped sine | at most 1.5 V | 1.475 V | cold_high | vcetrim transient, stage 1 extracted |
| First-stage emitter level | | at least 1.1 V | 1.211 V | cold_high | vce transient, stage 1 extracted |
| Transimpedance in test mode | codes 16 and 48 at 1 kHz | at least 1.0 mV/nA | 1.327 (tt 1.771) | hot_low | tran, stage 1 extracted |
| Servo phase margin | loop broken at the integrator | at least 60 deg | 89.3 deg (four corners; no operating point at slow_cold) | cold_high | servo ac, stage 1 extracted |
| THD | 1 Vpp differential output, 1 kHz (stretch) | at most -50 dBc | -49.2 dBc, missed (tt -55.4; fast_hot -49.9, missed) | hot_low | tran, stage 1 extracted |
| Supply rejection | 1 kHz, nominal devices | at most 10 mV/V | 0.013 mV/V | cold_high | psrr ac, stage 1 extracted |
| Power-up | vcc from 0 in 10 us, nominal devices | reaches the operating point | reached in 16 to 18 us (four corners; no reference operating point at slow_cold) | all | startup transient, stage 1 extracted |
| Model against the chain | transimpedance at 1 kHz | at most 0.5 dB | 0.169 dB (four corners; no figure at slow_cold, see below) | cold_high | model from block runs |

Some rows are not fully signed off, because ngspice finds no operating point in a few runs at slow_cold. These
are 3 of the 100 injector samples, the servo bench, the startup bench's reference operating point and the model's
injector block run. In those runs the gmin stepping stalls and every later fallback meets a NaN. These runs give
no figure, and they are listed as open (`signoff/pending`, `doc/notes/selfheat_nan.md`). The THD stretch row is
missed at hot_low and fast_hot by less than 1 dB.

**Simulating the IP.** Every npn13G2 in the IP's netlists, the drawn first stage's included, carries `selft=0`,
the kit's switch for the HBT self-heating network. No HBT in the chain rises by more than 0.093 K in its
operating point at any corner, with self-heating on. With the network on, ngspice's first Newton iterate gave
NaN temperatures in every run, and at -40 C that lost operating points. A user who turns self-heating back on
should expect the same. At slow_cold the operating point of the whole chain remains fragile. A `.nodeset` on the
chain-level nets taken from a solution at the same corner made both failing runs that were tried converge
(`doc/notes/selfheat_nan.md`).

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
3. Each trim step lowers the common mode by about 10 mV (8.7 to 11.4 mV over the corners and samples). Choose code = 8 + round(offset / step),
   limited to 0 to 15, and measure again. Step once more in the same way if the result is more than half a step
   from zero.
4. The code then holds the common mode within half a step (about 6 mV) of mid-supply, well inside the +-50 mV of
   the specification.

Code 0 puts the common mode 62 to 121 mV above mid-supply and code 15 puts it 36 to 96 mV below (all corners, 20
samples), which covers the untrimmed spread of -21 to +37 mV at code 8.

## Test mode

![Injector](plots/injector.png)

With test high the injector's two buses connect to inp and inn, and each code bit steers 10 nA x 2^n to one or the
other, so the common-mode current into the input stays constant. A tester applies a 1 kHz square wave by toggling
between codes 16 and 48, which moves bit 5 alone: 320 nA peak to peak, a fundamental of (4 / pi) x 160 nA = 204 nA
peak. The expected output is the fundamental times the transimpedance at 1 kHz:

| Corner | Transimpedance at 1 kHz (mV/nA) | Output fundamental (V peak, differential) |
|---|---|---|
| tt | 1.771 | 0.361 |
| slow_cold | 1.746 | 0.356 |
| fast_hot | 1.771 | 0.361 |
| hot_low | 1.327 | 0.271 |
| cold_high | 2.105 | 0.429 |

(tran bench, nominal devices, stage 1 extracted; the delivered fundamental was 203.8 to 204.1 nA.) A tester can
accept 0.27 to 0.43 V peak across the corners. Mismatch adds the injector's spread, bit 5 from 315.9 to 323.1 nA
over 100 samples (-1.3% to +1.0%), and a small spread of the gain, which the sign-off does not sample.

The step keeps the output linear: 320 nA times the largest transimpedance is 0.70 V peak to peak differential,
under the 1 Vpp linear swing. With test low the isolation switches in the first stage are off and the buses sit
at a dump node held at VE.

## Supply rejection, power-up and overload

Supply rejection is the differential output per volt of 10 mV ac on vcc at 1 kHz, with the loop as the source (the
psrr bench). With nominal devices it is 0.005 to 0.013 mV/V at every corner, because the chain is symmetric and both of the
transconductor's gates carry the same supply ripple. Mismatch breaks that symmetry: over 20 fixed-seed samples at
tt the figure spreads from 1.4 to 84 mV/V (median 22 mV/V, `doc/review/psrr.txt`, make review-psrr), set by
stage 2's resistive tail, which turns vcc ripple into a common-mode current that pair and load mismatch make
differential. This is listed as open.

At power-up (the startup bench: vcc, the reference and the pins ramp from zero in 10 us, with the loop across the
input, test low and trim at code 8) the chain reaches its operating point with nominal devices within 16 to 18 us
at tt, fast_hot, hot_low and cold_high. At slow_cold the bench's reference operating point is not found, so that
corner gives no figure (listed as open). Under mismatch the servo first has to null the offset that the loop's DC
short leaves across the input pair. The outputs then settle within 10 mV of their operating point in 47 to 749 ms
over 20 samples at tt, and in 33 to 675 ms over 19 of 20 samples at cold_high (`doc/review/startup.txt`). The
twentieth cold_high sample gives no figure, because its reference operating point is not found.

No npn13G2 sees more than 1.366 V collector-emitter at any corner, through a clipped 1 kHz sine at the output and
a 2 mA, 100 us current impulse into the input (the vce bench), nor 1.475 V at the end trim codes (vcetrim). Every
clamp is an npn13G2 base-collector diode, so no emitter-base junction sees more than about 0.23 V reverse. After
the impulse the servo unwinds and the differential output is back within 10 mV of its operating point in 45 to
62 ms (the vce bench at the five corners).

## Model

`laumag/model.py` computes the transimpedance response, the input-referred noise spectrum, the servo corner, the
input resistance and the injector's errors from parameters that block runs supply at each corner (the `model`
bench, `laumag/model_bench.py`). The block runs give the first stage's collector current, current gain, emitter input resistance, RE and RL1, the
gains and corners of stages 2 and 3 and stage 2's input resistance and Miller capacitance, the servo's attenuator
ratio, integrator constant and transconductance, the noise spectra of RE, RL1, the pair's base and the servo, and
the injector's feed current and ladder shares. The model then agrees with the chain's ac bench at 1 kHz within
0.124 dB at tt, 0.141 dB at fast_hot, 0.088 dB at hot_low and 0.169 dB at cold_high. Its servo corner reads 10 to 14% low against the
chain's -3 dB point (17.7 against 19.7 Hz at tt), and its input-referred noise at 200 Hz is 9.9 pA/rtHz at tt
against 10.1 from `.noise` of the chain. At slow_cold the injector's block run finds no operating point, and the
model gives no figure there. The model leaves out the stage-2 pair's base current noise.

## Drawn first stage

![Layout of lm_stage1](plots/layout.png)

The first stage (`lm_stage1`) is drawn by `layout/lm_stage1/draw.py`. The input pair of 2 x 32 npn13G2 Nx=10
forms a common centroid around the base replica, with dummies around it tied to gnd. RE and RL are interleaved rsil
meanders 10 um wide. The cascodes sit in their own isolation boxes, and the injector's isolation switches next to
the inputs. The drawn block passes its own sign-off (`signoff run signoff/lm_stage1.toml`: zero DRC errors, an LVS
match and its input-resistance row at the five corners). The input wiring measures 57 and 58 mohm a side at
typical sheet resistance and 111 and 112 mohm at the high sheet and 85 C; the top level carries 92 and 93 mohm
with a temperature coefficient.

## Plots

The plots are made by `python3 doc/plots.py` from the run folders of a whole sign-off run and the drawn GDS; the
script names its inputs in its first lines.
