* lm_stage1: common-base input pair with rsil loads, cascodes and clamps
* Every npn13G2 has selft=0, the kit's switch for its self-heating network: no HBT here rises by more than
* 0.1 K, and the network lets ngspice's Newton iterates reach negative absolute temperatures at -40 C
* (doc/notes/selfheat_nan.md).

.subckt lm_stage1 vcc gnd inp inn c1p c1n q1cp q1cn vbase ve pve injp injn isolate

* input pair, 32 separate Nx=10 devices a side for base 1/f and matching
XQp1   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp2   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp3   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp4   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp5   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp6   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp7   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp8   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp9   q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp10  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp11  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp12  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp13  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp14  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp15  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp16  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp17  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp18  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp19  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp20  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp21  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp22  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp23  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp24  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp25  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp26  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp27  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp28  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp29  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp30  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp31  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQp32  q1cp vbase inp gnd npn13G2 Nx=10 selft=0
XQn1   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn2   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn3   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn4   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn5   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn6   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn7   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn8   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn9   q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn10  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn11  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn12  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn13  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn14  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn15  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn16  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn17  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn18  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn19  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn20  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn21  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn22  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn23  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn24  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn25  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn26  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn27  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn28  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn29  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn30  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn31  q1cn vbase inn gnd npn13G2 Nx=10 selft=0
XQn32  q1cn vbase inn gnd npn13G2 Nx=10 selft=0

* base replica at the pair's density, its emitter on the VE stack
XQr     vbase vbase ve gnd npn13G2 Nx=10 selft=0

* emitter resistors and loads, rsil 10 um wide to keep flicker below thermal
XREp    inp gnd gnd rsil w=10u l=1786u        ; 1.25 kohm, Ie = VE/RE = 1 mA
XREn    inn gnd gnd rsil w=10u l=1786u
XRLp    vcc c1p gnd rsil w=10u l=1071u        ; 750 ohm, RL/RE = 0.6
XRLn    vcc c1n gnd rsil w=10u l=1071u

* cascodes, body on source in an isolation box
XMcp    c1p vcg q1cp q1cp sg13_hv_nmos w=200u l=0.5u ng=20    ; 5 uA/um, VGS about 0.9 V at 1 mA
XMcn    c1n vcg q1cn q1cn sg13_hv_nmos w=200u l=0.5u ng=20

* cascode gate: collectors at VE + 0.5 V
XQy     yd vbase ey gnd npn13G2 Nx=1 selft=0                           ; 3 uA, pair density, so ey = VE
XMyd    vcc vcc yd gnd sg13_hv_nmos w=1u l=1u                  ; one VGS off the collector, VCE below 1.5 V at 3.63 V
XRy     ey gnd gnd rppd w=2u l=740u                            ; about 96 kohm, 13 uA at VE
XRx     yx ey gnd rppd w=2u l=400u                             ; about 52 kohm, keeps VCB above -0.4 V cold
XMcr    vcg vcg yx yx sg13_hv_nmos w=2u l=0.5u ng=1            ; cascode replica at 5 uA/um
XMpm    vcg pve vcc vcc sg13_hv_pmos w=40u l=4u ng=4           ; 10 uA from pve
XCcg    vcg gnd cap_cmim w=40u l=40u

* clamps, at zero or low bias in normal operation
* Each is an npn13G2 base-collector diode with its emitter on its base (anode B and E, cathode C), so the
* reverse voltage of an anti-parallel partner falls on the base-collector junction and never on a BVEBO of 1 V.
XDi1    inn inp inp gnd npn13G2 Nx=1 selft=0          ; input, anti-parallel
XDi2    inp inn inn gnd npn13G2 Nx=1 selft=0
XDc1    c1n c1p c1p gnd npn13G2 Nx=1 selft=0          ; loads, anti-parallel
XDc2    c1p c1n c1n gnd npn13G2 Nx=1 selft=0
XDqp    inp q1cp q1cp gnd npn13G2 Nx=1 selft=0        ; collector to emitter, takes the servo current when a side is cut off
XDqn    inn q1cn q1cn gnd npn13G2 Nx=1 selft=0

* injector isolation switches, off when isolate is high
XMip    inp isolate injp vcc sg13_hv_pmos w=2u l=1u
XMin    inn isolate injn vcc sg13_hv_pmos w=2u l=1u

.ends lm_stage1
