* static trim pins through 1 kohm, from pin_trim
Vtr0    trim0_drive 0 {vdd * pinbit(pin_trim, 0)}
Vtr1    trim1_drive 0 {vdd * pinbit(pin_trim, 1)}
Vtr2    trim2_drive 0 {vdd * pinbit(pin_trim, 2)}
Vtr3    trim3_drive 0 {vdd * pinbit(pin_trim, 3)}
Rtr0    trim0_drive trim0 1k
Rtr1    trim1_drive trim1 1k
Rtr2    trim2_drive trim2 1k
Rtr3    trim3_drive trim3 1k
