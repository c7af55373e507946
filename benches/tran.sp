Laumag whole-chain transient, injector toggled between codes 16 and 48 at 1 kHz
.param pin_test=1 pin_trim=8
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/drive10meg.spice

Vdp     drive_p 0 1.27
Vdn     drive_n 0 1.27

* codes 16 and 48 differ in bit 5 alone, 320 nA
Vc0     code0_drive 0 0
Vc1     code1_drive 0 0
Vc2     code2_drive 0 0
Vc3     code3_drive 0 0
Vc4     code4_drive 0 {vdd}
* bit 5 toggles at 1 kHz with 10 ns edges, each opening with a 0.1 ns segment to 1% of its swing
* (doc/notes/impulse_first_step.md)
Vc5     code5_drive 0 pwl(0 0 500u 0 500000.1n {0.01 * vdd} 500.01u {vdd} 1000u {vdd} 1000000.1n {0.99 * vdd}
+ 1000.01u 0 1500u 0 1500000.1n {0.01 * vdd} 1500.01u {vdd} 2000u {vdd} 2000000.1n {0.99 * vdd} 2000.01u 0
+ 2500u 0 2500000.1n {0.01 * vdd} 2500.01u {vdd} 3000u {vdd} 3000000.1n {0.99 * vdd} 3000.01u 0 3500u 0
+ 3500000.1n {0.01 * vdd} 3500.01u {vdd} 4000u {vdd} 4000000.1n {0.99 * vdd} 4000.01u 0 4500u 0
+ 4500000.1n {0.01 * vdd} 4500.01u {vdd})
Rc0     code0_drive code0 1k
Rc1     code1_drive code1 1k
Rc2     code2_drive code2 1k
Rc3     code3_drive code3 1k
Rc4     code4_drive code4 1k
Rc5     code5_drive code5 1k

* bus ammeters between the DAC and the isolation switches
Vap     injp_dac injp_sw 0
Van     injn_dac injn_sw 0

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 injp_dac injn_dac injp_sw injn_sw outp outn laumag_chain

.control
set num_threads=1
tran 2u 5m 0 2u
write tran.raw v(outp) v(outn) i(vap) i(van)
.endc
.end
