* a small netlist in the form Magic writes, with resistor bodies on floating nodes (typed for the sim_netlist tests)
.subckt lm_stage1 vcc gnd inp c1p isolate
X0 inp net_a gnd rsil l=0.1m w=10u
X1 net_a net_b gnd rsil l=0.1m w=10u
X2 gnd net_b gnd rsil l=0.2m w=10u
X3 c1p vcc gnd rsil l=0.1785m w=10u
X4 c1p isolate inp gnd npn13g2 nx=1
Cw0 gnd body_0 1.5e-13
Cw1 body_0 inp 8e-16
Cw2 body_0 net_a 6e-16
Cw3 body_0 net_b 2e-16
Cw4 gnd body_1 1.5e-13
Cw5 body_1 net_a 6e-16
Cw6 body_1 net_b 5e-16
Cw7 body_1 inp 1e-16
Cw8 body_1 isolate 8e-15
Cw9 gnd body_2 3e-13
Cw10 body_2 net_b 4e-16
Cw11 body_2 net_a 2e-16
Cw12 body_0 body_3 1e-15
Cw13 gnd body_3 1.6e-13
Cw14 body_3 c1p 3e-16
Cw15 body_3 vcc 2e-16
Cw16 inp net_a 5e-17
Rfloat0 body_0 0 1e15
Rfloat1 body_1 0 1e15
Rfloat2 body_2 0 1e15
Rfloat3 body_3 0 1e15
.ends
