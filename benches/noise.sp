Laumag input-referred current noise, loop as source, injector off
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

* test current into inp, out of inn
Iin     inn inp dc 0 ac 1

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
noise v(outp,outn) Iin dec 20 200 40k
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
