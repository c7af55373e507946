Laumag collector-emitter map, clipped 1 kHz sine and a 2 mA impulse through the loop
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice
.include $ROOT/benches/hbt_nodes.spice

* 50 uA sine for two cycles, which clips the output both ways
Vsine   sine_on 0 1
Bsine   inn inp i = {(time > 0.5m && time < 2.5m) ? 50u * sin(6.283185307e3 * (time - 0.5m)) : 0} * v(sine_on)

* 2 mA for 100 us with 1 us edges, in a run of its own (set below) that lasts until the servo has unwound
* Each edge opens with a 10 ns segment to 1% of its step. ngspice takes its first step after a corner as a
* tenth of the next segment, and a first step of 10% of 2 mA drove the Newton iterate of the 2 Mohm chain
* hundreds of volts past its rails, where the run stopped (doc/notes/impulse_first_step.md).
Iimp    inn inp dc 0 pwl(0 0 1m 0)

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 injp injn injp injn outp outn laumag_chain

.control
set num_threads=1
tran 1u 2.6m 0 1u
write vce_sine.raw all
alter vsine dc = 0
alter @iimp[pwl] = [ 0 0 0.5m 0 0.50001m 20u 0.501m 2m 0.6m 2m 0.60001m 1.98m 0.601m 0 ]
tran 1u 100m 0 20u
write vce_impulse.raw all
.endc
.end
