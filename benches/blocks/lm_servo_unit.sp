* lm_servo unit testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.param vq1c=1.75 zt=1.7e6 ioffset=0
.option method=gear reltol=1e-4
.include ../../ip/lm_servo.spice

* closed loop, chain model
* The chain is a noiseless stand-in. Node chain carries the input current minus half the
* differential servo current (1 V per A, 300 kHz pole), and each output moves zt/2 times it
* around vcc/2, clipping softly at +-0.8 V and following the supply as it comes up.
Vcc      vcc 0 {vdd}
Ibias    ibias 0 10u
Vq1cp    q1cp 0 {vq1c}
Vq1cn    q1cn 0 {vq1c}
Iin      0 chain dc {ioffset} ac 0
Fservop  0 chain Vq1cp 0.5
Fservon  chain 0 Vq1cn 0.5
Rchain   chain 0 1 noisy=0
Cchain   chain 0 {1 / (2 * 3.14159265 * 300k)}
Boutp    outp_drive 0 v = v(vcc) / 2 + v(vcc) / {vdd} * 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Boutn    outn_drive 0 v = v(vcc) / 2 - v(vcc) / {vdd} * 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Routp    outp_drive outp 50 noisy=0
Routn    outn_drive outn 50 noisy=0
Cloadp   outp 0 10p
Cloadn   outn 0 10p
Rload    outp outn 20k noisy=0
Vbreak   vgm vint dc 0 ac 1
Xloop    vcc 0 ibias outp outn vint vgm q1cp q1cn lm_servo

* open loop: vint and vgm held together, outputs driven
Vcco     vcco 0 {vdd}
Ibiaso   ibiaso 0 10u
Vq1cpo   q1cpo 0 {vq1c}
Vq1cno   q1cno 0 {vq1c}
Vcmo     cmo 0 {vdd / 2}
Vdiffo   outpo cmo dc 0
Eoutno   outno cmo outpo cmo -1
Vgmo     gmo 0 1.5
Xopen    vcco 0 ibiaso outpo outno gmo gmo q1cpo q1cno lm_servo

.control
set num_threads=1

* balance
op
let i0p = i(vq1cp) * 1e6
let i0n = i(vq1cn) * 1e6
let vout_offset = (v(outp) - v(outn)) * 1e3
let i_vcc = (-i(vcc) - 10u) * 1e6
let v_int = v(vint)
let v_ref = v(xloop.vref)
let v_tail = v(xloop.tail)
echo "i0p_uA = $&i0p"
echo "i0n_uA = $&i0n"
echo "vout_offset_mV = $&vout_offset"
echo "i_vcc_uA = $&i_vcc"
echo "v_vint = $&v_int"
echo "v_vref = $&v_ref"
echo "v_tail = $&v_tail"

* saturation margins, |vds| - vdsat
let m_tail = v(vcc) - v(xloop.tail) - @n.xloop.xmtail.nsg13_hv_pmos[vdss]
let m_gmp = v(xloop.sp) - v(q1cp) - @n.xloop.xmgp.nsg13_hv_pmos[vdss]
let m_gmn = v(xloop.sn) - v(q1cn) - @n.xloop.xmgn.nsg13_hv_pmos[vdss]
let m_sink = v(xloop.vref) - @n.xloop.xmsink.nsg13_hv_nmos[vdss]
echo "margin_tail_V = $&m_tail"
echo "margin_gmp_V = $&m_gmp"
echo "margin_gmn_V = $&m_gmn"
echo "margin_sink_V = $&m_sink"
let vbal = v_int
let vlow = vbal - 0.9
let vhigh = vbal + 0.9
let vtop = v(vcc) - 0.2
set vbal = "$&vbal"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set vtop = "$&vtop"

* transconductor, vgm swept open loop
dc vgmo 0.2 $vtop 0.01
let iservo = (i(vq1cno) - i(vq1cpo)) / 2
let gms = deriv(iservo)
meas dc v_null find v(gmo) when iservo=0
meas dc gms_null find gms at=v_null
meas dc i_low find iservo at=$vlow
meas dc i_high find iservo at=$vhigh
let gms_uS = gms_null * 1e6
let range_low_uA = i_low * 1e6
let range_high_uA = i_high * 1e6
let range_min_uA = vecmin(iservo) * 1e6
let range_max_uA = vecmax(iservo) * 1e6
echo "gms_uS = $&gms_uS"
echo "range_at_vref_m0.9_uA = $&range_low_uA"
echo "range_at_vref_p0.9_uA = $&range_high_uA"
echo "range_min_uA = $&range_min_uA"
echo "range_max_uA = $&range_max_uA"

* OTA, outputs swept differentially with vint held at the balance level
alter vgmo dc = $vbal
dc vdiffo -0.3 0.3 1m
let iota = i(vgmo)
let atten = (v(outpo) - v(outno)) / (v(xopen.ap) - v(xopen.an))
meas dc iota_zero find iota at=0
meas dc iota_plus find iota at=5m
meas dc iota_minus find iota at=-5m
let gota_zero = (iota_plus - iota_minus) / 20m
meas dc n_atten find atten at=0.1
let gm_ota_nS = gota_zero * n_atten * 1e9
let ota_offset_mV = -iota_zero / gota_zero * 1e3
let ota_peak_pA = vecmax(iota) * 1e12
echo "attenuation = $&n_atten"
echo "gm_ota_nS = $&gm_ota_nS"
echo "ota_peak_pA = $&ota_peak_pA"
echo "ota_offset_out_mV = $&ota_offset_mV"

* loop gain, series injection between vint and vgm
ac dec 20 0.1 1meg
let loop = -v(vint) / v(vgm)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_deg at=f_unity
let pm = 180 + phase_unity
echo "f_unity_Hz = $&f_unity"
echo "pm_deg = $&pm"

* closed-loop low corner, which also counts the gate load that vgm puts on vint
alter vbreak acmag = 0
alter iin acmag = 1
ac dec 50 1 3k
let response = mag(v(outp) - v(outn))
let corner_level = response[length(response) - 1] / sqrt(2)
meas ac f_low when response=corner_level
echo "f_low_closed_Hz = $&f_low"

* share of a noise current on ibias that reaches the input at 200 Hz
ac lin 1 200 200
let through_input = v(outp) - v(outn)
set input_plot = $curplot
alter iin acmag = 0
alter ibias acmag = 1
ac lin 1 200 200
let ibias_to_input = mag((v(outp) - v(outn)) / {$input_plot}.through_input)
echo "ibias_to_input = $&ibias_to_input"
alter ibias acmag = 0
alter iin acmag = 1

* noise into the input, (i(q1cn) - i(q1cp)) / 2 referred through the chain model
noise v(outp, outn) iin lin 5 200 1k
setplot previous
let in_200_pA = inoise_spectrum[0] * 1e12
let in_1k_pA = inoise_spectrum[4] * 1e12
echo "in_200_pA = $&in_200_pA"
echo "in_1k_pA = $&in_1k_pA"
.endc
.end
