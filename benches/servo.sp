Laumag servo loop gain, loop broken at the integrator output
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

* series injection: DC loop stays closed, the gate side has no load
Vbreak  vgm vint dc 0 ac 1

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 vint vgm injp injn injp injn laumag_chain

.control
set num_threads=1
ac dec 20 0.01 100k
write servo.raw v(vint) v(vgm)
.endc
.end
