Laumag idle supply power from a transient
.param pin_test=0 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/trim_static.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
tran 1u 200u
meas tran supply_current avg i(vcc) from=100u to=200u
meas tran supply_voltage avg v(vcc) from=100u to=200u
meas tran iref_voltage avg v(iref) from=100u to=200u
let power = (-supply_current * supply_voltage + 10u * iref_voltage) * 1e3
echo "p_supply = $&power"
.endc
.end
