Laumag transimpedance, corners and input resistance through 10 Mohm
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/drive10meg.spice

Vdp     drive_p 0 dc 1.27 ac 0.5
Vdn     drive_n 0 dc 1.27 ac 0.5 180

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
ac dec 20 0.1 10meg
write ac.raw v(outp) v(outn) v(inp) v(inn) v(drive_p) v(drive_n)
.endc
.end
