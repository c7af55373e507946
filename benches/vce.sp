Laumag collector-emitter map, clipped 1 kHz sine and a 2 mA impulse through the loop
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

* 50 uA sine for two cycles (clips the output), then 2 mA for 100 us
Bsine   inn inp i = {(time > 0.5m && time < 2.5m) ? 50u * sin(6.283185307e3 * (time - 0.5m)) : 0}
Iimp    inn inp pulse(0 2m 3.5m 1u 1u 100u 10)

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 vint vint injp injn injp injn laumag_chain

.control
set num_threads=1
tran 1u 5m 0 0.5u
write vce.raw all
.endc
.end
