lm_servo power-up from empty capacitors and a 41 uA offset step, chain model
.param vq1c=1.75 zt=1.7e6

* supply and bias ramp in 10 us; the transient starts from zero (uic)
Vcc      vcc 0 dc {vdd} pwl(0 0 10u {vdd})
Ibias    ibias 0 dc 10u pwl(0 0 10u 10u)

* chain model as in lm_servo_unit.sp, following the supply as it comes up
Vq1cp    q1cp 0 dc {vq1c} pwl(0 0 10u {vq1c})
Vq1cn    q1cn 0 dc {vq1c} pwl(0 0 10u {vq1c})
Iin      0 chain pwl(0 0 100m 0 100.001m 41u)
Fservop  0 chain Vq1cp 0.5
Fservon  chain 0 Vq1cn 0.5
Rchain   chain 0 1
Cchain   chain 0 {1 / (2 * 3.14159265 * 300k)}
Boutp    outp_drive 0 v = v(vcc) / 2 + v(vcc) / {vdd} * 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Boutn    outn_drive 0 v = v(vcc) / 2 - v(vcc) / {vdd} * 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Routp    outp_drive outp 50
Routn    outn_drive outn 50
Cloadp   outp 0 10p
Cloadn   outn 0 10p
Rload    outp outn 20k
Xservo   vcc 0 ibias outp outn q1cp q1cn lm_servo

.control
set num_threads=1
tran 0.5m 1.6 0 2m uic

* common mode: the tail within 20 mV of rhead
let cm_error = v(xservo.tail) - v(xservo.rhead)
meas tran t_cm when cm_error=-20m rise=1
let t_cm_ms = t_cm * 1e3
echo "t_cm_ms = $&t_cm_ms"
let difference = v(outp) - v(outn)
meas tran before_step find difference at=99m
let before_step_mV = before_step * 1e3
echo "vout_before_step_mV = $&before_step_mV"

* offset step at 100 ms, settled within 10 mV of the final output difference
let error = abs(difference - difference[length(difference) - 1])
meas tran t_last when error=10m fall=last
let t_settle_ms = (t_last - 100m) * 1e3
let null_mV = difference[length(difference) - 1] * 1e3
echo "t_settle_41uA_ms = $&t_settle_ms"
echo "null_41uA_mV = $&null_mV"
.endc
.end
