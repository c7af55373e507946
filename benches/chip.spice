* bench fixture: supply, reference, static pins through 1 kohm, output load
*
* A bench sets pin_test with .param before including this file, and brings
* its own trim and code pins and input source.

.func pinbit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}

Vcc     vcc 0 {vdd}
Vrs     vref_supply 0 {vdd}
Iref    vref_supply iref 10u

Vtest   test_drive 0 {vdd * pin_test}
Rtest   test_drive test 1k
* next stage's input
Cloadp  outp 0 10p
Cloadn  outn 0 10p
Rload   outp outn 20k
