Laumag injector full scale and bit weights into the real input, test high
.param pin_test=1 pin_trim=8 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/drive10meg.spice

Vdp     drive_p 0 1.27
Vdn     drive_n 0 1.27

* bus ammeters between the DAC and the isolation switches
Vap     injp_dac injp_sw 0
Van     injn_dac injn_sw 0

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 vint vint injp_dac injn_dac injp_sw injn_sw laumag_chain

.control
set num_threads=1
op
let supply = v(vcc)
set vs = $&supply
let delivered = (i(vap) - i(van)) / 2
set at_zero = $&delivered

* each bit alone
foreach bit 0 1 2 3 4 5
  alter vc$bit dc = $vs
  op
  let delivered = (i(vap) - i(van)) / 2
  let weight = ($&delivered - $at_zero) * 1e9
  echo "i_bit$bit = $&weight"
  alter vc$bit dc = 0
end

* full scale
foreach bit 0 1 2 3 4 5
  alter vc$bit dc = $vs
end
op
let delivered = (i(vap) - i(van)) / 2
let full = ($&delivered - $at_zero) * 1e9
echo "i_fs = $&full"
.endc
.end
