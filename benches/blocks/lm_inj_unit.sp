* lm_inj unit testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.option method=gear reltol=1e-4
.include ../../ip/lm_inj.spice

* supply, bias and held nodes
Vvcc vcc 0 {vdd}
Ibias ibias 0 10u
Vdump dump 0 1.25
Vinjp injp 0 1.25
Vinjn injn 0 1.25

* code and test drivers
* Vselect picks the static code (0 to 63) and Vtoggle adds bit 5 in the transient only.
Vselect select 0 0
Vtestlevel testlevel 0 1
Bcode0 drive0 0 V = {vdd} * (floor((V(select) + 0.5) / 1) - 2 * floor((V(select) + 0.5) / 2))
Bcode1 drive1 0 V = {vdd} * (floor((V(select) + 0.5) / 2) - 2 * floor((V(select) + 0.5) / 4))
Bcode2 drive2 0 V = {vdd} * (floor((V(select) + 0.5) / 4) - 2 * floor((V(select) + 0.5) / 8))
Bcode3 drive3 0 V = {vdd} * (floor((V(select) + 0.5) / 8) - 2 * floor((V(select) + 0.5) / 16))
Bcode4 drive4 0 V = {vdd} * (floor((V(select) + 0.5) / 16) - 2 * floor((V(select) + 0.5) / 32))
Bcode5 drive5 0 V = {vdd} * (floor((V(select) + 0.5) / 32) - 2 * floor((V(select) + 0.5) / 64))
Btest drivetest 0 V = {vdd} * V(testlevel)
Vtoggle toggle5 drive5 dc 0 pulse(0 {vdd} 0.5m 10n 10n 0.49999m 1m)
R0 drive0 code0 1k
R1 drive1 code1 1k
R2 drive2 code2 1k
R3 drive3 code3 1k
R4 drive4 code4 1k
R5 toggle5 code5 1k
Rtest drivetest test 1k

* isolate wire and gate load estimate
Cw_isolate isolate 0 1p

Xinj vcc 0 ibias test code0 code1 code2 code3 code4 code5 injp injn dump isolate lm_inj

.control
set num_threads=1

* static codes, test high
dc vselect 0 63 1
let half = (i(vinjp) - i(vinjn)) / 2
let total = i(vinjp) + i(vinjn)
let i_fs = (half[63] - half[0]) * 1e9
let i_cm_step = (total[63] - total[0]) * 1e9
echo "i_fs = $&i_fs"
let bit = 0
while bit < 6
  let weight = 2^bit
  let i_bit = (half[weight] - half[0]) * 1e9
  echo "i_bit$&bit = $&i_bit"
  let bit = bit + 1
end
echo "i_cm_step = $&i_cm_step"

* test low
alter vtestlevel dc=0
dc vselect 0 63 63
let leak = abs(i(vinjp)) + abs(i(vinjn))
let i_off = vecmax(leak) * 1e12
echo "i_off = $&i_off"
alter vtestlevel dc=1

* code 16 to 48 at 1 kHz
alter vselect dc=16
tran 100n 2.5m 0 0.2u
meas tran i_low avg i(vinjp) from=1.4m to=1.49m
meas tran i_high avg i(vinjp) from=1.9m to=1.99m
let miss = abs(i(vinjp) - i_high) - 0.01 * abs(i_high - i_low)
meas tran t_rise when miss=0 fall=last from=1.5m to=1.99m
let miss = abs(i(vinjp) - i_low) - 0.01 * abs(i_high - i_low)
meas tran t_fall when miss=0 fall=last from=2.0m to=2.49m
let rise = t_rise - 1.5m
let fall = t_fall - 2.0m
let settle_us = (rise + fall + abs(rise - fall)) / 2 * 1e6
echo "settle_us = $&settle_us"
meas tran i_supply avg i(vvcc) from=1.5m to=2.5m
let i_vcc = (-i_supply - 10u) * 1e6
echo "i_vcc = $&i_vcc"
.endc
.end
