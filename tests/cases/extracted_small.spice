* a small netlist in the form Magic writes for the drawn first stage (typed for the sim_netlist tests)
.subckt lm_stage1 vcc gnd inp c1p vbase
X0 c1p net_1 gnd rsil l=0.1785m w=10u
X1 q1cp vbase inp gnd npn13g2 nx=10
X2 gnd gnd gnd gnd npn13g2 nx=10
X3 vbase vbase net_2 gnd npn13g2 nx=1
X4 q1cp vcg c1p q1cp sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
.ends
