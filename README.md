# Laumag

Laumag is a low-input-impedance VLF current preamplifier for a magnetic-loop receiver on IHP SG13G2. The loop
drives the emitters of a common-base npn13G2 pair directly, and three DC-coupled stages turn its current into a
differential voltage of about 1.7 mV/nA around mid-supply. A DC servo nulls the offset that the loop's DC short
puts across the input pair. A 6-bit current DAC injects a known 1 kHz square wave for production test, and a
4-bit static trim centres the output common mode. It runs from one 3.3 V supply and a 10 uA reference current,
and has no clocked logic.

```
            iref            test  code[5:0]           trim[3:0]
              |               |      |                    |
          +---v---+      +----v------v----+               |
          |lm_bias|----->| lm_inj         | 6-bit PMOS    |
          +---+---+      | M-2M ladder    | steering      |
              |          +-------+--------+               |
              |      injp / injn |  (isolation switches   |
              |                  |   sit in lm_stage1)    |
   loop   +---v------------------v---+   +--------------v--+   +------------------+
 inp o--->| lm_stage1: CB npn pair,  |-->| lm_stage2: npn   |-->| lm_stage3: shift,|--o outp
 inn o--->| rsil RL and RE, isolated |c1 | pair, rppd loads,|c2 | degenerated pair,|--o outn
          | hv NMOS cascodes, clamps |   | PMOS trim, Miller|   | emitter followers|
          +------------^-------------+   +------------------+   +--------+---------+
                       | i_servo                                         |
                  +----+-------------------------------------------------v--+
                  | lm_servo: 1/10 attenuator, differential OTA-C on a       |
                  | floating cap_cmim, degenerated PMOS pair into the HBT    |
                  | collectors, common-mode feedback from the pair's tail    |
                  +----------------------------------------------------------+
```

## Results

All figures are from the schematic (no block is drawn yet), taken by `signoff run signoff/laumag.toml` on
2026-12-22 with the five corners of the specification; mismatch rows use 20 fixed-seed samples at tt. The worst
corner is named. The model row has no model yet.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| in_noise (200 Hz to 30 kHz) | at most 16 pA/rtHz | 12.76 | hot_low | schematic |
| in_noise_1k (stretch) | at most 12 pA/rtHz | 5.91 | hot_low | schematic |
| zt_1k | at least 1.0 mV/nA | 1.35 (tt 1.76) | hot_low | schematic |
| f_low | at most 50 Hz | 35.7 | cold_high | schematic |
| f_high | at least 30 kHz | 278 | slow_cold | schematic |
| rin_1k | at most 100 ohm | 83.9 | hot_low | schematic |
| out_cm after trim | within +-50 mV | -5.3 to +5.4 | tt, 20 samples | schematic |
| inj_fs | 598.5 to 661.5 nA | 626.6 to 637.3 | tt, 20 samples | schematic |
| power | at most 16 mW | 10.91 | tt | schematic |
| vce_max | at most 1.5 V | 1.382 | fast_hot | schematic |
| ve1_min | at least 1.1 V | 1.211 | cold_high | schematic |
| func_tt, func (zt_tran) | at least 1.0 mV/nA | 1.76 at tt, 1.32 worst | hot_low | schematic |
| servo_pm | at least 60 deg | 90.0 | cold_high | schematic |
| thd (stretch) | at most -50 dBc | -48.2, missed (tt -56.1) | fast_hot | schematic |
| model_zt | at most 0.5 dB | not built | | pending |
| inj_bit0 to inj_bit5 (project rows) | 10 nA x 2^n within 5% | bit 0: 9.89 to 10.45 nA | tt, 20 samples | schematic |
| vce_trim (project row) | at most 1.5 V | 1.477 | cold_high | schematic |

Open items are listed in `signoff/pending`, which CI prints. The design review record is in
`doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.

## Use

```
make run     # whole-chain test-mode transient at typical, prints its figures
make test    # what CI runs: pytest, the drawn first stage and both sign-offs, then the pending list
```

`make run` prints `zt_tran` (mV/nA) and `i_tone` (the injected fundamental, nA) from the transient in which the
injector steps between codes 16 and 48 at 1 kHz. The project needs `signoff`, the machine's sign-off command, and
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; while rows or parts stand in `signoff/pending` it ends in SIGNOFF OPEN. `.ci/run` installs the
Python packages, checks that ngspice and signoff exist and runs `make test`; the last CI run took 199 s on 8
cores.

`make layout` draws the first stage into `build/gds/lm_stage1.gds`. It takes the kit from `$PDK_ROOT` and
KLayout's Python from `$PYTHON_EXE`, and stops with a message when either is unset. Other targets: `make tables`
regenerates the sizing tables in `sizing/tables/`, `make review` writes the design-review runs to `doc/review/`
(noise contributions, DC map of every HBT, iref at +-3%, servo range), and `make crossings`, `make review-psrr`,
`make review-startup` and `make review-opcount` write the crossings beyond the sign-off corners, the supply
rejection and the power-up time under mismatch, and how the last whole sign-off reached its operating points.
The block benches (`benches/blocks/`, `benches/stage1_rin.sp`) run through `signoff sim review/blocks.toml
BENCH --corner NAME` at any corner of the sign-off or of the crossings.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 3.3 V +-10% | single supply, -40 to 85 C |
| inp, inn | in | about 1.25 V DC | loop terminals (first-stage emitters) |
| outp, outn | out | vcc/2 DC | differential output, 1 Vpp differential linear swing, for 10 pF each and 20 kohm across |
| iref | in | about 0.87 V | 10 uA reference current sunk by the IP |
| test | in | 3.3 V CMOS | 1 connects the injector to the input, 0 isolates it |
| code[5:0] | in | 3.3 V CMOS | injector code, bit n steers 10 nA x 2^n to inp (1) or inn (0) |
| trim[3:0] | in | 3.3 V CMOS | static output common-mode trim, about 11 mV a step at the output |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a block, and the top level `laumag.spice` |
| `benches/` | ngspice decks, one per bench of the sign-off, and block benches in `benches/blocks/` |
| `laumag/` | measurement code that the benches' post scripts import |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sizing/` | gm/ID, HBT density and resistor noise sweeps, and their tables |
| `review/` | design-review runs and `blocks.toml`, the block benches with the crossing corners |
| `layout/lm_stage1/` | the first stage's gdstk script, its KLayout step and a picture of the layout |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
