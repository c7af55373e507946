* lm_servo offset step response with the chain model
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.param vq1c=1.75 zt=1.7e6
.option method=gear reltol=1e-4
.include ../../ip/lm_servo.spice

Vcc      vcc 0 {vdd}
Ibias    ibias 0 10u

* chain model as in lm_servo_unit.sp, with an input offset current stepped at 1 ms
Vq1cp    q1cp 0 {vq1c}
Vq1cn    q1cn 0 {vq1c}
Iin      0 chain pulse(0 35u 1m 1u 1u 10 20)
Fservop  0 chain Vq1cp 0.5
Fservon  chain 0 Vq1cn 0.5
Rchain   chain 0 1
Cchain   chain 0 {1 / (2 * 3.14159265 * 300k)}
Boutp    outp_drive 0 v = {vdd / 2} + 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Boutn    outn_drive 0 v = {vdd / 2} - 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Routp    outp_drive outp 50
Routn    outn_drive outn 50
Cloadp   outp 0 10p
Cloadn   outn 0 10p
Rload    outp outn 20k
Xservo   vcc 0 ibias outp outn vint vint q1cp q1cn lm_servo

.control
set num_threads=1

* settling to within 10 mV of the final output difference
* A 35 uA step clips the outputs, so the OTA slews vint at its full output current.
tran 1m 2.5 0 2m
let difference = v(outp) - v(outn)
let error = abs(difference - difference[length(difference) - 1])
meas tran t_positive when error=0.01 fall=last
let t_settle_p35uA_ms = (t_positive - 1m) * 1e3
let null_p35uA_mV = difference[length(difference) - 1] * 1e3
echo "t_settle_p35uA_ms = $&t_settle_p35uA_ms"
echo "null_p35uA_mV = $&null_p35uA_mV"

alter @iin[pulse] = [ 0 -35u 1m 1u 1u 10 20 ]
tran 1m 2.5 0 2m
let difference = v(outp) - v(outn)
let error = abs(difference - difference[length(difference) - 1])
meas tran t_negative when error=0.01 fall=last
let t_settle_m35uA_ms = (t_negative - 1m) * 1e3
let null_m35uA_mV = difference[length(difference) - 1] * 1e3
echo "t_settle_m35uA_ms = $&t_settle_m35uA_ms"
echo "null_m35uA_mV = $&null_m35uA_mV"
.endc
.end
