Design review record
====================

This table follows the findings of the design review of the plan (section "Design review of the plan") and the
three cases of the second review. Each line gives the failing case, how serious it is, what the design does
about it, and the test or run that covers it with its present result. All figures are from the schematic
(no layout is drawn yet). "signoff run" is ``signoff run signoff/laumag.toml``; the review runs are make
targets whose output is committed in ``doc/review/``.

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
       The extracted-layout run is open (pending ``stage1_layout``).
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
     - Cascodes are sg13_hv NMOS with the body on the source in an isolation box. A one-device test cell was
       extracted and matched by the sign-off (``doc/notes/isolated_cascode.md``, ``make casc-test``).
     - ``make review-dcmap``: cascode VGS 0.71 to 0.94 V, VDS 0.51 to 1.28 V, stage-1 VCB at least -0.36 V.
   * - 8
     - Overload drives the cut-off stage-2 side towards vcc.
     - serious
     - Anti-parallel npn13G2 clamps across c2p and c2n (a differential clamp, not one to the quiescent level as
       the plan had it).
     - signoff run, vce bench (clipped sine and impulse): stage-2 VCE at most 1.39 V (slow_cold).
   * - 9
     - A milliamp impulse reverse-biases emitter-base junctions past BVEBO.
     - serious
     - Anti-parallel clamps across inp/inn and across c1p/c1n, and collector-to-emitter clamps (case 3).
     - signoff run, vce bench with 2 mA for 100 us through the loop: most negative VBE -0.93 V (a clamp
       diode at the cold corners) against BVEBO 1.0 V minimum, so the margin is small.
   * - 10
     - The servo range must cover a 4-sigma loop offset current (41 uA at cold_high).
     - serious
     - Servo range of about +-45 to 55 uA (lm_servo block bench).
     - ``make review-servo-range`` (offset in the p-side bases of a test copy of lm_stage1, one operating
       point each 0.25 mV): at cold_high the output is held up to +51.2 and -44.8 uA of loop current, so
       the 41 uA is covered with 4 uA to spare on the negative side (``doc/review/servo_range.txt``).
   * - 11
     - Lower -3 dB point at cold_high.
     - minor
     - rppd degeneration in the servo, f_L about 18 Hz at tt.
     - signoff run: f_low 35.7 Hz at cold_high.
   * - 12
     - Input resistance at hot_low.
     - minor
     - Ic 1.0 mA at tt.
     - signoff run: rin_1k 83.9 ohm at hot_low. The wiring resistance comes with the drawn stage.
   * - 2.1
     - Wrong DAC bit weights pass i_fs; the tester's step must be known and keep the output linear.
     - serious
     - The tran bench steps bit 5 alone (codes 16 and 48, 320 nA, about 0.55 V at the output at tt). Each bit
       is a project row (inj_bit0 to inj_bit5, 10 nA times 2^n within 5%, 20 samples).
     - signoff run: all six bits met; bit 0 from 9.89 to 10.45 nA. The iref mirrors were lengthened to L = 10 um and the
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
       one transient (``doc/notes/op_convergence.md``). Still open: the injector transient stops on code
       edges at hot_low and cold_high (pending ``inj_corners``).
     - signoff run: every sample of trim and inj runs at tt. ``make review-trim``: all 20 samples run at
       cold_high and hot_low.
