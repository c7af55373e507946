Laumag servo loop gain, loop broken in antiphase at the servo inputs
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

* chain from its blocks, as laumag_chain, with the servo inputs taken through the break
Xbias   vcc 0 iref vbase ve pve nve nls pls pptat dump ibinj ibservo lm_bias
Xstage1 vcc 0 inp_cell inn_cell c1p c1n q1cp q1cn vbase ve pve injp injn isolate lm_stage1
Rwirep  inp inp_cell 92m tc1=3.5m
Rwiren  inn inn_cell 93m tc1=3.5m
Xstage2 vcc 0 c1p c1n c2p c2n pve pptat trim0 trim1 trim2 trim3 lm_stage2
Xstage3 vcc 0 c2p c2n outp outn pve nve nls pls lm_stage3
Xservo  vcc 0 ibservo servop servon q1cp q1cn lm_servo
Xinj    vcc 0 ibinj test code0 code1 code2 code3 code4 code5 injp injn dump isolate lm_inj

* Series sources in antiphase keep the DC loop closed. The emitter followers drive the break
* from tens of ohms into the 1 Mohm attenuator, so voltage injection reads the loop gain.
Vbreakp servop outp dc 0 ac 0.5
Vbreakn servon outn dc 0 ac 0.5 180

.control
set num_threads=1
ac dec 20 0.01 100k
write servo.raw v(outp) v(outn) v(servop) v(servon)
.endc
.end
