* lm_stage2: resistor-loaded npn pair with PMOS level currents, trim and Miller caps
*
* The tail resistor equals the load, so Ic2 * RL2 is half the emitter level and c2
* moves by half of any supply change. The PTAT load current cancels the half VBE
* drift of the pair; trim[3:0] adds 1.44 uA steps of VE/rppd current to both loads.
* Every npn13G2 has selft=0, the kit's switch for its self-heating network: no HBT here rises by more than
* 0.1 K, and the network lets ngspice's Newton iterates reach negative absolute temperatures at -40 C
* (doc/notes/selfheat_nan.md).

.subckt lm_stage2 vcc gnd c1p c1n c2p c2n pve pptat trim0 trim1 trim2 trim3

* pair, 4 x Nx=10 a side at the stage-1 density
XQa1    c2n c1p e2 gnd npn13G2 Nx=10 selft=0
XQa2    c2n c1p e2 gnd npn13G2 Nx=10 selft=0
XQa3    c2n c1p e2 gnd npn13G2 Nx=10 selft=0
XQa4    c2n c1p e2 gnd npn13G2 Nx=10 selft=0
XQb1    c2p c1n e2 gnd npn13G2 Nx=10 selft=0
XQb2    c2p c1n e2 gnd npn13G2 Nx=10 selft=0
XQb3    c2p c1n e2 gnd npn13G2 Nx=10 selft=0
XQb4    c2p c1n e2 gnd npn13G2 Nx=10 selft=0

* tail and loads, RT2 = RL2
XRT2    e2 gnd gnd rppd w=2u l=57.9u          ; 7.5 kohm, 250 uA at 1.88 V
XRLp    vcc c2p gnd rppd w=2u l=57.9u         ; 7.5 kohm, A2 = 0.94 V / Vt, about 36
XRLn    vcc c2n gnd rppd w=2u l=57.9u

* PTAT load currents, 36 uA a side, 3600 um2 each for 1/f
XMpp    c2p pptat vcc vcc sg13_hv_pmos w=360u l=10u ng=36
XMpn    c2n pptat vcc vcc sg13_hv_pmos w=360u l=10u ng=36

* Miller capacitors, each output to its own base
XCmp    c1n c2p cap_cmim w=100u l=100u        ; about 15 pF, upper corner near 400 kHz
XCmn    c1p c2n cap_cmim w=100u l=100u

* overload clamp across the loads, base-collector diodes as in lm_stage1
XDc1    c2n c2p c2p gnd npn13G2 Nx=1 selft=0
XDc2    c2p c2n c2n gnd npn13G2 Nx=1 selft=0

* trim sources, binary weighted from pve, switched to the load or to ground
XMt0p   t0p pve vcc vcc sg13_hv_pmos w=5.75u l=4u ng=1     ; 1.44 uA, 10.8 mV at the output
XMt0n   t0n pve vcc vcc sg13_hv_pmos w=5.75u l=4u ng=1
XMt1p   t1p pve vcc vcc sg13_hv_pmos w=11.5u l=4u ng=1
XMt1n   t1n pve vcc vcc sg13_hv_pmos w=11.5u l=4u ng=1
XMt2p   t2p pve vcc vcc sg13_hv_pmos w=23u l=4u ng=2
XMt2n   t2n pve vcc vcc sg13_hv_pmos w=23u l=4u ng=2
XMt3p   t3p pve vcc vcc sg13_hv_pmos w=46u l=4u ng=4
XMt3n   t3n pve vcc vcc sg13_hv_pmos w=46u l=4u ng=4

XMs0p   c2p tb0 t0p vcc sg13_hv_pmos w=2u l=0.5u
XMs0n   c2n tb0 t0n vcc sg13_hv_pmos w=2u l=0.5u
XMd0p   gnd ta0 t0p vcc sg13_hv_pmos w=2u l=0.5u
XMd0n   gnd ta0 t0n vcc sg13_hv_pmos w=2u l=0.5u
XMs1p   c2p tb1 t1p vcc sg13_hv_pmos w=2u l=0.5u
XMs1n   c2n tb1 t1n vcc sg13_hv_pmos w=2u l=0.5u
XMd1p   gnd ta1 t1p vcc sg13_hv_pmos w=2u l=0.5u
XMd1n   gnd ta1 t1n vcc sg13_hv_pmos w=2u l=0.5u
XMs2p   c2p tb2 t2p vcc sg13_hv_pmos w=2u l=0.5u
XMs2n   c2n tb2 t2n vcc sg13_hv_pmos w=2u l=0.5u
XMd2p   gnd ta2 t2p vcc sg13_hv_pmos w=2u l=0.5u
XMd2n   gnd ta2 t2n vcc sg13_hv_pmos w=2u l=0.5u
XMs3p   c2p tb3 t3p vcc sg13_hv_pmos w=4u l=0.5u
XMs3n   c2n tb3 t3n vcc sg13_hv_pmos w=4u l=0.5u
XMd3p   gnd ta3 t3p vcc sg13_hv_pmos w=4u l=0.5u
XMd3n   gnd ta3 t3n vcc sg13_hv_pmos w=4u l=0.5u

* pin buffers, ta = trim and tb = not trim
XMi0n   tb0 trim0 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMi0p   tb0 trim0 vcc vcc sg13_hv_pmos w=2u l=0.5u
XMj0n   ta0 tb0 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMj0p   ta0 tb0 vcc vcc sg13_hv_pmos w=2u l=0.5u
XMi1n   tb1 trim1 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMi1p   tb1 trim1 vcc vcc sg13_hv_pmos w=2u l=0.5u
XMj1n   ta1 tb1 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMj1p   ta1 tb1 vcc vcc sg13_hv_pmos w=2u l=0.5u
XMi2n   tb2 trim2 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMi2p   tb2 trim2 vcc vcc sg13_hv_pmos w=2u l=0.5u
XMj2n   ta2 tb2 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMj2p   ta2 tb2 vcc vcc sg13_hv_pmos w=2u l=0.5u
XMi3n   tb3 trim3 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMi3p   tb3 trim3 vcc vcc sg13_hv_pmos w=2u l=0.5u
XMj3n   ta3 tb3 gnd gnd sg13_hv_nmos w=1u l=0.5u
XMj3p   ta3 tb3 vcc vcc sg13_hv_pmos w=2u l=0.5u

* wire estimates
* Each trim pin carries 100 fF for its pin and the route from the IP's edge, so the 1 kohm drive of a
* bench or tester sees a 100 ps time constant and not a few picoseconds.
Cw_trim0 trim0 gnd 100f
Cw_trim1 trim1 gnd 100f
Cw_trim2 trim2 gnd 100f
Cw_trim3 trim3 gnd 100f
Cw_tb0  tb0 gnd 10f
Cw_tb1  tb1 gnd 10f
Cw_tb2  tb2 gnd 10f
Cw_tb3  tb3 gnd 10f
Cw_ta0  ta0 gnd 20f
Cw_ta1  ta1 gnd 20f
Cw_ta2  ta2 gnd 20f
Cw_ta3  ta3 gnd 20f
Cw_c2p  c2p gnd 200f
Cw_c2n  c2n gnd 200f
Cw_e2   e2 gnd 100f
.ends lm_stage2
