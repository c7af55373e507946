* lm_servo: DC servo, attenuator, fully differential OTA-C integrator and PMOS transconductor

.subckt lm_servo vcc gnd ibias outp outn q1cp q1cn

* bias from the 10 uA sink
* XMic holds the ibias pin at a fixed level below nc, so the sink in lm_bias does not pass supply
* ripple into the 110 uA tail. Its gate stack gets a copy of the bias plus a small pull-up that
* starts it.
* L = 6 um on the diode and tail because the diode's flicker reaches the tail eleven times over.
XMic    pbias nc ibias gnd sg13_hv_nmos w=40u l=4u ng=4 as=40u*0.29u ad=40u*0.29u ps=2*(40u+0.29u) pd=2*(40u+0.29u)   ; 10 uA
XMncf   nc pbias vcc vcc sg13_hv_pmos w=24u l=6u ng=2 as=24u*0.29u ad=24u*0.29u ps=2*(24u+0.29u) pd=2*(24u+0.29u)     ; 1 uA
XMnsu   nc gnd vcc vcc sg13_hv_pmos w=1u l=20u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)                ; start-up pull-up, holds nc up while gmin loads the loop
XMnc1   nc nc nc1 gnd sg13_hv_nmos w=10u l=10u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMnc2   nc1 nc1 gnd gnd sg13_hv_nmos w=10u l=10u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMbias  pbias pbias vcc vcc sg13_hv_pmos w=240u l=6u ng=24 as=240u*0.29u ad=240u*0.29u ps=2*(240u+0.29u) pd=2*(240u+0.29u)       ; 10 uA, W/L 40 for a low tail vdsat
XMtail  tsrc pbias vcc vcc sg13_hv_pmos w=2640u l=6u ng=264 as=2640u*0.29u ad=2640u*0.29u ps=2*(2640u+0.29u) pd=2*(2640u+0.29u) ; 11 x 10 uA
XMfeed  nbias pbias vcc vcc sg13_hv_pmos w=60u l=6u ng=6 as=60u*0.29u ad=60u*0.29u ps=2*(60u+0.29u) pd=2*(60u+0.29u)             ; 2.5 uA
XMnbias nbias nbias gnd gnd sg13_hv_nmos w=20u l=10u ng=20 as=20u*0.29u ad=20u*0.29u ps=2*(20u+0.29u) pd=2*(20u+0.29u)           ; 20 units of 1u/10u, 125 nA each

* tail cascode
* The cascode keeps the tail current from following vcc. Its gate sits one diode drop plus
* XRcb x 2.75 uA below vcc, so XMtail gets about 0.24 V and the cascode the rest of the head.
XMcas   tail pcas tsrc tsrc sg13_hv_pmos w=4000u l=2u ng=200 as=4000u*0.29u ad=4000u*0.29u ps=2*(4000u+0.29u) pd=2*(4000u+0.29u) ; 55 nA/sq for a low vdsat, L = 2 um for output resistance
XRcb    vcc cbs gnd rppd w=1u l=336u             ; 87 kohm, 0.24 V across XMtail
XMcb    pcas pcas cbs cbs sg13_hv_pmos w=100u l=2u ng=10 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u) ; XMcas density at 2.75 uA
XMcbs   pcas nbias gnd gnd sg13_hv_nmos w=22u l=10u ng=22 as=22u*0.29u ad=22u*0.29u ps=2*(22u+0.29u) pd=2*(22u+0.29u) ; 2.75 uA

* attenuator, (outp - outn) / 10 across ap and an
XRatp   outp ap gnd rhigh w=1u l=317.6u          ; 450 kohm, 1 Mohm across the outputs
XRatm   ap an gnd rhigh w=1u l=70.6u             ; 100 kohm, N = 10
XRatn   an outn gnd rhigh w=1u l=317.6u

* OTA input pair and tail
* The pair runs in weak inversion at 5.7 nA a side. The tail is one long device on nbias, 11.4 nA,
* which sets Gm_ota and so the servo corner. Series stacks at nanoamps left nodes on which the
* operating point failed to converge.
XMinp   dp ap otail gnd sg13_hv_nmos w=40u l=10u ng=4 as=40u*0.29u ad=40u*0.29u ps=2*(40u+0.29u) pd=2*(40u+0.29u)  ; 400 um2, 0.35 mV sigma(VT)
XMinn   dn an otail gnd sg13_hv_nmos w=40u l=10u ng=4 as=40u*0.29u ad=40u*0.29u ps=2*(40u+0.29u) pd=2*(40u+0.29u)
XMot    otail nbias gnd gnd sg13_hv_nmos w=1u l=110u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* OTA loads and 1:100 outputs
* Each diode is 100 units of 1u/60u and each output source or sink is one unit, about 57 pA.
XMldp   dp dp vcc vcc sg13_hv_pmos w=100u l=60u ng=100 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u)
XMldn   dn dn vcc vcc sg13_hv_pmos w=100u l=60u ng=100 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u)
XMop    vintp dp vcc vcc sg13_hv_pmos w=1u l=60u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
XMon    vintn dn vcc vcc sg13_hv_pmos w=1u l=60u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
XMkp    vintp ncm gnd gnd sg13_hv_nmos w=1u l=60u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
XMkn    vintn ncm gnd gnd sg13_hv_nmos w=1u l=60u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* integrator capacitor, floating, 4 x 13.5 pF
* Half the units have their top plate on vintp and half on vintn, so both nodes carry the same
* plate parasitics.
XCf1    vintp vintn cap_cmim w=130u l=69u
XCf2    vintp vintn cap_cmim w=130u l=69u
XCf3    vintn vintp cap_cmim w=130u l=69u
XCf4    vintn vintp cap_cmim w=130u l=69u

* common-mode capacitors, 2 x 25 pF a node to ground
* They hold the gates to ground above the common-mode loop's crossover (a few hertz), as the
* stage-1 collectors are, and set that crossover. Differentially they count as much as twice
* the floating capacitor.
XCgp1   vintp gnd cap_cmim w=130u l=130u
XCgp2   vintp gnd cap_cmim w=130u l=130u
XCgn1   vintn gnd cap_cmim w=130u l=130u
XCgn2   vintn gnd cap_cmim w=130u l=130u

* transconductor
* Rs = 4.3 kohm keeps the strong side saturated at +-41 uA with 2.97 V and the collectors at
* 1.81 V. Both wells sit on the tail, so no well ripple reaches the gates through their
* capacitance and the body effect does not follow vcc.
XRsp    tail sp gnd rppd w=15u l=248u            ; 4.3 kohm, 15 um wide for flicker
XRsn    tail sn gnd rppd w=15u l=248u
XMgp    q1cp vintp sp tail sg13_hv_pmos w=2000u l=5u ng=200 as=2000u*0.29u ad=2000u*0.29u ps=2*(2000u+0.29u) pd=2*(2000u+0.29u)
XMgn    q1cn vintn sn tail sg13_hv_pmos w=2000u l=5u ng=200 as=2000u*0.29u ad=2000u*0.29u ps=2*(2000u+0.29u) pd=2*(2000u+0.29u)

* head reference, rhead for the tail and rlow for the start-up detector
XRhd    vcc rhead gnd rppd w=1u l=644u           ; 167 kohm, 0.46 V head at 2.75 uA
XRlw    rhead rlow gnd rppd w=1u l=336u          ; 88 kohm, rlow 0.24 V below rhead, so a tail that sags by tens of mV under gmin stepping does not fire the detector
XMhs    rlow nbias gnd gnd sg13_hv_nmos w=22u l=10u ng=22 as=22u*0.29u ad=22u*0.29u ps=2*(22u+0.29u) pd=2*(22u+0.29u) ; 2.75 uA

* common-mode feedback, tail against rhead into the sinks
XMsa    pm tail cs gnd sg13_hv_nmos w=10u l=10u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMsb    vcc rhead cs gnd sg13_hv_nmos w=10u l=10u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMst    cs nbias gnd gnd sg13_hv_nmos w=1u l=110u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)     ; 11.4 nA, as XMot
XMpm    pm pm vcc vcc sg13_hv_pmos w=10u l=6u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMpc    ncm pm vcc vcc sg13_hv_pmos w=10u l=6u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMncm   ncm ncm gnd gnd sg13_hv_nmos w=100u l=60u ng=100 as=100u*0.29u ad=100u*0.29u ps=2*(100u+0.29u) pd=2*(100u+0.29u) ; 100 sink units

* start-up aid
* While the tail is below rlow, XMdb takes the detector current, which exceeds XMth, and the
* excess is copied into both gates. In operation XMdb carries well under XMth, pa sits at vcc and
* the copies are off.
XMda    vcc tail ds gnd sg13_hv_nmos w=10u l=10u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMdb    pa rlow ds gnd sg13_hv_nmos w=10u l=10u as=10u*0.29u ad=10u*0.29u ps=2*(10u+0.29u) pd=2*(10u+0.29u)
XMdt    ds nbias gnd gnd sg13_hv_nmos w=1u l=110u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)     ; 11.4 nA
XMth    pa pbias vcc vcc sg13_hv_pmos w=1u l=80u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)      ; about 3 nA threshold
XMpa    pa pa vcc vcc sg13_hv_pmos w=1u l=20u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
XMap    vintp pa vcc vcc sg13_hv_pmos w=1u l=20u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)
XMan    vintn pa vcc vcc sg13_hv_pmos w=1u l=20u as=1u*0.29u ad=1u*0.29u ps=2*(1u+0.29u) pd=2*(1u+0.29u)

* wire, plate and well estimates
Cw_pbias pbias gnd 200f
Cw_nc    nc gnd 30f
Cw_ap    ap gnd 30f
Cw_an    an gnd 30f
Cw_dp    dp gnd 60f
Cw_dn    dn gnd 60f
Cw_vintp vintp gnd 0.6p                          ; two bottom plates and wiring
Cw_vintn vintn gnd 0.6p
Cw_tsrc  tsrc gnd 500f
Cw_tail  tail gnd 3p                             ; both transconductor wells
Cw_pcas  pcas gnd 100f
Cw_rhead rhead gnd 50f
Cw_pm    pm gnd 30f
Cw_ncm   ncm gnd 60f
Cw_pa    pa gnd 30f
Cw_q1cp  q1cp gnd 200f
Cw_q1cn  q1cn gnd 200f
.ends lm_servo
