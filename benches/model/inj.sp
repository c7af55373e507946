Laumag model block run: injector with its bias, buses held at VE, test high
* params from the runner: none beyond vdd

.func pinbit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}
.param code=0

Vcc     vcc 0 {vdd}
Vrs     vref_supply 0 {vdd}
Iref    vref_supply iref 10u
Xbias   vcc 0 iref vbase ve pve nve nls pls pptat dump_bias ibinj ibservo lm_bias
Xinj    vcc 0 ibinj test code0 code1 code2 code3 code4 code5 injp injn dump isolate lm_inj

* the first stage as the bias's load, since its replica and pair base currents set vbase
Xstage1 vcc 0 s1_inp s1_inn s1_c1p s1_c1n s1_q1cp s1_q1cn vbase ve pve dump_bias dump_bias s1_isolate lm_stage1
Vs1iso  s1_isolate 0 {vdd}
* the loop across its input, a DC short as in the chain
Rloop   s1_inp loop_mid 10
Lloop   loop_mid s1_inn 100m

* the termination's current, through the dump line into the bias
Vdump   dump dump_bias 0

Vtest   test 0 {vdd}
Vc0     code0 0 {vdd * pinbit(code, 0)}
Vc1     code1 0 {vdd * pinbit(code, 1)}
Vc2     code2 0 {vdd * pinbit(code, 2)}
Vc3     code3 0 {vdd * pinbit(code, 3)}
Vc4     code4 0 {vdd * pinbit(code, 4)}
Vc5     code5 0 {vdd * pinbit(code, 5)}

Eb      bus_ref 0 ve 0 1
Vinjp   injp bus_ref 0
Vinjn   injn bus_ref 0

.control
set num_threads=1
op
write inj_0.raw i(vinjp) i(vinjn) i(vdump)
alterparam code=1
reset
op
write inj_1.raw i(vinjp) i(vinjn) i(vdump)
alterparam code=2
reset
op
write inj_2.raw i(vinjp) i(vinjn) i(vdump)
alterparam code=4
reset
op
write inj_4.raw i(vinjp) i(vinjn) i(vdump)
alterparam code=8
reset
op
write inj_8.raw i(vinjp) i(vinjn) i(vdump)
alterparam code=16
reset
op
write inj_16.raw i(vinjp) i(vinjn) i(vdump)
alterparam code=32
reset
op
write inj_32.raw i(vinjp) i(vinjn) i(vdump)
.endc
.end
