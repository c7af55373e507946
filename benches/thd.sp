Laumag distortion at 1 kHz and 1 Vpp differential output, sine through 10 Mohm
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/drive10meg.spice

Vdp     drive_p 0 dc 1.27 ac 0.5 sin(1.27 1 1k)
Vdn     drive_n 0 dc 1.27 ac 0.5 180 sin(1.27 -1 1k)

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
* amplitude for 0.5 V peak differential from the 1 kHz transimpedance
ac lin 1 1k 1k
let gain = abs((v(outp) - v(outn)) / ((v(drive_p) - v(inp)) / 10meg))
let swing = 0.5 / gain * 10meg
let negative = -swing
alter @vdp[sin] = [ 1.27 $&swing 1k ]
alter @vdn[sin] = [ 1.27 $&negative 1k ]
tran 1u 7m 0 1u
write thd.raw v(outp) v(outn)
.endc
.end
