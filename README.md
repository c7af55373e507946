# Laumag

Laumag is a low-input-impedance VLF current preamplifier for a magnetic-loop receiver on IHP SG13G2. The loop
drives the emitters of a common-base npn13G2 pair directly, and three DC-coupled stages turn its current into a
differential voltage of about 1.7 mV/nA around mid-supply. A DC servo nulls the offset that the loop's DC short
puts across the input pair. A 6-bit current DAC injects a known 1 kHz square wave for production test, and a
4-bit static trim centres the output common mode. It runs from one 3.3 V supply and a 10 uA reference current.
Its control pins are static CMOS levels into transistor buffers, so the IP has no clocked logic and therefore no
RTL, logic bench or OpenROAD flow. The datasheet is `doc/datasheet.md`.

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

Every figure below comes from `signoff run signoff/laumag.toml --release` and `signoff run
signoff/lm_stage1.toml --release`, run locally on 2026-12-24 on the commit that carries this pending list, at the
five corners of the specification. Both end in SIGNOFF PASS (`doc/review/release.txt`). The first stage is
simulated from its extracted layout (capacitance only, with the input wiring's resistance in the top level) and
every other block from its schematic; the sign-off's own table calls such a mixed chain "schematic". Mismatch rows
run 20 fixed-seed samples at each corner, and every sample of every corner found its operating point. The worst
corner is named. `doc/datasheet.md` gives the same figures with their conditions.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| in_noise (200 Hz to 30 kHz) | at most 16 pA/rtHz | 12.89 (tt 10.12) | hot_low | stage 1 extracted |
| in_noise_1k (stretch) | at most 12 pA/rtHz | 5.91 | hot_low | stage 1 extracted |
| zt_1k | at least 1.0 mV/nA | 1.351 (tt 1.818) | hot_low | stage 1 extracted |
| f_low | at most 50 Hz | 36.7 (tt 19.7) | cold_high | stage 1 extracted |
| f_high | at least 30 kHz | 278.3 | hot_low | stage 1 extracted |
| rin_1k | at most 100 ohm | 84.4 (tt 51.9) | hot_low | stage 1 extracted |
| out_cm after trim | within +-50 mV | -4.9 to +5.0 mV over 100 samples | all, 20 samples | stage 1 extracted |
| inj_fs | 598.5 to 661.5 nA | 624.1 to 637.2 over 100 samples | slow_cold, cold_high | stage 1 extracted |
| power | at most 16 mW | 10.90 | tt | stage 1 extracted |
| vce_max | at most 1.5 V | 1.367 | slow_cold | stage 1 extracted |
| ve1_min | at least 1.1 V | 1.212 | cold_high | stage 1 extracted |
| func_tt, func (zt_tran) | at least 1.0 mV/nA | 1.774 at tt, 1.328 worst | hot_low | stage 1 extracted |
| servo_pm | at least 60 deg | 89.3 | cold_high | stage 1 extracted |
| thd (stretch) | at most -50 dBc | -49.2 at hot_low and -49.9 at fast_hot, missed (tt -55.4) | hot_low | stage 1 extracted |
| model_zt | at most 0.5 dB | 0.169 | cold_high | model from block runs against the chain |
| model_f_low_tt (project row) | at most 50 Hz | 17.8 (chain's f_low 19.7) | tt | model from block runs |
| inj_bit0 to inj_bit5 (project rows) | 10 nA x 2^n within 5% | bit 0: 9.76 to 10.30 nA over 100 samples | slow_cold, cold_high | stage 1 extracted |
| vce_trim (project row) | at most 1.5 V | 1.476 | cold_high | stage 1 extracted |
| psrr_1k (project row) | at most 10 mV/V | 0.0077 (nominal devices) | cold_high | stage 1 extracted |
| startup, startup_tt (project rows) | reached | reached at every corner, 12 to 14 us (nominal devices) | all | stage 1 extracted |
| startup_vce (project row) | at most 1.5 V | 1.358 through a 10 us power-up (nominal devices) | cold_high | stage 1 extracted |
| phase_f_low (project row) | 30 to 60 deg | 45.0 to 45.2 | all | stage 1 extracted |
| trim_step_min, trim_step_max (project rows) | 5 to 15 mV a step, all of one sign | 8.69 to 11.45 mV over 100 samples | hot_low, fast_hot | stage 1 extracted |
| trim_span (project row) | at least 120 mV | 147.4 mV | hot_low | stage 1 extracted |
| stage1_rin (`signoff/lm_stage1.toml`) | at most 100 ohm | 84.3 | hot_low | extracted |

The drawn first stage passes its own sign-off: zero DRC errors, an LVS match, its block row, and the planted
layout fault caught by LVS. The chain's sign-off plants two circuit faults in copies of the project: the servo
outputs crossed at the top level (caught by startup_tt) and a slipped decimal on the servo attenuator's middle
resistor (caught by the model's servo corner, model_f_low_tt). The servo bench breaks its loop at the servo's
attenuator inputs inside the top level (ports servop and servon of `laumag_chain`), so the crossed servo also
reads -90.5 deg on servo_pm at tt. Every HBT in the IP has the kit's self-heating network switched off
(`selft=0`), because the network gave NaN temperatures in the first Newton iterate; the drawn first stage is
simulated from Magic's extraction with the same switch and with each resistor body's capacitance moved onto its
resistor's ends (`make netlist`). Three start-ups hold the bias lines up through ngspice's gmin stepping
(`doc/notes/gmin_startups.md`), and `doc/review/opcount.txt` records how every operating point of the release
check was reached.

Some figures are still open and stand in `signoff/pending`, which CI prints. The THD stretch row is missed at
hot_low and fast_hot by under 1 dB. Under mismatch the supply rejection is far worse than the nominal row shows
(`doc/review/psrr.txt`). A power-up that has to null a mismatch offset takes hundreds of milliseconds, and in one
of 20 samples at cold_high it puts 1.557 V collector-emitter on the stage-3 pair (`doc/review/startup.txt`). One
of 100 extra psrr samples at cold_high finds no operating point (`doc/review/opcount.txt`). The design review record is in `doc/design_review.rst`, and design failures met on
the way are in `doc/notes/`.

## Use

```
make run     # whole-chain test-mode transient at typical, prints its figures
make test    # what CI runs: pytest, the drawn first stage and both sign-offs, then the pending list
```

`make run` prints `zt_tran` (mV/nA) and `i_tone` (the injected fundamental, nA) from the transient in which the
injector steps between codes 16 and 48 at 1 kHz. The project needs `signoff`, the machine's sign-off command, and
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, and KLayout's Python (`$PYTHON_EXE`) for the layout.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; a failing item that stands in `signoff/pending`
ends the sign-off in SIGNOFF OPEN instead, and the project's own entries there (keys without a colon) are open
items that no check of the sign-off covers. `.ci/run` installs the Python packages (numpy, pytest, gdstk), checks
that ngspice, signoff, the kit and KLayout's Python are there, and runs `make test`; the last CI run (2026-12-24, clean clone, empty HOME) took 27 min
on 8 cores, and its figures were identical to the release check's.

`python3 doc/plots.py` redraws the datasheet's plots from the last whole sign-off run in `build/signoff/laumag`
and the drawn GDS (it needs matplotlib, which CI does not install). `doc/review/release.txt` holds the last release check.

`make layout` draws the first stage into `build/gds/lm_stage1.gds`. It takes the kit from `$PDK_ROOT` and
KLayout's Python from `$PYTHON_EXE`, and stops with a message when either is unset. `make netlist` (which `make run`
and `make test` call) then writes `build/extracted/lm_stage1_sim.spice`, Magic's extraction with `selft=0` on each
HBT and each resistor body's capacitance moved onto its resistor's ends, which the chain simulates. Other targets: `make tables`
regenerates the sizing tables in `sizing/tables/`, `make review` writes the design-review runs to `doc/review/`
(noise contributions, DC map of every HBT, iref at +-3%, servo range), and `make crossings`, `make review-psrr`,
`make review-startup`, `make review-ramps` and `make review-opcount` write the crossings beyond the sign-off
corners, the supply rejection and the power-up time and largest VCE under mismatch, the power-up at supply ramps
from 8 us to 1 ms, and how the last whole sign-off and 100 psrr samples at slow_cold and cold_high reached their
operating points. The block benches (`benches/blocks/`,
`benches/stage1_rin.sp`) and the injector's isolation bench (`benches/isolation.sp`) run through `signoff sim review/blocks.toml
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
| `benches/` | ngspice decks, one per bench of the sign-off, block benches in `benches/blocks/` and the model's block decks in `benches/model/` |
| `laumag/` | measurement code that the benches' post scripts import, the model (`model.py`) and its bench (`model_bench.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sizing/` | gm/ID, HBT density and resistor noise sweeps, and their tables |
| `doc/` | the datasheet, its plots and their generator `plots.py`, the design review, notes and review records |
| `review/` | design-review runs and `blocks.toml`, the block benches with the crossing corners |
| `layout/lm_stage1/` | the first stage's gdstk script, its KLayout step and a picture of the layout |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
