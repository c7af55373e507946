Laumag collector-emitter map at the two end trim codes, clipped 1 kHz sine through the loop
.param pin_test=0 pin_trim=0 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice
.include $ROOT/benches/hbt_nodes.spice

* 50 uA sine for two cycles, enough to clip the output both ways
Bsine   inn inp i = {(time > 0.5m && time < 2.5m) ? 50u * sin(6.283185307e3 * (time - 0.5m)) : 0}

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 injp injn injp injn outp outn laumag_chain

.control
set num_threads=1
tran 1u 2.6m 0 0.5u
write vce_trim00.raw all
let level = v(vcc)[0]
alter vtr0 dc = $&level
alter vtr1 dc = $&level
alter vtr2 dc = $&level
alter vtr3 dc = $&level
tran 1u 2.6m 0 0.5u
write vce_trim15.raw all
.endc
.end
