* lm_bias: reference mirrors, VE reference and the VE/rppd current
*
* vbase and ve are the two ends of the stage-1 base replica, which is placed
* in lm_stage1. VE = VBE(q3) + I_ptat * R2, so ve is flat in temperature when
* I_ptat * R2 is about 0.55 V. pve carries VE/rppd, pptat the PTAT current.
* Kit MOS junction areas come from the kit subcircuit (as = 0 means computed
* from ng).
* Every npn13G2 has selft=0, the kit's switch for its self-heating network: no HBT here rises by more than
* 0.1 K, and the network lets ngspice's Newton iterates reach negative absolute temperatures at -40 C
* (doc/notes/selfheat_nan.md).

.subckt lm_bias vcc gnd iref vbase ve pve nve nls pls pptat dump ibinj ibservo

* iref diode and its sinks
XMnref  iref iref gnd gnd sg13_hv_nmos w=25u l=10u ng=5 ; 10 uA at about 0.9 V; long for output resistance and low flicker
XMnsi   nsi iref gnd gnd sg13_hv_nmos w=25u l=10u ng=5   ; 10 uA to lm_inj, sets its full scale
XMcsi   ibinj vcas nsi gnd sg13_hv_nmos w=25u l=2u ng=5   ; cascode, holds the sink at the diode's VDS
XMnss   ibservo iref gnd gnd sg13_hv_nmos w=25u l=10u ng=5 ; 10 uA to lm_servo, whose tail copies its noise elevenfold
XMnpi   pin iref gnd gnd sg13_hv_nmos w=25u l=10u ng=5  ; 10 uA feed for the delta-VBE cell

* delta-VBE cell, qa at 10 uA against eight units under R1
XMpin   pin pin vcc vcc sg13_hv_pmos w=100u l=10u ng=10     ; 1 uA/sq; L = 10 um on the PTAT side for supply rejection
XMpa    qa pin vcc vcc sg13_hv_pmos w=100u l=10u ng=10
XQa     qa qa gnd gnd npn13G2 Nx=1 selft=0
XQb1    qb qa eb gnd npn13G2 Nx=1 selft=0
XQb2    qb qa eb gnd npn13G2 Nx=1 selft=0
XQb3    qb qa eb gnd npn13G2 Nx=1 selft=0
XQb4    qb qa eb gnd npn13G2 Nx=1 selft=0
XQb5    qb qa eb gnd npn13G2 Nx=1 selft=0
XQb6    qb qa eb gnd npn13G2 Nx=1 selft=0
XQb7    qb qa eb gnd npn13G2 Nx=1 selft=0
XQb8    qb qa eb gnd npn13G2 Nx=1 selft=0
XR1     eb gnd gnd rppd w=2u l=41u                          ; about 5.4 kohm, Vt ln8 at 10 uA
XMcb    pptat vcas qb gnd sg13_hv_nmos w=10u l=1u           ; holds VCE of the eight units near 0.8 V

* cascode gate from iref, two VGS up; its own feed keeps the cell out of the zero-current state
XMpc    vcas pin vcc vcc sg13_hv_pmos w=100u l=10u ng=10
XMc1    vcas vcas vcas1 gnd sg13_hv_nmos w=10u l=4u
XMc2    vcas1 vcas1 gnd gnd sg13_hv_nmos w=10u l=4u
XMpp    pptat pptat vcc vcc sg13_hv_pmos w=100u l=10u ng=10 ; pptat master
XCpp    pptat vcc cap_cmim w=40u l=40u                      ; line filter

* replica stack feed, 3 x 10 uA PTAT
XMpa1   vbase pptat vcc vcc sg13_hv_pmos w=100u l=10u ng=10
XMpa2   vbase pptat vcc vcc sg13_hv_pmos w=100u l=10u ng=10
XMpa3   vbase pptat vcc vcc sg13_hv_pmos w=100u l=10u ng=10

* bottom of the VE stack
XR2     ve q3 gnd rppd w=2u l=159u                          ; about 20.7 kohm, sets the PTAT share of VE
XQ3     q3 q3 gnd gnd npn13G2 Nx=10 selft=0

* VE/rppd converter at the pair's density
XQv     cv vbase ev gnd npn13G2 Nx=10 selft=0
XRcv    pve cv gnd rppd w=2u l=76u                          ; about 9.9 kohm, qv's VCE under 1.5 V through an impulse at ff MOS, 85 C, 3.63 V; VCB -0.4 V at ss MOS, -40 C, 2.97 V
XRv     ev gnd gnd rppd w=2u l=320u                         ; about 41.7 kohm, 30 uA at VE
XMpv    pve pve vcc vcc sg13_hv_pmos w=120u l=4u ng=12      ; pve master, 30 uA
XCpv    pve vcc cap_cmim w=40u l=40u

* nve line
XMpn    nve pve vcc vcc sg13_hv_pmos w=120u l=4u ng=12
XMnv    nve nve gnd gnd sg13_hv_nmos w=10u l=5u ng=2        ; nve master, 30 uA
XCnv    nve gnd cap_cmim w=40u l=40u

* nls line, a long degenerated master for the quiet level-shift sinks
XMpl    nls pve vcc vcc sg13_hv_pmos w=40u l=4u ng=4        ; 10 uA
XMnl    nls nls sl gnd sg13_hv_nmos w=10u l=40u             ; flicker falls with L
XRnl    sl gnd gnd rppd w=2u l=384u                         ; 50 kohm, 0.5 V of degeneration
XCnl    nls gnd cap_cmim w=40u l=40u

* pls line, the matching PMOS master for the quiet returns into c2
* It is fed from a copy of the nls master, so each return follows its level-shift sink.
XMnlc   pls nls slc gnd sg13_hv_nmos w=10u l=40u            ; 10 uA, copy of the nls master
XRnlc   slc gnd gnd rppd w=2u l=384u                        ; 50 kohm, as the master
XMpls   pls pls spl vcc sg13_hv_pmos w=100u l=5u ng=10      ; 0.5 uA/sq, low VSG for the copies at 2.97 V
XRpl    vcc spl gnd rppd w=2u l=115.4u                      ; 15 kohm, 0.15 V of degeneration
XCpl    pls vcc cap_cmim w=40u l=40u

* injector dump node, one VBE below vbase at 2 uA
XQd     dd vbase dump gnd npn13G2 Nx=1 selft=0
XMdd    vcc vcc dd gnd sg13_hv_nmos w=10u l=1u              ; one VGS off the collector (VCE below 1.5 V at 3.63 V), wide enough to feed XQd when it catches dump at power-up
XMnd    dump iref gnd gnd sg13_hv_nmos w=5u l=10u           ; 2 uA, a fifth of the iref diode; on with the reference, so the ladder cannot lift dump over a low vbase at power-up

* vcg start-up
* The stage-1 cascode-gate line has no feed of its own until vbase is up, and while it is low the pair
* saturates and holds vbase, pve and vcg down. This device feeds ve from pve until ve nears its level,
* then carries under 10 nA.
XMsu    pve vcas ve gnd sg13_hv_nmos w=1u l=4u

* power-up aid for pve
* vbase waits for the cascode-gate line, which waits for pve, which waits for XQv, so on its own the bias
* comes up only near full supply, and vcc climbs across every follower hung from vbase. This device lifts ev
* to about one VGS under vcas once the reference is up, so pve, its mirrors and vcg start with it. Its
* current runs through XRv as XQv's does, so pve never carries more than VE/XRv. Once vbase is up it is
* subthreshold and only takes a share of XQv's emitter current (1 nA at fast_hot, 0.3 uA at cold_high).
XMsa    pve vcas ev gnd sg13_hv_nmos w=10u l=1u

* wire estimates
Cw_vbase vbase gnd 200f
Cw_ve    ve gnd 100f
.ends lm_bias
