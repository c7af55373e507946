Laumag supply rejection, 10 mV on vcc, loop as the source
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

* Only vcc carries the ripple. The reference current and the pin drivers keep their own quiet
* sources, as on the tester. The loop current is the offset that the servo holds, and the
* stage-2 output ripple (uV/V) is printed because stage 2 converts most of the supply ripple
* under mismatch.
.control
set num_threads=1
op
let loop_current = (v(inp) - v(loop_mid)) / 10 * 1e6
echo "loop_current_uA = $&loop_current"
alter vcc acmag = 10m
ac dec 10 10 100k
let rejection = mag(v(outp) - v(outn)) / 10m * 1e3
meas ac psrr_100 find rejection at=100
meas ac psrr_1k find rejection at=1k
meas ac psrr_10k find rejection at=10k
let stage2 = mag(v(xdut.xchain.c2p) - v(xdut.xchain.c2n)) / 10m * 1e6
meas ac stage2_ripple_1k find stage2 at=1k
.endc
.end
