Laumag model block run: stages 2 and 3 with their bias, driven at the stage-1 collectors' level
* params from the runner: v_c1p, v_c1n

.func pinbit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}
.param pin_trim=8

Vcc     vcc 0 {vdd}
Vrs     vref_supply 0 {vdd}
Iref    vref_supply iref 10u
Xbias   vcc 0 iref vbase ve pve nve nls pls pptat dump ibinj ibservo lm_bias
Xstage2 vcc 0 c1p c1n c2p c2n pve pptat trim0 trim1 trim2 trim3 lm_stage2

* the first stage as the bias's load, since its replica and pair base currents set vbase
Xstage1 vcc 0 s1_inp s1_inn s1_c1p s1_c1n s1_q1cp s1_q1cn vbase ve pve dump dump s1_isolate lm_stage1
Vs1iso  s1_isolate 0 {vdd}
* the loop across its input, a DC short as in the chain
Rloop   s1_inp loop_mid 10
Lloop   loop_mid s1_inn 100m
Xstage3 vcc 0 c2p c2n outp outn pve nve nls pls lm_stage3

Vc1p    c1p 0 dc {v_c1p} ac 0.5
Vc1n    c1n 0 dc {v_c1n} ac 0.5 180

* trim at mid code through 1 kohm
Vtr0    trim0_drive 0 {vdd * pinbit(pin_trim, 0)}
Vtr1    trim1_drive 0 {vdd * pinbit(pin_trim, 1)}
Vtr2    trim2_drive 0 {vdd * pinbit(pin_trim, 2)}
Vtr3    trim3_drive 0 {vdd * pinbit(pin_trim, 3)}
Rtr0    trim0_drive trim0 1k
Rtr1    trim1_drive trim1 1k
Rtr2    trim2_drive trim2 1k
Rtr3    trim3_drive trim3 1k

* next stage's input
Cloadp  outp 0 10p
Cloadn  outn 0 10p
Rload   outp outn 20k

.control
set num_threads=1
op
write stages23_op.raw v(c2p) v(c2n) v(outp) v(outn)
ac dec 20 10 1g
write stages23_ac.raw v(c1p) v(c1n) v(c2p) v(c2n) v(outp) v(outn) i(vc1p) i(vc1n)
noise v(outp, outn) vc1p dec 20 100 100k
setplot noise1
write stages23_noise.raw onoise_spectrum
.endc
.end
