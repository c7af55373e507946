Laumag model block run: first stage with its bias, servo current fed at its null
* params from the runner: i_servo, the servo's current into each collector

Vcc     vcc 0 {vdd}
Vrs     vref_supply 0 {vdd}
Iref    vref_supply iref 10u
Xbias   vcc 0 iref vbase ve pve nve nls pls pptat dump ibinj ibservo lm_bias
Xstage1 vcc 0 inp inn c1p c1n q1cp q1cn vbase ve pve dump dump isolate lm_stage1

* injector isolated, its buses at dump as the hold switches leave them
Visolate isolate 0 {vdd}

Iqp     vcc q1cp {i_servo}
Iqn     vcc q1cn {i_servo}

* test current into inp, out of inn, and a DC short across the input as the loop gives, open at 1 kHz
Iin     inn inp dc 0 ac 1
Lshort  inp inn 1k

.control
set num_threads=1
op
write stage1_op.raw v(inp) v(inn) v(c1p) v(c1n) v(q1cp) v(q1cn) v(vbase) v(ve)
ac lin 1 1k 1k
write stage1_ac.raw v(inp) v(inn) v(c1p) v(c1n)
.endc
.end
