Laumag output common mode at each of the 16 trim codes, loop as source
.param pin_test=0 pin_trim=0 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
dc Vtrim 0 15 1
write trim.raw v(outp) v(outn)
.endc
.end
