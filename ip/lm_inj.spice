* lm_inj: 6-bit PMOS M-2M test current injector

.subckt lm_inj vcc gnd ibias test code0 code1 code2 code3 code4 code5 injp injn dump isolate

* ladder feed, 10 uA in, 640 nA out
* Same 20 um length and 15.625:1 width ratio, so the copy is a pure geometry ratio.
* The source is 160 um2 (0.36 mV sigma(VT)) because it sets full scale.
Xdiode ibias ibias vcc vcc sg13_hv_pmos w=125u l=20u ng=25 as=125u*0.29u ad=125u*0.29u ps=2*(125u+0.29u) pd=2*(125u+0.29u)
Xfeed top ibias vcc vcc sg13_hv_pmos w=8u l=20u ng=2 as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

* M-2M ladder, 8u/8u units
* Gates sit on dump, so every leg stays saturated into a bus near VE.
* The bodies share one well tied to top. With the body on vcc the body effect lifts top
* by about 0.4 V and the feed runs out of headroom at slow_cold, and a common body keeps
* the division exact. Each leg is two units in series because a one-unit leg against a
* two-unit rung gave a 3% systematic error on bit 0 in the PSP model (1.3% this way).
Xrung5 n4 dump top top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung4 n3 dump n4 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung3 n2 dump n3 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung2 n1 dump n2 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xrung1 n0 dump n1 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

Xleg5a mid5 dump top top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg5b out5 dump mid5 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4a mid4 dump n4 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg4b out4 dump mid4 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3a mid3 dump n3 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg3b out3 dump mid3 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2a mid2 dump n2 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg2b out2 dump mid2 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1a mid1 dump n1 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg1b out1 dump mid1 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0a mid0 dump n0 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xleg0b out0 dump mid0 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xterma midt dump n0 top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)
Xtermb dump dump midt top sg13_hv_pmos w=8u l=8u as=8u*0.29u ad=8u*0.29u ps=2*(8u+0.29u) pd=2*(8u+0.29u)

* code buffers
Xcode0an code0n code0 gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode0ap code0n code0 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode0bn code0p code0n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode0bp code0p code0n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode1an code1n code1 gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode1ap code1n code1 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode1bn code1p code1n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode1bp code1p code1n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode2an code2n code2 gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode2ap code2n code2 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode2bn code2p code2n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode2bp code2p code2n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode3an code3n code3 gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode3ap code3n code3 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode3bn code3p code3n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode3bp code3p code3n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode4an code4n code4 gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode4ap code4n code4 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode4bn code4p code4n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode4bp code4p code4n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode5an code5n code5 gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode5ap code5n code5 vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)
Xcode5bn code5p code5n gnd gnd sg13_hv_nmos w=0.6u l=0.5u as=0.6u*0.29u ad=0.6u*0.29u ps=2*(0.6u+0.29u) pd=2*(0.6u+0.29u)
Xcode5bp code5p code5n vcc vcc sg13_hv_pmos w=1.2u l=0.5u as=1.2u*0.29u ad=1.2u*0.29u ps=2*(1.2u+0.29u) pd=2*(1.2u+0.29u)

* steering switches
* A low gate turns a switch on, so codeN high (codeNn low) sends bit N to busp.
Xsteer0p busp code0n out0 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer0n busn code0p out0 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer1p busp code1n out1 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer1n busn code1p out1 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer2p busp code2n out2 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer2n busn code2p out2 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer3p busp code3n out3 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer3n busn code3p out3 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer4p busp code4n out4 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer4n busn code4p out4 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer5p busp code5n out5 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
Xsteer5n busn code5p out5 vcc sg13_hv_pmos w=1u l=0.5u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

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

* wire load estimates
Cw_top top gnd 10f
Cw_busp busp gnd 20f
Cw_busn busn gnd 20f
Cw_testn testn gnd 10f
Cw_testp testp gnd 10f
Cw_dump dump gnd 20f

.ends lm_inj
