Laumag injector isolation, test low, codes 0 and 63 toggled at 1 kHz, loop as source
.param pin_test=0 pin_trim=8
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/loop.spice

* all six code pins toggle between 0 and 63 at 1 kHz from 500 us, with 10 ns edges that each open with a
* 0.1 ns segment to 1% of the swing (doc/notes/impulse_first_step.md)
Vcode   code_drive 0 pwl(0 0 500u 0 500000.1n {0.01 * vdd} 500.01u {vdd} 1000u {vdd} 1000000.1n {0.99 * vdd}
+ 1000.01u 0 1500u 0 1500000.1n {0.01 * vdd} 1500.01u {vdd} 2000u {vdd} 2000000.1n {0.99 * vdd} 2000.01u 0
+ 2500u 0 2500000.1n {0.01 * vdd} 2500.01u {vdd} 3000u {vdd} 3000000.1n {0.99 * vdd} 3000.01u 0 3500u 0
+ 3500000.1n {0.01 * vdd} 3500.01u {vdd} 4000u {vdd} 4000000.1n {0.99 * vdd} 4000.01u 0 4500u 0
+ 4500000.1n {0.01 * vdd} 4500.01u {vdd})
Rc0     code_drive code0 1k
Rc1     code_drive code1 1k
Rc2     code_drive code2 1k
Rc3     code_drive code3 1k
Rc4     code_drive code4 1k
Rc5     code_drive code5 1k

* unit test current into inp, out of inn, for the transimpedance at 1 kHz
Iin     inn inp dc 0 ac 1

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
ac lin 1 1k 1k
write isolation_ac.raw v(outp) v(outn)
save v(outp) v(outn) v(xdut.injp) v(xdut.injn) v(xdut.xchain.xinj.busp) v(xdut.xchain.xinj.busn) v(xdut.xchain.dump) v(xdut.xchain.vbase) v(inp) v(inn)
tran 2u 5m 0 2u
write isolation.raw v(outp) v(outn) v(xdut.injp) v(xdut.injn) v(xdut.xchain.xinj.busp) v(xdut.xchain.xinj.busn) v(xdut.xchain.dump) v(xdut.xchain.vbase) v(inp) v(inn)
.endc
.end
