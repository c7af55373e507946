Laumag servo loop gain, loop broken in antiphase at the servo's attenuator inputs inside laumag_chain
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

* The chain's own top level, with the servo's attenuator inputs (servop, servon) brought out and
* driven through the break. Series sources in antiphase keep the DC loop closed. The emitter
* followers drive the break from tens of ohms into the 1 Mohm attenuator, so voltage injection
* reads the loop gain.
Vbreakp servop outp dc 0 ac 0.5
Vbreakn servon outn dc 0 ac 0.5 180

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 injp injn injp injn servop servon laumag_chain

.control
set num_threads=1
ac dec 20 0.01 100k
write servo.raw v(outp) v(outn) v(servop) v(servon)
.endc
.end
