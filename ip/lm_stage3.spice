* lm_stage3: level shift, degenerated npn pair and emitter followers
*
* The tail is RL3/2, so the load drop follows the emitters one for one and the
* output lands on vcc/2 plus resistor-ratio offsets. Each follower collector
* rides one PMOS source-gate drop above its own output, so its VCE stays near
* 0.8 V through the whole swing and through clipping.
* Every npn13G2 has selft=0, the kit's switch for its self-heating network: no HBT here rises by more than
* 0.1 K, and the network lets ngspice's Newton iterates reach negative absolute temperatures at -40 C
* (doc/notes/selfheat_nan.md).

.subckt lm_stage3 vcc gnd c2p c2n outp outn pve nve nls pls

* level shift, 40 uA x 9.4 kohm, kept short so that the stage-3 VCE stays under 1.5 V cold at trim code 0
XRsp    c2p b3p gnd rppd w=2u l=72.2u         ; 9.4 kohm, 0.375 V
XRsn    c2n b3n gnd rppd w=2u l=72.2u
* the sinks' current noise lands on b3 through Rs, so they are long and degenerated
XMsp    b3p nls ssp gnd sg13_hv_nmos w=40u l=40u ng=4    ; 40 uA, four times the nls master
XMsn    b3n nls ssn gnd sg13_hv_nmos w=40u l=40u ng=4
XRssp   ssp gnd gnd rppd w=2u l=96.2u                    ; 12.5 kohm, a quarter of the master's
XRssn   ssn gnd gnd rppd w=2u l=96.2u
XMlp    c2p pls slp vcc sg13_hv_pmos w=400u l=5u ng=40   ; returns the 40 uA, so c2 does not depend on the shift
XRdp    vcc slp gnd rppd w=2u l=28.8u         ; 3.75 kohm, 0.15 V; degeneration keeps its flicker off c2
XMln    c2n pls sln vcc sg13_hv_pmos w=400u l=5u ng=40
XRdn    vcc sln gnd rppd w=2u l=28.8u

* pair, 4 x Nx=10 a side at 37 uA per device
XQa1    c3n b3p e3p gnd npn13G2 Nx=10 selft=0
XQa2    c3n b3p e3p gnd npn13G2 Nx=10 selft=0
XQa3    c3n b3p e3p gnd npn13G2 Nx=10 selft=0
XQa4    c3n b3p e3p gnd npn13G2 Nx=10 selft=0
XQb1    c3p b3n e3n gnd npn13G2 Nx=10 selft=0
XQb2    c3p b3n e3n gnd npn13G2 Nx=10 selft=0
XQb3    c3p b3n e3n gnd npn13G2 Nx=10 selft=0
XQb4    c3p b3n e3n gnd npn13G2 Nx=10 selft=0

* degeneration, tail and loads
XREp    e3p t3 gnd rppd w=10u l=3.2u          ; about 89 ohm, A3 about 38
XREn    e3n t3 gnd rppd w=10u l=3.2u
XRT3    t3 gnd gnd rppd w=2u l=38.2u          ; RL3/2, 300 uA
XRLp    vcc c3p gnd rppd w=2u l=76.4u         ; 9.9 kohm
XRLn    vcc c3n gnd rppd w=2u l=76.4u

* fixed load currents from pve
XMpp    c3p pve vcc vcc sg13_hv_pmos w=266u l=4u ng=19   ; 66.5 uA, puts back the 0.125 V the shorter shift lifts off the output
XMpn    c3n pve vcc vcc sg13_hv_pmos w=266u l=4u ng=19

* overload clamp across the loads, base-collector diodes as in lm_stage1
XDc1    c3n c3p c3p gnd npn13G2 Nx=1 selft=0
XDc2    c3p c3n c3n gnd npn13G2 Nx=1 selft=0

* emitter followers at the pair's density
XQep1   kp   c3p outp gnd npn13G2 Nx=10 selft=0
XQep2   kp   c3p outp gnd npn13G2 Nx=10 selft=0
XQep3   kp   c3p outp gnd npn13G2 Nx=10 selft=0
XQep4   kp   c3p outp gnd npn13G2 Nx=10 selft=0
XQen1   kn   c3n outn gnd npn13G2 Nx=10 selft=0
XQen2   kn   c3n outn gnd npn13G2 Nx=10 selft=0
XQen3   kn   c3n outn gnd npn13G2 Nx=10 selft=0
XQen4   kn   c3n outn gnd npn13G2 Nx=10 selft=0
XMep    outp nve gnd gnd sg13_hv_nmos w=50u l=5u ng=10   ; 150 uA
XMen    outn nve gnd gnd sg13_hv_nmos w=50u l=5u ng=10

* follower collector nodes, fed 200 uA and held one VSG above the output
XMkp    kp pve vcc vcc sg13_hv_pmos w=800u l=4u ng=40    ; 200 uA, above the follower's 150 +- 25 uA
XMkn    kn pve vcc vcc sg13_hv_pmos w=800u l=4u ng=40
XMrp    gnd outp kp kp sg13_hv_pmos w=40u l=1u ng=4      ; takes the rest, VSG about 0.8 V at 50 uA
XMrn    gnd outn kn kn sg13_hv_pmos w=40u l=1u ng=4

* wire estimates
Cw_c3p  c3p gnd 200f
Cw_c3n  c3n gnd 200f
Cw_outp outp gnd 300f
Cw_outn outn gnd 300f
Cw_kp   kp gnd 100f
Cw_kn   kn gnd 100f
.ends lm_stage3
