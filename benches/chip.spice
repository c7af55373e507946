* bench fixture: supply, reference, static pins through 1 kohm, output load
*
* A bench sets pin_test and pin_trim with .param before including this file,
* and brings its own code pins and input source.

.func pinbit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}

Vcc     vcc 0 {vdd}
Vrs     vref_supply 0 {vdd}
Iref    vref_supply iref 10u

Vtest   test_drive 0 {vdd * pin_test}
Rtest   test_drive test 1k
* trim pins from one level, so that a dc sweep can step the code
Vtrim   trim_select 0 {pin_trim}
Btr0    trim0_drive 0 V = {vdd} * (floor((V(trim_select) + 0.5) / 1) - 2 * floor((V(trim_select) + 0.5) / 2))
Btr1    trim1_drive 0 V = {vdd} * (floor((V(trim_select) + 0.5) / 2) - 2 * floor((V(trim_select) + 0.5) / 4))
Btr2    trim2_drive 0 V = {vdd} * (floor((V(trim_select) + 0.5) / 4) - 2 * floor((V(trim_select) + 0.5) / 8))
Btr3    trim3_drive 0 V = {vdd} * (floor((V(trim_select) + 0.5) / 8) - 2 * floor((V(trim_select) + 0.5) / 16))
Rtr0    trim0_drive trim0 1k
Rtr1    trim1_drive trim1 1k
Rtr2    trim2_drive trim2 1k
Rtr3    trim3_drive trim3 1k

* next stage's input
Cloadp  outp 0 10p
Cloadn  outn 0 10p
Rload   outp outn 20k
