* static code pins through 1 kohm, from pin_code
Vc0     code0_drive 0 {vdd * pinbit(pin_code, 0)}
Vc1     code1_drive 0 {vdd * pinbit(pin_code, 1)}
Vc2     code2_drive 0 {vdd * pinbit(pin_code, 2)}
Vc3     code3_drive 0 {vdd * pinbit(pin_code, 3)}
Vc4     code4_drive 0 {vdd * pinbit(pin_code, 4)}
Vc5     code5_drive 0 {vdd * pinbit(pin_code, 5)}
Rc0     code0_drive code0 1k
Rc1     code1_drive code1 1k
Rc2     code2_drive code2 1k
Rc3     code3_drive code3 1k
Rc4     code4_drive code4 1k
Rc5     code5_drive code5 1k
