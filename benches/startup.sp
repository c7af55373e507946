Laumag power-up from zero supply, loop across the input, test low, trim at mid code
.param pin_test=0 pin_code=0 ramp=10u
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/loop.spice
.include $ROOT/benches/hbt_nodes.spice

* supply, reference and pins ramp together in 10 us (ramp)
* The dc values give the reference operating point; the transient starts from zero (uic).
Vcc     vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref    0 iref dc 10u pwl(0 0 {ramp} 10u)
Vtest   test_drive 0 0
Rtest   test_drive test 1k
Vtr0    trim0_drive 0 0
Vtr1    trim1_drive 0 0
Vtr2    trim2_drive 0 0
Vtr3    trim3_drive 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rtr0    trim0_drive trim0 1k
Rtr1    trim1_drive trim1 1k
Rtr2    trim2_drive trim2 1k
Rtr3    trim3_drive trim3 1k
Rc0     code0 0 1k
Rc1     code1 0 1k
Rc2     code2 0 1k
Rc3     code3 0 1k
Rc4     code4 0 1k
Rc5     code5 0 1k

* time-step marks: 1500 pulses of 20 us on a node of their own, so the first 30 ms (the ramp and the
* servo's release near 9 ms) run on steps of at most about 10 us; after them the 2 ms maximum step applies.
* On 1 ms steps at the release one failed Newton step stopped the run at cold_high.
Vmark   mark 0 pulse(0 1m 0 1u 1u 9u 20u 1500)
Rmark   mark 0 1k

* next stage's input
Cloadp  outp 0 10p
Cloadn  outn 0 10p
Rload   outp outn 20k

* the chain tied as in laumag, so that every npn13G2 node has the name the vce benches map
Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 injp injn injp injn outp outn laumag_chain

.control
set num_threads=1
op
write startup_op.raw v(outp) v(outn)
tran 10u 1.5 0 2m uic
write startup.raw all
.endc
.end
