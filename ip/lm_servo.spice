* lm_servo: DC servo, attenuator, OTA-C integrator and PMOS transconductor

.subckt lm_servo vcc gnd ibias outp outn vint vgm q1cp q1cn

* bias from the 10 uA sink
* L = 6 um on the diode and tail because the diode's flicker reaches the tail eleven times over.
XMbias  ibias ibias vcc vcc sg13_hv_pmos w=240u l=6u ng=24 as=240u*0.29u ad=240u*0.29u ps=2*(240u+0.29u) pd=2*(240u+0.29u)       ; 10 uA, W/L 40 for a low tail vdsat
XMtail  tail ibias vcc vcc sg13_hv_pmos w=2640u l=6u ng=264 as=2640u*0.29u ad=2640u*0.29u ps=2*(2640u+0.29u) pd=2*(2640u+0.29u) ; 11 x 10 uA, 2 x I0
XMfeed  nbias ibias vcc vcc sg13_hv_pmos w=60u l=6u ng=6 as=60u*0.29u ad=60u*0.29u ps=2*(60u+0.29u) pd=2*(60u+0.29u)             ; 2.5 uA
XMnbias nbias nbias gnd gnd sg13_hv_nmos w=20u l=10u ng=20 as=20u*0.29u ad=20u*0.29u ps=2*(20u+0.29u) pd=2*(20u+0.29u)           ; 20 units of 1u/10u, 125 nA each

* attenuator, (outp - outn) / 10 across ap and an
XRatp   outp ap gnd rhigh w=1u l=317.6u          ; 450 kohm, 1 Mohm across the outputs
XRatm   ap an gnd rhigh w=1u l=70.6u             ; 100 kohm, N = 10
XRatn   an outn gnd rhigh w=1u l=317.6u

* OTA input pair and tail
* The pair runs in weak inversion at 5.7 nA a side. The tail is one long device on nbias, 11.4 nA,
* which sets Gm_ota and so the servo corner; a series stack of short units left nodes at
* nanoamps on which the operating point failed to converge.
XMinp   dp ap otail gnd sg13_hv_nmos w=40u l=10u ng=4 as=40u*0.29u ad=40u*0.29u ps=2*(40u+0.29u) pd=2*(40u+0.29u)  ; 400 um2, 0.35 mV sigma(VT)
XMinn   dn an otail gnd sg13_hv_nmos w=40u l=10u ng=4 as=40u*0.29u ad=40u*0.29u ps=2*(40u+0.29u) pd=2*(40u+0.29u)
XMot    otail nbias gnd gnd sg13_hv_nmos w=1u l=110u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* OTA loads and 1:100 output division
* Every device is made of 1u/60u units: each diode has 100 in parallel and each output device is one,
* so the ratio is a unit count. The output devices carry about 57 pA and set the integrator noise. They
* are single devices because series stacks at 57 pA left floating inner nodes on which the operating
* point often failed to converge.
XMldp   dp dp vcc vcc sg13_hv_pmos w=100u l=60u ng=100 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u)
XMldn   dn dn vcc vcc sg13_hv_pmos w=100u l=60u ng=100 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u)
XMcopy  dm dn vcc vcc sg13_hv_pmos w=100u l=60u ng=100 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u)
XMldm   dm dm gnd gnd sg13_hv_nmos w=100u l=60u ng=100 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u)
XMop    vint dp vcc vcc sg13_hv_pmos w=1u l=60u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
XMon    vint dm gnd gnd sg13_hv_nmos w=1u l=60u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* integrator capacitor, 8 x 25 pF, 203 pF in all
* The bottom plates go to vref rather than to ground. vint then follows vref, so the replica's noise
* and supply ripple stay common to both transconductor gates.
XCi1    vint vref cap_cmim w=130u l=130u
XCi2    vint vref cap_cmim w=130u l=130u
XCi3    vint vref cap_cmim w=130u l=130u
XCi4    vint vref cap_cmim w=130u l=130u
XCi5    vint vref cap_cmim w=130u l=130u
XCi6    vint vref cap_cmim w=130u l=130u
XCi7    vint vref cap_cmim w=130u l=130u
XCi8    vint vref cap_cmim w=130u l=130u

* reference replica
* A 1/20 copy of one transconductor side, so the tail sits 0.30 V (the XRhead drop) below vcc at
* balance. That drop splits the headroom between the two ends of the range at 2.97 V.
XRhead  vcc rhead gnd rppd w=1u l=419u          ; 108 kohm, tail headroom at 2.75 uA
XRrep   rhead srep gnd rppd w=1u l=415u          ; 20 x XRsp
XMrep   vref vref srep srep sg13_hv_pmos w=100u l=5u ng=10 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u)    ; 1/20 of XMgn
XMsink  vref nbias gnd gnd sg13_hv_nmos w=22u l=10u ng=22 as=22u*0.29u ad=22u*0.29u ps=2*(22u+0.29u) pd=2*(22u+0.29u)        ; 2.75 uA, I0 / 20

* transconductor
* Rs is 5.4 kohm rather than 7 kohm so that +-35 uA still fits at 2.97 V. Each body sits on its own
* source. More gate area lowers the pair's flicker but couples more bias noise into vint through Cgs,
* and 10000 um2 a device is about where the two balance.
XRsp    tail sp gnd rppd w=15u l=311u            ; 5.4 kohm, 15 um wide for flicker
XRsn    tail sn gnd rppd w=15u l=311u
XMgp    q1cp vgm sp sp sg13_hv_pmos w=2000u l=5u ng=200 as=2000u*0.29u ad=2000u*0.29u ps=2*(2000u+0.29u) pd=2*(2000u+0.29u)
XMgn    q1cn vref sn sn sg13_hv_pmos w=2000u l=5u ng=200 as=2000u*0.29u ad=2000u*0.29u ps=2*(2000u+0.29u) pd=2*(2000u+0.29u)

* wire estimates
Cw_ap    ap gnd 30f
Cw_an    an gnd 30f
Cw_dp    dp gnd 60f
Cw_dn    dn gnd 60f
Cw_dm    dm gnd 60f
Cw_vint  vint gnd 100f
Cw_vgm   vgm gnd 100f
Cw_vref  vref gnd 2p                             ; includes the capacitor bottom plates
Cw_tail  tail gnd 200f
Cw_q1cp  q1cp gnd 200f
Cw_q1cn  q1cn gnd 200f
.ends lm_servo
