Laumag injector full scale and bit weights into the real input, test high
.param pin_test=1 pin_trim=8
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/drive10meg.spice

Vdp     drive_p 0 1.27
Vdn     drive_n 0 1.27

* codes 0, 1, 2, 4, 8, 16, 32 and 63, 20 us each, 10 ns edges
* Each edge opens with a 0.02 ns segment to 0.2% and a 0.1 ns segment to 1% of its swing. ngspice's first step
* after a corner is a tenth of the next segment, and a first step of a whole nanosecond, with five pins moving
* together, stopped some samples on a Newton step that never recovered (doc/notes/impulse_first_step.md). With
* the 1% segment alone, two mismatch draws at cold_high still stopped 4 ns into the edge to code 63
* (doc/notes/powerup_vce.md).
Vc0     code0_drive 0 pwl(0u 0 20u 0 20000.02n {0.002 * vdd} 20000.1n {0.01 * vdd} 20.01u {vdd} 40u {vdd} 40000.02n {0.998 * vdd} 40000.1n {0.99 * vdd} 40.01u 0 140u 0 140000.02n {0.002 * vdd} 140000.1n {0.01 * vdd} 140.01u {vdd} 160u {vdd})
Vc1     code1_drive 0 pwl(0u 0 40u 0 40000.02n {0.002 * vdd} 40000.1n {0.01 * vdd} 40.01u {vdd} 60u {vdd} 60000.02n {0.998 * vdd} 60000.1n {0.99 * vdd} 60.01u 0 140u 0 140000.02n {0.002 * vdd} 140000.1n {0.01 * vdd} 140.01u {vdd} 160u {vdd})
Vc2     code2_drive 0 pwl(0u 0 60u 0 60000.02n {0.002 * vdd} 60000.1n {0.01 * vdd} 60.01u {vdd} 80u {vdd} 80000.02n {0.998 * vdd} 80000.1n {0.99 * vdd} 80.01u 0 140u 0 140000.02n {0.002 * vdd} 140000.1n {0.01 * vdd} 140.01u {vdd} 160u {vdd})
Vc3     code3_drive 0 pwl(0u 0 80u 0 80000.02n {0.002 * vdd} 80000.1n {0.01 * vdd} 80.01u {vdd} 100u {vdd} 100000.02n {0.998 * vdd} 100000.1n {0.99 * vdd} 100.01u 0 140u 0 140000.02n {0.002 * vdd} 140000.1n {0.01 * vdd} 140.01u {vdd} 160u {vdd})
Vc4     code4_drive 0 pwl(0u 0 100u 0 100000.02n {0.002 * vdd} 100000.1n {0.01 * vdd} 100.01u {vdd} 120u {vdd} 120000.02n {0.998 * vdd} 120000.1n {0.99 * vdd} 120.01u 0 140u 0 140000.02n {0.002 * vdd} 140000.1n {0.01 * vdd} 140.01u {vdd} 160u {vdd})
Vc5     code5_drive 0 pwl(0u 0 120u 0 120000.02n {0.002 * vdd} 120000.1n {0.01 * vdd} 120.01u {vdd} 160u {vdd})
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
tran 50n 160u 0 0.5u
write inj.raw i(vap) i(van)
.endc
.end
