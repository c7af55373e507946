Design review record
====================

Four reviews have found faults in Laumag so far: the review of the plan, the review of the first cut, a
review of the symmetric servo that replaced the first cut's servo, and a review of the landing that put the
drawn first stage into the chain. Each table below gives the failing case, how
serious it is, what the design does about it, and the test or run that covers it with its present result.
"signoff run" is ``signoff run signoff/laumag.toml``, in which the first stage is simulated from its extracted
layout and every other block from its schematic. "signoff sim" figures name their bench and corner. The review
runs are make targets whose output is committed in ``doc/review/``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and result
   * - 1
     - Input-pair collector shot noise acts as a voltage noise over the loop impedance, so the noise corner is
       hot_low at 200 Hz.
     - serious
     - Ic is 1.0 mA a side at tt (RE = 1.25 kohm on VE); the noise bench drives the chain from the loop model.
     - ``make review-noise`` (per-device contributions at tt and hot_low, 200 Hz, 1 kHz, 25 kHz):
       input pair 6.7 pA/rtHz a side at hot_low and 200 Hz. signoff run: in_noise met at every corner,
       worst at hot_low (figure in the README).
   * - 2
     - rsil flicker noise of RE and RL1.
     - serious
     - RE and RL1 are 10 um wide rsil, chosen from ``sizing/tables/res_noise.txt`` (flicker 0.73 times thermal).
     - ``make review-noise``: RL1 3.3 and RE 2.3 pA/rtHz each at tt and 200 Hz, about the thermal values.
       With the first stage extracted (RE and RL as 10 and 6 drawn segments a side), in_noise at hot_low
       is 12.75 pA/rtHz against 12.76 on the schematic (signoff sim, ac and noise benches).
   * - 3
     - sg13_hv PMOS 1/f in the servo transconductor and stage-2 sources.
     - serious
     - Servo transconductor devices are 10000 um2 each (400 um2 was measured too noisy, see
       ``doc/notes/servo.md``); stage-2 sources are long devices.
     - ``make review-noise``: stage-2 trim sources 1.4 pA/rtHz each at tt and 200 Hz; the servo pair is
       below 1.4 there (not among the twelve largest terms) and 0.54 at 1 kHz. The stage-3 return sources into c2 first gave
       2.7 pA/rtHz each at tt and 3.1 at hot_low; they are now long, degenerated copies of a matching master (pls line) and no longer among the largest terms.
   * - 4
     - Servo integrator output noise.
     - serious
     - 203 pF of cap_cmim, N = 10, Gm_ota 1.5 to 2.4 nS.
     - ``make review-noise``: integrator output devices 1.4 pA/rtHz each at tt and 200 Hz, above the plan's
       1.5 pA/rtHz for the whole servo (about 2.5 in all). The total still meets in_noise.
   * - 5
     - Output common mode set by iref currents in rppd, untrimmable at corners.
     - serious
     - Level-setting currents come from the VE/rppd line (pve); the trim adds PMOS current into c2.
     - signoff run: out_cm met, -5.1 to +4.9 mV over 20 samples at tt with the best code per sample.
       ``make review-trim`` (20 samples): cold_high -4.9 to +4.2 mV with codes 6 and 7 (mid-code -20.9 to
       -5.9 mV), hot_low -5.1 to +4.8 mV with codes 6 to 8 (mid-code -15.6 to +0.9 mV). No code at 0 or 15.
   * - 6
     - VE from iref times rppd leaves no margin on ve1_min and the cascode.
     - serious
     - VE = VBE + PTAT drop from the delta-VBE cell; bases driven from the replica stack.
     - signoff run: ve1_min 1.211 V worst (cold_high). ``make review-iref``: iref -3% and +3% move VE by
       -0.5% and +0.5%; the cascode VDS stays at least 0.51 V (``make review-dcmap``, hot_low).
   * - 7
     - A substrate cascode would need a gate above vcc at slow_cold.
     - serious
     - Cascodes are sg13_hv NMOS with the body on the source, each in its own isolation box. A one-device test
       cell was extracted and matched first (``doc/notes/isolated_cascode.md``); the drawn first stage now holds
       both cascodes and the test cell is gone.
     - ``make review-dcmap``: cascode VGS 0.71 to 0.94 V, VDS 0.51 to 1.28 V, stage-1 VCB at least -0.36 V.
       ``signoff run signoff/lm_stage1.toml``: DRC clean and LVS match with both boxes drawn.
   * - 8
     - Overload drives the cut-off stage-2 side towards vcc.
     - serious
     - Anti-parallel npn13G2 clamps across c2p and c2n (a differential clamp, not one to the quiescent level as
       the plan had it).
     - signoff run, vce bench (clipped sine and impulse): stage-2 VCE at most 1.39 V (slow_cold).
   * - 9
     - A milliamp impulse reverse-biases emitter-base junctions past BVEBO.
     - serious
     - Anti-parallel clamps across inp/inn, c1p/c1n, c2p/c2n and c3p/c3n, and collector-to-emitter clamps
       (case 2.3). Since the review of the first cut (R6) each is a base-collector diode.
     - vce bench, 2 mA for 100 us through the loop in a run of its own: most negative VBE -0.22 V (an
       input-pair device at hot_low; signoff sim at all five corners), against -0.93 V with the first cut's
       emitter-base clamps.
   * - 10
     - The servo range must cover a 4-sigma loop offset current (41 uA at cold_high).
     - serious
     - Servo range of about +-45 to 55 uA (lm_servo block bench).
     - ``make review-servo-range`` (offset in the p-side bases of a test copy of lm_stage1, one operating
       point each 0.25 mV), run on this record's circuit: at cold_high the output is held up to +51.0 and
       -51.0 uA of loop current, so the 41 uA is covered with 10 uA to spare (``doc/review/servo_range.txt``).
   * - 11
     - Lower -3 dB point at cold_high.
     - minor
     - rppd degeneration in the servo, f_L about 18 Hz at tt.
     - Release check (``doc/review/release.txt``): f_low 36.7 Hz at cold_high, 19.7 Hz at tt.
   * - 12
     - Input resistance at hot_low.
     - minor
     - Ic 1.0 mA at tt.
     - The drawn stage's input wiring is 57 and 58 mohm a side at typical sheet and 27 C, 111 and 112 mohm at
       the high sheet and 85 C (``doc/notes/stage1_layout.md``). The top level carries the high-sheet values as
       resistors at every corner. signoff sim, ac bench, first stage extracted: rin_1k 84.5 ohm at hot_low.
   * - 2.1
     - Wrong DAC bit weights pass i_fs; the tester's step must be known and keep the output linear.
     - serious
     - The tran bench steps bit 5 alone (codes 16 and 48, 320 nA, about 0.55 V at the output at tt). Each bit
       is a project row (inj_bit0 to inj_bit5, 10 nA times 2^n within 5%, 20 samples).
     - Release check (``doc/review/release.txt``): all six bit rows met over 100 samples, every sample run; bit 0
       from 9.76 to 10.30 nA, bit 5 from 316.7 to 324.4 nA. The iref mirrors were lengthened to L = 10 um and the
       injector's bias sink cascoded for it (bit 0 had reached 10.71 nA).
   * - 2.2
     - Stage-3 VCE over 1.5 V cold once the trim moves c2.
     - serious
     - Level shift cut to 0.375 V and stage-3 loads raised to 66.5 uA (``doc/notes/stage3_vce_trim.md``).
     - Project row vce_trim (clipped sine at trim codes 0 and 15, which bound any offset the trim can null):
       was 1.591 V at cold_high, now 1.476 V.
   * - 2.3
     - The servo current lifts a cut-off input HBT's collector towards vcc.
     - serious
     - A diode-connected npn13G2 from each collector node (q1cp, q1cn) to its emitter takes the servo current
       and holds the node one diode above the emitter.
     - signoff run, vce bench impulse: stage-1 VCE at most 1.20 V (fast_hot). The clamps do not appear among
       the twelve largest noise terms in ``make review-noise``.
   * - own
     - The noise bench's grid skipped 200 Hz and read 12.33 instead of 13.44 pA/rtHz at hot_low.
     - serious
     - Sweep starts at 200 Hz; the post refuses any other grid (``doc/notes/noise_grid.md``).
     - pytest ``tests/test_post.py``.
   * - own
     - One fresh operating point in about twenty failed with the servo closed.
     - serious
     - Single devices in the servo OTA, rshunt = 1e14, and trim and injector benches that step their pins in
       one transient (``doc/notes/op_convergence.md``). This round: pivtol = 1e-15 for the cold corners
       (``doc/notes/cold_factor_time.md``) and a hold switch on the injector's T-switch centre.
     - ``make review-opcount`` over every run of the whole sign-off (``doc/review/opcount.txt``). The last
       lost operating points were closed by the start-ups of row D1.
   * - own
     - The kit's HBT self-heating network gave NaN temperatures in the first Newton iterate of every run, and
       at -40 C the fallbacks after it failed on NaN (trim, injector, vcetrim and model runs).
     - serious
     - ``selft=0`` on every npn13G2, the drawn stage's extracted netlist included (``make netlist``); the largest
       self-heating rise in the chain is 0.093 K (``doc/notes/selfheat_nan.md``).
     - Reruns of the five failing decks with all HBTs off: all ran. Local ``signoff run --release``: no run
       prints the NaN message, all 100 trim samples and the vcetrim bench at every corner run. The stalled
       gmin path at slow_cold that the same note describes is row D1.
   * - own
     - Power-up at cold_high stopped in 14 of 20 mismatch samples, on a failed Newton step while the solver
       took 1 ms steps at the servo's release.
     - serious
     - Time-step marks in the startup bench through the first 30 ms (``doc/notes/startup_cold_nan.md``).
     - ``make review-startup``: 19 of 20 samples at cold_high reach the operating point in 33 to 675 ms; the
       twentieth finds no reference operating point.

Review of the first cut
-----------------------

The first cut met every locked row on the schematic. Its review read the netlists and ran the chain at tt,
hot_low and cold_high with per-device noise, operating points, a supply-ripple run, a power-up run and an
impulse run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and result
   * - R1
     - 10 mV on vcc moved the differential output by 3.5 mV at tt (349 mV/V), because the servo
       transconductor's gates (vint and vref) carried different supply ripple. The same asymmetry charged the
       integrator at power-up and wound it up in overload.
     - serious
     - The servo is fully differential: two OTA outputs, a floating cap_cmim integrator in two opposite halves,
       the transconductor gates on the two integrator nodes, and common-mode feedback from the transconductor
       tail (``doc/notes/servo_symmetric.md``). This changed the architecture, so the changed plan went to a
       fresh review first (next table).
     - Project row psrr_1k (at most 10 mV/V at 1 kHz, nominal, every corner), signoff run: 0.006 to 0.013
       mV/V. Under mismatch the spread is wide, from a new cause (row R8). Power-up and the impulse now
       settle as rows R5 and S4 show.
   * - R2
     - 33 mV of differential output offset at fast_hot, from gate-induced drain leakage in the OTA's wide
       copy device XMcopy (100u/60u, about 3 V gate to drain). The servo note had blamed the output devices.
     - serious
     - The symmetric servo has no such device; its one copy feeds the common-mode loop, which absorbs any
       leakage, and is 10u/6u. ``doc/notes/servo.md`` now names the right device.
     - signoff run, thd bench (stretch row, whose miss at fast_hot was put down to this offset): -50.4 dBc at
       fast_hot against -48.2 before. hot_low is now the worst corner at -49.3 dBc, still a miss, listed in
       ``signoff/pending``.
   * - R3
     - The control pins and the isolate net had no capacitance, so the 1 kohm pin drive had a 5 ps time
       constant and the injector transient stopped on code edges away from tt.
     - serious
     - Wire and pin loads on every control net (100 fF on each code, test and trim pin, 60 fF on isolate,
       10 to 20 fF on buffer nets). Make-before-break steering from cross-coupled NOR gates. The termination
       split between the two buses, so neither bus floats behind the weak isolation switch at the cold
       corners. Soft-start code edges (0.02 ns to 0.2% and 0.1 ns to 1%, still 10 ns through 1 kohm) and the chain-level fixes of
       ``doc/notes/inj_corners.md``.
     - The inj bench no longer stops on a code edge: in the last release check before this record's (20 samples
       at each of the five corners) every transient that found its operating point ran to the end, but 3 of
       the 100 samples at slow_cold found no operating point, a separate fault (row D1). In this record's
       release check all 100 ran (full scale 624.1 to 637.2 nA).
   * - R4
     - Injector bit 0 reached 10.4975 nA at slow_cold against 10.5 nA, with about 2% systematic excess.
     - serious
     - Two causes (``doc/notes/inj_bit0.md``): the feed mirror was 0.4% high from unequal finger widths, now
       equal 1 um fingers; and in the PSP model the saturated last unit of a leg passes about 1.6% less than its
       share, so the excess piled up at bit 0. Legs are now eight units and rungs four, which cuts bit 0's
       excess to about 0.2% at the same gate area.
     - inj bench, signoff sim, 100 samples over the five corners, when this was mended: bit 0 from 9.80 to
       10.25 nA, nominal 10.02 to 10.05 nA. This record's release check: 9.76 to 10.30 nA over 100 samples.
   * - R5
     - The 2 mA impulse alone stopped the simulation at hot_low and cold_high; the vce bench passed there only
       because its sine ran first. Stages 2 and 3 saturate in overload.
     - serious
     - No node collapses: a DC sweep to 2 mA converges with vbase moving 33 mV, and an ideal vbase did not
       help. The run stopped on ngspice's first step after the edge's corner, a tenth of the edge, whose Newton
       iterate drove the 2 Mohm chain hundreds of volts past its rails and left a NaN in the HBT thermal state.
       Each impulse edge now opens with a 10 ns segment to 1% of its step, and the impulse runs alone for
       100 ms after the sine (``doc/notes/impulse_first_step.md``). The bench prints the lowest VCB of each
       stage and the recovery time.
     - vce bench, signoff sim at all five corners: the impulse runs alone everywhere; lowest VCB -0.64 V
       (stage 1, slow_cold), -0.91 V (stage 2), -0.87 V (stage 3), -0.92 V (followers, cold_high); recovery
       to within 10 mV of the operating point 46 to 61 ms after the impulse (worst hot_low). The recovery is
       set by the servo unwinding what it integrated while the loop's stored current held the output clipped
       for a few milliseconds, not by saturation, so the collectors were not clamped further.
   * - R6
     - Anti-parallel emitter-base clamps reverse-biased their partner's emitter-base junction to -0.93 V
       against a BVEBO of 1.0 V minimum.
     - serious
     - Every clamp is an npn13G2 base-collector diode with its emitter on its base, decided before the first
       stage was drawn (``doc/notes/clamp_reverse_bias.md``).
     - vce bench, signoff sim at all five corners: most negative VBE of any npn13G2 -0.22 V (hot_low).
   * - R7
     - Noise at hot_low is 12.76 pA/rtHz, and stage 1's own terms put the floor near 10.2.
     - minor
     - No change asked. The contributions table is kept current.
     - ``make review-noise`` after the changes of this round (schematic, ``doc/review/noise.txt``): 10.15
       pA/rtHz at tt and 12.90 at hot_low, both at 200 Hz. The input pair still leads (6.7 a side at
       hot_low), and each of the symmetric servo's four integrator devices gives about 1.5 at tt.
   * - R8
     - Found while closing R1. With mismatch the chain's supply rejection at 1 kHz spreads from 1.4 to 84 mV/V
       (median 22) over 20 samples at tt. Stage 2's resistive tail follows c1 and so vcc, about 133 uA/V of
       common-mode current, which pair and load mismatch turn into a differential signal that stage 3 gains
       up. With the servo holding 40 uA the first stage adds about 15 mV/V of its own.
     - serious
     - Not mended in this round. The resistive tail is what makes c2 follow half of vcc, which the headroom
       plan of stages 2 and 3 rests on, so a current-source tail is a redesign of both stages. Listed in
       ``signoff/pending`` with its figures.
     - ``make review-psrr`` (``doc/review/psrr.txt``): per-sample psrr with the stage-2 output ripple beside
       it.

Review of the symmetric servo
-----------------------------

Before the servo of R1 was built, a reviewer who had seen only the specification and the changed servo plan
worked cases through it with small decks of its own (servo alone, collectors held by sources). It found no
fault in the noise arithmetic (12.96 pA/rtHz at hot_low and 200 Hz expected), the common-mode loop's margin,
the headroom near vcc, leakage at 85 C, overload wind-up or start-up latch states.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and result
   * - S1
     - Symmetric gates stop supply ripple only while the transconductor is balanced. Holding a 41 uA offset,
       the two devices run at unequal currents, and with their wells on vcc 1 V on vcc gave 254 nA/V of
       differential current at 1 kHz (about 0.45 V/V at the output); 240 nA/V at slow_cold.
     - serious
     - Both transconductor wells on the tail node, the 110 uA tail cascoded, and the bias sink that feeds the
       tail's diode cascoded too (it copied vcc ripple into the tail eleven times over).
     - psrr with the servo holding about 40 uA (offset in the p-side bases of a test copy of lm_stage1):
       15.6 mV/V at tt and 15.3 at cold_high, of which about 12.6 comes from the first stage with the servo
       replaced by fixed currents. Block bench at 41 uA: 0.8 to 4.4 mV/V, but 35 mV/V at fast_hot, where the
       tail source runs close to vdsat. Both remain open under R8 in ``signoff/pending``.
   * - S2
     - The cascode of S1 eats headroom: at 2.97 V with the collectors at 1.81 V and 41 uA held, a 0.65 V head
       put the strong device in triode.
     - serious
     - Rs 4.3 kohm instead of 5.4 kohm and a 0.46 V head. The review's 41 uA case was read as a 75/35 uA
       split, but the loop offset is half the difference of the two currents, so 41 uA needs 96/14 uA and the
       strong side's resistor drop is about 0.1 V larger than the review took.
     - Block bench (collectors at 1.81 V, 41 uA): strong-side margin over vdsat 0.47, 0.083, 0.85, 0.018 and
       0.91 V at tt, slow_cold, fast_hot, hot_low and cold_high. hot_low is under the 50 mV the review asked,
       with the collectors 40 mV higher than their real level there (``doc/notes/servo_symmetric.md``).
   * - S3
     - The common-mode loop is faster than planned (the tail bootstraps the gate capacitance), 7 to 94 Hz, and
       at 100 Hz it drove 0.7 V/V of vcc ripple onto the gates.
     - minor
     - 2 x 25 pF from each gate node to ground.
     - Common-mode loop broken at the sense gate (test copy, block bench): crossover 2.1 to 3.8 Hz, 90 degrees.
   * - S4
     - Start-up is slew limited: the gates charge at 57 pA, so the common mode needs about 0.6 s and a
       whole-chain power-up run becomes long, and a short run would pass without testing anything.
     - minor
     - A matched start-up aid charges both gates at about 8 nA while the tail is more than about 0.1 V below
       rhead, and is off (under 0.1 pA at 85 C) in operation. The startup bench's flag needs the outputs to
       stay within 10 mV of the operating point to the end of a 1.5 s run.
     - Project row startup (signoff run, all five corners, nominal): reached, within 0.02 ms because nominal
       devices hold no offset. ``make review-startup`` (20 mismatch samples, ``doc/review/startup.txt``): at
       tt every sample reached, in 47 to 748 ms; at cold_high 19 of 20 reached once the bench had its
       time-step marks (15 of 20 had stopped on a time step near 9 ms before them), and the twentieth found no
       reference operating point. This record's rerun is row B6 below.

Review of the drawn stage's landing
-----------------------------------

With the drawn first stage in the chain, a review ran op-only copies of the release check's failing decks
with plain ngspice and the sign-off's options, and read the benches, the layout and the records. Its D rows are
the operating-point faults and the rest are bench, layout and record repairs. Figures marked "release check"
come from ``doc/review/release.txt`` (``signoff run --release`` on both configurations, SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and result
   * - D1
     - Six runs of the last release check lost their operating point at -40 C (the servo and startup benches
       and the model's injector block deck at slow_cold, inj samples 1, 14 and 20 at slow_cold). Dynamic gmin
       stepping stalled near 5.4e-7 S on the servo's self-biased nc line, whose only push was a 1u/200u
       pull-up, and with that mended near 6.7e-8 S on the stage-1 cascode-gate line vcg, which has no feed of
       its own until vbase is up. With both mended, inj sample 13 at fast_hot lost its operating point on the
       final gmin step: the tail's sag under gmin fired the servo's start-up detector, whose window was only
       0.12 V, about three times nVt at 85 C.
     - serious
     - XMnsu at 1u/20u (always on, 3.6 uA of supply current); XMsu in lm_bias, 1u/4u from pve to ve with its
       gate on vcas (0.06 to 6.6 nA in operation); the detector window widened to 0.24 V (XRlw 88 kohm). No
       nodeset, initial condition or solver setting was changed (``doc/notes/gmin_startups.md``).
     - op-only copies at slow_cold: the 22 decks (20 inj samples, servo, startup) complete dynamic gmin
       stepping, tightest step 2.8% between 3e-8 and 2e-7 S. ``signoff sim`` inj at slow_cold and fast_hot: 20
       of 20 each; trim at all five corners: 100 of 100. ``make review-opcount`` (``doc/review/opcount.txt``):
       every one of the release check's 281 ngspice runs reached its operating point by direct iteration or
       dynamic gmin stepping, and so did 100 of 100 psrr samples at slow_cold and 99 of 100 at cold_high (sample
       97 finds none, with the power-up aid of row B7 held off as well; listed as open). Still marginal and not mended: the injector ladder comes up leg by leg between 3e-10 and
       1e-9 S, where gmin steps fall to 0.08%.
   * - D2
     - The crossings record was made before every HBT had ``selft=0``.
     - minor
     - Regenerated with this record's circuit.
     - ``make crossings`` (``doc/review/crossings.txt``, nominal devices): all twelve benches ran at the eight
       crossings, no run needed more than dynamic gmin stepping, and every row was met (tightest vce_max 1.452 V
       at fmos_hot_high, zt_1k 1.153 mV/nA at smos_hot_low, f_low 39.6 Hz at smos_cold_high).
   * - B1
     - The servo bench wired the six blocks itself, with its own input-wiring resistors, so a slip in the top
       level (the planted crossed servo among them) could not move ``servo_pm``. Once it could, the post read
       the crossed servo's margin as 269.5 deg, which passes. The ac bench could not see the servo's sign.
     - serious
     - ``laumag_chain`` brings the servo's attenuator inputs out as ports (servop, servon) that ``laumag`` ties to
       the outputs, and the servo bench breaks the loop there. The post wraps the margin into (-180, 180] deg.
       The ac post prints the phase of the transimpedance at the lower -3 dB point, a project row of 30 to 60 deg
       at every corner (``doc/notes/servo_bench_loop.md``). The locked row's text still names the integrator
       output, which is for the lock's owner (``signoff/pending``).
     - Release check: servo_pm 89.27 to 89.69 deg, phase_f_low 45.01 to 45.15 deg. With the crossed-servo patch
       at tt: servo_pm -90.5 deg and phase_f_low -44.9 deg (``signoff sim`` on a patched copy). pytest cases for
       an integrator loop and a first-order high-pass of each sign.
   * - B2
     - The untrimmed common mode spreads from -21 to +37 mV at code 8, inside the +-50 mV of ``out_cm``, so a
       trim that does nothing would pass.
     - serious
     - Project rows from the trim run that ``out_cm`` makes, 20 samples at every corner: every step between
       adjacent codes of one sign and 5 to 15 mV (trim_step_min, trim_step_max), and the span from code 0 to 15
       at least 120 mV (trim_span). A step of the wrong sign makes both step figures fail.
     - Release check, 100 samples: steps 8.69 to 11.45 mV, span 147.4 to 169.5 mV, none reversed. pytest cases
       for a dead trim, one bit of the wrong sign, a non-monotonic trim and both slopes.
   * - B3
     - The differential output offset was not stated (ten samples at tt gave -23.7 to +32.3 mV).
     - serious
     - The trim bench prints outp - outn at code 8 in every sample (offset_mid). No row, because its repair is
       in the servo's next revision. The datasheet gives it at every corner.
     - Release check, 20 samples a corner: -34.5 to +40.0 mV at tt (sigma 20.7 mV), widest -37.0 to +43.4 mV
       at cold_high (sigma 22.9 mV).
   * - B4
     - In the drawn stage RE's p side had five Metal2 jumpers against four on the n side and RL three against
       two (about 4.9 ohm, 0.39%, on RE and 0.65% on RL), and the supply ends were not mirrored about their
       labels. 46 resistor-body nodes of the extraction hung through 1e15 ohm.
     - minor
     - The last group of segments is mirrored, so both sides have the same links, and the gnd and vcc ends
       mirror each other about centred labels. The simulated netlist puts each body's capacitance on its
       resistor's ends by position along the meander. The share to the bulk is then counted twice, once in
       the rsil model and once from the extraction, because the sign-off refuses a netlist that keeps under half
       of Magic's capacitance. That is pessimistic by about 5.4 pF spread over the RE and RL ends
       (``doc/notes/stage1_resistor_links.md``).
     - ``signoff run signoff/lm_stage1.toml --release``: SIGNOFF PASS (zero DRC errors, LVS match, stage1_rin
       84.25 ohm at hot_low, layout fault caught). Release check: f_high 278.3 kHz at hot_low (278.5 before),
       rin_1k and zt_1k unchanged. pytest cases place a known body's shares and refuse an unplaceable body.
   * - B5
     - With test low and the code toggling between 0 and 63 at 1 kHz, the steering switches' gate charge
       kicked the dump node, and the hold switches copied it onto the buses next to the isolation switches:
       154 mV peak to peak at tt, 195 mV at cold_high.
     - minor
     - The first inverter of each code buffer is a NAND with testp, so with test low every bit stays on busn
       and the code pins have no effect (``doc/notes/inj_isolation.md``).
     - Isolation bench (``signoff sim review/blocks.toml isolation``, nominal): the buses move 0.017 mV at tt,
       0.052 mV at fast_hot and 0.060 mV at hot_low; the tone reaching the input is at the bench's floor of a
       few fA. ``signoff sim`` of inj (20 samples) and tran at tt gave the same figures before and after the change.
   * - B6
     - Rows 2.1, R3, 10, 11 and S4 of this record disagreed with the runs, and the datasheet gave supply
       rejection and power-up for nominal devices only.
     - minor
     - Those rows now quote this record's runs. The datasheet gives the mismatch figures beside the nominal
       ones.
     - ``make review-psrr`` and ``make review-startup`` on this record's circuit (``doc/review/psrr.txt``,
       ``doc/review/startup.txt``). The psrr samples at tt are not the same draws as before (the loop currents
       of the same sample numbers differ), and spread from 2.0 to 112 mV/V at 1 kHz, median 20, against 1.4 to 84
       before; stage 2's output ripple still sets each figure, about 37 times over. Power-up under mismatch:
       20 of 20 samples reached at tt (49 to 584 ms) and 20 of 20 at cold_high (30 to 524 ms), cold_high
       sample 3's reference operating point included.
   * - B7
     - A 10 us power-up put 2.65 V collector-emitter on XQv at cold_high.
     - serious
     - Power-up aid in lm_bias; dump sink from iref (``doc/notes/powerup_vce.md``).
     - startup_vce row, every corner: 1.358 V worst (cold_high).
