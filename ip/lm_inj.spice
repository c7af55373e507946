* lm_inj: 6-bit PMOS M-2M test current injector

.subckt lm_inj vcc gnd ibias test code0 code1 code2 code3 code4 code5 injp injn dump isolate

* ladder feed, 10 uA in, 640 nA out
* Both devices use identical 1 um fingers, so the ratio is a pure finger count (125:8). With
* 5 um fingers against 4 um the feed gave 0.4% too much from the width offset. The feed is
* 160 um2 (0.36 mV sigma(VT)) because it sets full scale.
Xdiode ibias ibias vcc vcc sg13_hv_pmos w=125u l=20u ng=125 as=125u*0.29u ad=125u*0.29u ps=2*(125u+0.29u) pd=2*(125u+0.29u)
Xfeed top ibias vcc vcc sg13_hv_pmos w=8u l=20u ng=8 as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

* M-2M ladder of 8u/2u units
* Gates sit on dump, so every leg stays saturated into a bus near VE. The bodies share one
* well tied to top: with the body on vcc the feed runs out of headroom at slow_cold, and a
* common body keeps the division exact.
* Only the last unit of a leg is saturated, and in the PSP model a saturated unit passes about
* 1.6% less than the linear-region integral says, so each leg came out slightly weaker than
* the ladder below its node. Legs are eight units and rungs four, which cuts the saturated
* share to 1/8 and the bit-0 excess from 1.3% (two-unit legs) to about 0.2% at the same area.
Xrung5_a rung5_1 dump top top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u) ; unit, a leg is 128 um2 as with two 8u/8u units
Xrung5_b rung5_2 dump rung5_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung5_c rung5_3 dump rung5_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung5_d n4 dump rung5_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung4_a rung4_1 dump n4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung4_b rung4_2 dump rung4_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung4_c rung4_3 dump rung4_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung4_d n3 dump rung4_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung3_a rung3_1 dump n3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung3_b rung3_2 dump rung3_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung3_c rung3_3 dump rung3_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung3_d n2 dump rung3_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung2_a rung2_1 dump n2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung2_b rung2_2 dump rung2_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung2_c rung2_3 dump rung2_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung2_d n1 dump rung2_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung1_a rung1_1 dump n1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung1_b rung1_2 dump rung1_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung1_c rung1_3 dump rung1_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung1_d n0 dump rung1_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

Xleg5_a leg5_1 dump top top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5_b leg5_2 dump leg5_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5_c leg5_3 dump leg5_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5_d leg5_4 dump leg5_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5_e leg5_5 dump leg5_4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5_f leg5_6 dump leg5_5 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5_g leg5_7 dump leg5_6 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5_h out5 dump leg5_7 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

Xleg4_a leg4_1 dump n4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4_b leg4_2 dump leg4_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4_c leg4_3 dump leg4_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4_d leg4_4 dump leg4_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4_e leg4_5 dump leg4_4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4_f leg4_6 dump leg4_5 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4_g leg4_7 dump leg4_6 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4_h out4 dump leg4_7 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

Xleg3_a leg3_1 dump n3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3_b leg3_2 dump leg3_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3_c leg3_3 dump leg3_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3_d leg3_4 dump leg3_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3_e leg3_5 dump leg3_4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3_f leg3_6 dump leg3_5 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3_g leg3_7 dump leg3_6 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3_h out3 dump leg3_7 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

Xleg2_a leg2_1 dump n2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2_b leg2_2 dump leg2_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2_c leg2_3 dump leg2_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2_d leg2_4 dump leg2_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2_e leg2_5 dump leg2_4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2_f leg2_6 dump leg2_5 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2_g leg2_7 dump leg2_6 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2_h out2 dump leg2_7 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

Xleg1_a leg1_1 dump n1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1_b leg1_2 dump leg1_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1_c leg1_3 dump leg1_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1_d leg1_4 dump leg1_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1_e leg1_5 dump leg1_4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1_f leg1_6 dump leg1_5 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1_g leg1_7 dump leg1_6 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1_h out1 dump leg1_7 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

Xleg0_a leg0_1 dump n0 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0_b leg0_2 dump leg0_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0_c leg0_3 dump leg0_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0_d leg0_4 dump leg0_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0_e leg0_5 dump leg0_4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0_f leg0_6 dump leg0_5 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0_g leg0_7 dump leg0_6 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0_h out0 dump leg0_7 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

* termination, split between the buses
* Each bus takes 5 nA of the termination at every code, so neither bus is left idle. At
* cold_high an idle bus drifted 0.5 V below the input (the isolation switch is in weak
* inversion there) and had to slew back when a bit moved onto it. Two units a branch keep
* the termination at eight unit lengths.
Xterm_a term_1 dump n0 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xterm_b term_2 dump term_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xterm_c term_3 dump term_2 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xterm_d term_4 dump term_3 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xterm_e term_5 dump term_4 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xterm_f term_6 dump term_5 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xterm_g split dump term_6 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xtermp_a termp_1 dump split top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xtermp_b busp dump termp_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xtermn_a termn_1 dump split top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xtermn_b busn dump termn_1 top sg13_hv_pmos w=8u l=2u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

* code buffers, first stage a NAND with testp
Xcode0an code0n code0 code0_tail gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u) ; small hv gates, loads are a few gates
Xcode0ap code0n code0 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode0bn code0b code0n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode0bp code0b code0n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode1an code1n code1 code1_tail gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode1ap code1n code1 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode1bn code1b code1n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode1bp code1b code1n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode2an code2n code2 code2_tail gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode2ap code2n code2 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode2bn code2b code2n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode2bp code2b code2n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode3an code3n code3 code3_tail gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode3ap code3n code3 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode3bn code3b code3n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode3bp code3b code3n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode4an code4n code4 code4_tail gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode4ap code4n code4 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode4bn code4b code4n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode4bp code4b code4n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode5an code5n code5 code5_tail gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode5ap code5n code5 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode5bn code5b code5n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode5bp code5b code5n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)

* make-before-break switch drivers
* Two cross-coupled NOR gates: a switch gate rises (switch off) only after the other switch's
* gate has fallen, so a leg's drain is never left floating while the code pins switch.
Xnor0pa nor0p code0b vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u) ; series pair, twice the inverter width
Xnor0pb gate0p gate0n nor0p vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor0pc gate0p code0b gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor0pd gate0p gate0n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor0na nor0n code0n vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor0nb gate0n gate0p nor0n vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor0nc gate0n code0n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor0nd gate0n gate0p gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor1pa nor1p code1b vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor1pb gate1p gate1n nor1p vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor1pc gate1p code1b gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor1pd gate1p gate1n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor1na nor1n code1n vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor1nb gate1n gate1p nor1n vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor1nc gate1n code1n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor1nd gate1n gate1p gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor2pa nor2p code2b vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor2pb gate2p gate2n nor2p vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor2pc gate2p code2b gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor2pd gate2p gate2n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor2na nor2n code2n vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor2nb gate2n gate2p nor2n vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor2nc gate2n code2n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor2nd gate2n gate2p gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor3pa nor3p code3b vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor3pb gate3p gate3n nor3p vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor3pc gate3p code3b gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor3pd gate3p gate3n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor3na nor3n code3n vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor3nb gate3n gate3p nor3n vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor3nc gate3n code3n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor3nd gate3n gate3p gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor4pa nor4p code4b vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor4pb gate4p gate4n nor4p vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor4pc gate4p code4b gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor4pd gate4p gate4n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor4na nor4n code4n vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor4nb gate4n gate4p nor4n vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor4nc gate4n code4n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor4nd gate4n gate4p gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor5pa nor5p code5b vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor5pb gate5p gate5n nor5p vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor5pc gate5p code5b gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor5pd gate5p gate5n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor5na nor5n code5n vcc vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor5nb gate5n gate5p nor5n vcc sg13_hv_pmos w=2.4u l=0.5u as=2.4u*0.29u ad=2.4u*0.29u ps=2*(2.4u+0.29u) pd=2*(2.4u+0.29u)
Xnor5nc gate5n code5n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xnor5nd gate5n gate5p gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)

* steering switches
* A low gate turns a switch on, so codeN high sends bit N to busp.
Xsteer0p busp gate0p out0 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer0n busn gate0n out0 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer1p busp gate1p out1 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer1n busn gate1n out1 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer2p busp gate2p out2 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer2n busn gate2n out2 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer3p busp gate3p out3 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer3n busn gate3n out3 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer4p busp gate4p out4 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer4n busn gate4n out4 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer5p busp gate5p out5 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer5n busn gate5n out5 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* test buffers and isolate driver
Xtestan testn test gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xtestap testn test vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xtestbn testp testn gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xtestbp testp testn vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xisolaten isolate testp gnd gnd sg13_hv_nmos w=2u l=0.5u as=2u*0.29u ad=2u*0.29u ps=2*(2u+0.29u) pd=2*(2u+0.29u)
Xisolatep isolate testp vcc vcc sg13_hv_pmos w=4u l=0.5u as=4u*0.29u ad=4u*0.29u ps=2*(4u+0.29u) pd=2*(4u+0.29u)

* bus switches, to the pins with test high and to dump with test low
Xconnectp injp testn busp vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xconnectn injn testn busn vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xdumpp dump testp busp vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xdumpn dump testp busn vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
* With test low the node between the two isolating switches would otherwise float on their leakage,
* femtoamps at -40 C, and fresh operating points failed on it at slow_cold. These hold it at dump.
Xholdp dump testp injp vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u) ; T-switch centre to dump with test low
Xholdn dump testp injn vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* NMOS halves of the switches that pass the bus level
* At slow_cold a PMOS with its gate at ground and its body on vcc is barely on at the 1.3 V bus and
* dump level, and off below it. A Newton iterate that pulled a bus or a leg output low then left it
* with only the ladder's current sources and femtoamp leakage, and fresh operating points failed.
* Each PMOS steering, dump and hold switch therefore has an NMOS in parallel, which passes the low
* levels. A steering NMOS takes the other side's gate, so it opens before its PMOS closes at a code
* edge and the leg keeps the PMOS path. These are placed last to keep the mismatch draws of the
* devices above unchanged.
Xsteer0p_nmos busp gate0n out0 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u) ; as the dump NMOS, passes the low levels
Xsteer0n_nmos busn gate0p out0 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer1p_nmos busp gate1n out1 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer1n_nmos busn gate1p out1 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer2p_nmos busp gate2n out2 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer2n_nmos busn gate2p out2 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer3p_nmos busp gate3n out3 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer3n_nmos busn gate3p out3 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer4p_nmos busp gate4n out4 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer4n_nmos busn gate4p out4 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer5p_nmos busp gate5n out5 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer5n_nmos busn gate5p out5 gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xdumpp_nmos dump testn busp gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u) ; 1.7 V of gate drive at 2.97 V, off with test high
Xdumpn_nmos dump testn busn gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xholdp_nmos dump testn injp gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u) ; as the dump NMOS
Xholdn_nmos dump testn injn gnd sg13_hv_nmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* code gating with test
* With test low the steering switches used to follow the code pins. Each edge put the switches' gate
* charge onto the buses and into dump, and the hold switches passed dump's 150 mV kick on to the nodes
* next to the isolation switches. With test low codeNn is now held high, so every bit stays on busn.
Xcode0_tailn code0_tail testp gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u) ; series half of the NAND, as the inverter's NMOS
Xcode0_parkp code0n testp vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u) ; holds code0n high with test low, as the inverter's PMOS
Xcode1_tailn code1_tail testp gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode1_parkp code1n testp vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode2_tailn code2_tail testp gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode2_parkp code2n testp vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode3_tailn code3_tail testp gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode3_parkp code3n testp vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode4_tailn code4_tail testp gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode4_parkp code4n testp vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode5_tailn code5_tail testp gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode5_parkp code5n testp vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)

* wire load estimates
* A pin carries 100 fF for about 500 um of route from the IP's edge at 0.2 fF/um, so a 1 kohm
* drive sees a 100 ps time constant and not a few picoseconds. The isolate net runs about 300 um
* to the isolation switches in lm_stage1. Local buffer nets get 10 fF (about 50 um).
Cw_code0 code0 gnd 100f
Cw_code1 code1 gnd 100f
Cw_code2 code2 gnd 100f
Cw_code3 code3 gnd 100f
Cw_code4 code4 gnd 100f
Cw_code5 code5 gnd 100f
Cw_test test gnd 100f
Cw_isolate isolate gnd 60f
Cw_code0n code0n gnd 10f
Cw_code0b code0b gnd 10f
Cw_gate0p gate0p gnd 10f
Cw_gate0n gate0n gnd 10f
Cw_code1n code1n gnd 10f
Cw_code1b code1b gnd 10f
Cw_gate1p gate1p gnd 10f
Cw_gate1n gate1n gnd 10f
Cw_code2n code2n gnd 10f
Cw_code2b code2b gnd 10f
Cw_gate2p gate2p gnd 10f
Cw_gate2n gate2n gnd 10f
Cw_code3n code3n gnd 10f
Cw_code3b code3b gnd 10f
Cw_gate3p gate3p gnd 10f
Cw_gate3n gate3n gnd 10f
Cw_code4n code4n gnd 10f
Cw_code4b code4b gnd 10f
Cw_gate4p gate4p gnd 10f
Cw_gate4n gate4n gnd 10f
Cw_code5n code5n gnd 10f
Cw_code5b code5b gnd 10f
Cw_gate5p gate5p gnd 10f
Cw_gate5n gate5n gnd 10f
Cw_testn testn gnd 10f
Cw_testp testp gnd 10f
Cw_top top gnd 10f
Cw_busp busp gnd 20f
Cw_busn busn gnd 20f
Cw_dump dump gnd 20f

.ends lm_inj
