Laumag output common mode and differential offset at each of the 16 trim codes, loop as source
.param pin_test=0 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

* the trapezoidal rule gets through the code edges, where gear stops on a time step
.option method=trap

* trim code stepped from 0 to 15, 20 us a code, 10 ns edges
Vtr0    trim0_drive 0 pulse(0 {vdd} 20u 10n 10n 19.99u 40u)
Vtr1    trim1_drive 0 pulse(0 {vdd} 40u 10n 10n 39.99u 80u)
Vtr2    trim2_drive 0 pulse(0 {vdd} 80u 10n 10n 79.99u 160u)
Vtr3    trim3_drive 0 pulse(0 {vdd} 160u 10n 10n 159.99u 320u)
Rtr0    trim0_drive trim0 1k
Rtr1    trim1_drive trim1 1k
Rtr2    trim2_drive trim2 1k
Rtr3    trim3_drive trim3 1k

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
tran 50n 320u 0 0.5u
write trim.raw v(outp) v(outn)
.endc
.end
