lm_servo unit testbench with a noiseless chain model
.param vq1c=1.81 zt=1.7e6

* chain model
* Node chain carries the input current minus half the differential servo current (1 V per A,
* 300 kHz pole), and each output moves zt/2 times it around vcc/2, clipping softly at +-0.8 V.
* The collectors sit at the top of their range, where the transconductor has least headroom.
Vcc      vcc 0 dc {vdd} ac 0
Ibias    ibias 0 10u
Vq1cp    q1cp 0 {vq1c}
Vq1cn    q1cn 0 {vq1c}
Iin      0 chain dc 0 ac 0
Fservop  0 chain Vq1cp 0.5
Fservon  chain 0 Vq1cn 0.5
Rchain   chain 0 1 noisy=0
Cchain   chain 0 {1 / (2 * 3.14159265 * 300k)}
Boutp    outp_drive 0 v = {vdd / 2} + 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Boutn    outn_drive 0 v = {vdd / 2} - 0.8 * tanh({zt / 2 / 0.8} * v(chain))
Routp    outp_drive outp 50 noisy=0
Routn    outn_drive outn 50 noisy=0
Cloadp   outp 0 10p
Cloadn   outn 0 10p
Rload    outp outn 20k noisy=0

* loop break in antiphase at the servo inputs
Vbreakp  servop outp dc 0 ac 0
Vbreakn  servon outn dc 0 ac 0
Xservo   vcc 0 ibias servop servon q1cp q1cn lm_servo

.control
set num_threads=1

* balance
op
let i_servo_p = i(vq1cp) * 1e6
let i_servo_n = i(vq1cn) * 1e6
let vout_offset = (v(outp) - v(outn)) * 1e3
let i_vcc = (-i(vcc) - 10u) * 1e6
let tail_error = (v(xservo.tail) - v(xservo.rhead)) * 1e3
let head = v(vcc) - v(xservo.tail)
echo "i_servo_p_uA = $&i_servo_p"
echo "i_servo_n_uA = $&i_servo_n"
echo "vout_offset_mV = $&vout_offset"
echo "i_vcc_uA = $&i_vcc"
echo "tail_error_mV = $&tail_error"
echo "head_V = $&head"

* headroom, |vds| - vdsat, of the tail source and cascode
let m_tail = v(vcc) - v(xservo.tsrc) - @n.xservo.xmtail.nsg13_hv_pmos[vdss]
let m_cascode = v(xservo.tsrc) - v(xservo.tail) - @n.xservo.xmcas.nsg13_hv_pmos[vdss]
echo "margin_tail_V = $&m_tail"
echo "margin_cascode_V = $&m_cascode"

* start-up aid off in operation
let aid_pA = @n.xservo.xmap.nsg13_hv_pmos[ids] * 1e12
echo "aid_off_pA = $&aid_pA"

* loop gain
alter vbreakp acmag = 0.5
alter vbreakn acmag = -0.5
ac dec 20 0.1 1meg
let loop = -(v(outp) - v(outn)) / (v(servop) - v(servon))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_deg at=f_unity
let pm = 180 + phase_unity
echo "f_unity_Hz = $&f_unity"
echo "pm_deg = $&pm"
alter vbreakp acmag = 0
alter vbreakn acmag = 0

* closed-loop low corner
alter iin acmag = 1
ac dec 50 1 3k
let response = mag(v(outp) - v(outn))
let corner_level = response[length(response) - 1] / sqrt(2)
meas ac f_low when response=corner_level
echo "f_low_Hz = $&f_low"

* noise into the input, (i(q1cn) - i(q1cp)) / 2 referred through the chain model
noise v(outp, outn) iin lin 5 200 1k
setplot previous
let in_200_pA = inoise_spectrum[0] * 1e12
let in_1k_pA = inoise_spectrum[4] * 1e12
echo "in_200_pA = $&in_200_pA"
echo "in_1k_pA = $&in_1k_pA"
alter iin acmag = 0

* range and supply rejection with the servo holding +41 uA and -41 uA
* The strong side of the transconductor then has the least source-drain voltage.
alter vcc acmag = 1

alter iin dc = 41u
op
let held = (v(outp) - v(outn)) * 1e3
let strong = v(xservo.sn) - v(q1cn) - @n.xservo.xmgn.nsg13_hv_pmos[vdss]
echo "null_plus_mV = $&held"
echo "margin_strong_plus_V = $&strong"
ac lin 1 1k 1k
let rejection = mag(v(outp) - v(outn)) * 1e3
echo "psrr_1k_plus = $&rejection"

alter iin dc = -41u
op
let held = (v(outp) - v(outn)) * 1e3
let strong = v(xservo.sp) - v(q1cp) - @n.xservo.xmgp.nsg13_hv_pmos[vdss]
echo "null_minus_mV = $&held"
echo "margin_strong_minus_V = $&strong"
ac lin 1 1k 1k
let rejection = mag(v(outp) - v(outn)) * 1e3
echo "psrr_1k_minus = $&rejection"
.endc
.end
