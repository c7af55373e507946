Laumag model block run: DC servo with its bias and the first stage, outputs driven
* params from the runner: none beyond vdd

Vcc     vcc 0 {vdd}
Vrs     vref_supply 0 {vdd}
Iref    vref_supply iref 10u
Xbias   vcc 0 iref vbase ve pve nve nls pls pptat dump ibinj ibservo lm_bias
Xservo  vcc 0 ibservo outp outn q1cp q1cn lm_servo

* the first stage as in the chain, its collectors fed by the servo through current senses
Xstage1 vcc 0 s1_inp s1_inn s1_c1p s1_c1n q1cp_stage q1cn_stage vbase ve pve dump dump s1_isolate lm_stage1
Vs1iso  s1_isolate 0 {vdd}
* the loop across its input, a DC short as in the chain
Rloop   s1_inp loop_mid 10
Lloop   loop_mid s1_inn 100m

* outputs at mid-supply, as after trim
Vop     outp 0 dc {vdd / 2} ac 0.5
Von     outn 0 dc {vdd / 2} ac 0.5 180

Vqp     q1cp q1cp_stage 0
Vqn     q1cn q1cn_stage 0
* differential servo current, 1 V per A, for the noise analysis
Bq      q_diff 0 v = i(vqp) - i(vqn)

.control
set num_threads=1
op
write servo_op.raw i(vqp) i(vqn) v(q1cp)
ac lin 1 1k 1k
write servo_ac.raw v(outp) v(outn) v(xservo.ap) v(xservo.an) v(xservo.vintp) v(xservo.vintn) i(vqp) i(vqn)
noise v(q_diff) vop dec 20 100 100k
setplot noise1
write servo_noise.raw onoise_spectrum
.endc
.end
