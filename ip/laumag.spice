* laumag: top level of the VLF current preamplifier
*
* laumag_chain keeps the injector buses (injp_dac/injp_sw, injn_dac/injn_sw) and the servo's
* attenuator inputs (servop/servon) as separate ports, so that benches can read the bus currents
* and break the servo loop. laumag ties each pair.

.subckt laumag_chain vcc gnd inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 injp_dac injn_dac injp_sw injn_sw servop servon
Xbias   vcc gnd iref vbase ve pve nve nls pls pptat dump ibinj ibservo lm_bias
Xstage1 vcc gnd inp_cell inn_cell c1p c1n q1cp q1cn vbase ve pve injp_sw injn_sw isolate lm_stage1
Xstage2 vcc gnd c1p c1n c2p c2n pve pptat trim0 trim1 trim2 trim3 lm_stage2
Xstage3 vcc gnd c2p c2n outp outn pve nve nls pls lm_stage3
Xservo  vcc gnd ibservo servop servon q1cp q1cn lm_servo
Xinj    vcc gnd ibinj test code0 code1 code2 code3 code4 code5 injp_dac injn_dac dump isolate lm_inj

* input wiring of the drawn stage, pin to the 32 emitters of a side
* Extraction gives capacitance only, so its resistance stands here: 57 and 58 mohm at typical sheet and
* 27 C, 111 and 112 mohm at the high sheet and 85 C. We carry the high sheet at every corner.
Rwirep  inp inp_cell 92m tc1=3.5m
Rwiren  inn inn_cell 93m tc1=3.5m
.ends laumag_chain

.subckt laumag vcc gnd inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3
Xchain  vcc gnd inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 injp injn injp injn outp outn laumag_chain
.ends laumag
