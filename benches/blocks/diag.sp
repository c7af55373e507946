* lm_inj unit testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.param ve=1.25 dp=0 dn=0
.option method=gear reltol=1e-4
.include ../../ip/lm_inj.spice

* supply, bias and held nodes
Vvcc vcc 0 {vdd}
Ibias ibias 0 10u
Vdump dump 0 {ve}
Vinjp injp 0 {ve+dp}
Vinjn injn 0 {ve+dn}

* code and test drivers
* Vselect picks the static code (0 to 63) and Vtoggle adds bit 5 in the transient only.
Vselect select 0 0
Vtestlevel testlevel 0 1
Bcode0 drive0 0 V = {vdd} * (floor((V(select) + 0.5) / 1) - 2 * floor((V(select) + 0.5) / 2))
Bcode1 drive1 0 V = {vdd} * (floor((V(select) + 0.5) / 2) - 2 * floor((V(select) + 0.5) / 4))
Bcode2 drive2 0 V = {vdd} * (floor((V(select) + 0.5) / 4) - 2 * floor((V(select) + 0.5) / 8))
Bcode3 drive3 0 V = {vdd} * (floor((V(select) + 0.5) / 8) - 2 * floor((V(select) + 0.5) / 16))
Bcode4 drive4 0 V = {vdd} * (floor((V(select) + 0.5) / 16) - 2 * floor((V(select) + 0.5) / 32))
Bcode5 drive5 0 V = {vdd} * (floor((V(select) + 0.5) / 32) - 2 * floor((V(select) + 0.5) / 64))
Btest drivetest 0 V = {vdd} * V(testlevel)
Vtoggle toggle5 drive5 dc 0 pulse(0 {vdd} 0.5m 10n 10n 0.49999m 1m)
R0 drive0 code0 1k
R1 drive1 code1 1k
R2 drive2 code2 1k
R3 drive3 code3 1k
R4 drive4 code4 1k
R5 toggle5 code5 1k
Rtest drivetest test 1k

* isolate wire and gate load estimate
Cw_isolate isolate 0 1p

Xinj vcc 0 ibias test code0 code1 code2 code3 code4 code5 injp injn dump isolate lm_inj

.control
set num_threads=1
foreach ve 1.15 1.35
alterparam ve=$ve
alterparam dp=0
alterparam dn=0
reset
dc vselect 0 63 63
let feed = v(vcc) - v(xinj.top)
let vsdfeed = vecmin(feed)
let legsd = v(xinj.n0) - v(xinj.out0)
let vsdleg = vecmin(legsd)
let half = (i(vinjp) - i(vinjn)) / 2
let fs = (half[1] - half[0]) * 1e9
echo "ve$ve: feed_vsd = $&vsdfeed leg0_vsd = $&vsdleg i_fs = $&fs top = $&v(xinj.top)[0]"
end
alterparam ve=1.25
alterparam dp=0.01
alterparam dn=-0.01
reset
dc vselect 0 63 1
let half = (i(vinjp) - i(vinjn)) / 2
let fs = (half[63] - half[0]) * 1e9
let b0 = (half[1] - half[0]) * 1e9
let b5 = (half[32] - half[0]) * 1e9
echo "offset 20mV: i_fs = $&fs b0 = $&b0 b5 = $&b5"
.endc
.end
