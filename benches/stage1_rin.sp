Laumag first stage alone: differential input resistance at 1 kHz
.include $ROOT/ip/lm_bias.spice
.include $ROOT/ip/lm_stage2.spice

Vcc     vcc 0 {vdd}
Vrs     vref_supply 0 {vdd}
Iref    vref_supply iref 10u

* stage-2 trim at mid code (8) through 1 kohm
Vtrh    trim_high 0 {vdd}
Rtr0    0 trim0 1k
Rtr1    0 trim1 1k
Rtr2    0 trim2 1k
Rtr3    trim_high trim3 1k

* injector switches off (test low), their buses on the bias block's dump node
Viso    isolate_drive 0 {vdd}
Riso    isolate_drive isolate 1k

* current drive through 10 Mohm into each input, at about the input's DC level
Vdp     drive_p 0 dc 1.27 ac 0.5
Vdn     drive_n 0 dc 1.27 ac 0.5 180
Rsp     drive_p inp 10meg
Rsn     drive_n inn 10meg

Xbias   vcc 0 iref vbase ve pve nve nls pls pptat dump ibinj ibservo lm_bias
Xdut    vcc 0 inp inn c1p c1n q1cp q1cn vbase ve pve dump dump isolate lm_stage1
Xnext   vcc 0 c1p c1n c2p c2n pve pptat trim0 trim1 trim2 trim3 lm_stage2

.control
set num_threads=1
op
ac dec 10 100 10k
let current = ((v(drive_p) - v(inp)) + (v(inn) - v(drive_n))) / 20meg
let resistance = real((v(inp) - v(inn)) / current)
meas ac rin_1k find resistance at=1k
.endc
.end
