lm_inj unit testbench: bit weights, isolation, headroom and code steps
.param ve=1.25 offsetp=0 offsetn=0

* supply, bias and held nodes
Vvcc vcc 0 {vdd}
Ibias ibias 0 10u
Vdump dump 0 {ve}
Vinjp injp 0 {ve + offsetp}
Vinjn injn 0 {ve + offsetn}

* pins through 1 kohm with 10 ns edges opening with 0.1 ns to 1%, as in the chain benches; one code a 20 us slot
* codes 0, 63, 1, 2, 4, 8, 16, 32, then 63 with test low, then 16, 48 and 16
Vc0 code0_drive 0 pwl(0u 0 20u 0 20000.1n {0.01 * vdd} 20.01u {vdd} 60u {vdd} 60000.1n {0.99 * vdd} 60.01u 0 160u 0 160000.1n {0.01 * vdd} 160.01u {vdd} 180u {vdd} 180000.1n {0.99 * vdd} 180.01u 0)
Vc1 code1_drive 0 pwl(0u 0 20u 0 20000.1n {0.01 * vdd} 20.01u {vdd} 40u {vdd} 40000.1n {0.99 * vdd} 40.01u 0 60u 0 60000.1n {0.01 * vdd} 60.01u {vdd} 80u {vdd} 80000.1n {0.99 * vdd} 80.01u 0 160u 0 160000.1n {0.01 * vdd} 160.01u {vdd} 180u {vdd} 180000.1n {0.99 * vdd} 180.01u 0)
Vc2 code2_drive 0 pwl(0u 0 20u 0 20000.1n {0.01 * vdd} 20.01u {vdd} 40u {vdd} 40000.1n {0.99 * vdd} 40.01u 0 80u 0 80000.1n {0.01 * vdd} 80.01u {vdd} 100u {vdd} 100000.1n {0.99 * vdd} 100.01u 0 160u 0 160000.1n {0.01 * vdd} 160.01u {vdd} 180u {vdd} 180000.1n {0.99 * vdd} 180.01u 0)
Vc3 code3_drive 0 pwl(0u 0 20u 0 20000.1n {0.01 * vdd} 20.01u {vdd} 40u {vdd} 40000.1n {0.99 * vdd} 40.01u 0 100u 0 100000.1n {0.01 * vdd} 100.01u {vdd} 120u {vdd} 120000.1n {0.99 * vdd} 120.01u 0 160u 0 160000.1n {0.01 * vdd} 160.01u {vdd} 180u {vdd} 180000.1n {0.99 * vdd} 180.01u 0)
Vc4 code4_drive 0 pwl(0u 0 20u 0 20000.1n {0.01 * vdd} 20.01u {vdd} 40u {vdd} 40000.1n {0.99 * vdd} 40.01u 0 120u 0 120000.1n {0.01 * vdd} 120.01u {vdd} 140u {vdd} 140000.1n {0.99 * vdd} 140.01u 0 160u 0 160000.1n {0.01 * vdd} 160.01u {vdd})
Vc5 code5_drive 0 pwl(0u 0 20u 0 20000.1n {0.01 * vdd} 20.01u {vdd} 40u {vdd} 40000.1n {0.99 * vdd} 40.01u 0 140u 0 140000.1n {0.01 * vdd} 140.01u {vdd} 180u {vdd} 180000.1n {0.99 * vdd} 180.01u 0 200u 0 200000.1n {0.01 * vdd} 200.01u {vdd} 220u {vdd} 220000.1n {0.99 * vdd} 220.01u 0)
Vtest test_drive 0 pwl(0u {vdd} 160u {vdd} 160000.1n {0.99 * vdd} 160.01u 0 180u 0 180000.1n {0.01 * vdd} 180.01u {vdd})
R0 code0_drive code0 1k
R1 code1_drive code1 1k
R2 code2_drive code2 1k
R3 code3_drive code3 1k
R4 code4_drive code4 1k
R5 code5_drive code5 1k
Rtest test_drive test 1k

Xinj vcc 0 ibias test code0 code1 code2 code3 code4 code5 injp injn dump isolate lm_inj

.control
set num_threads=1

* whole sequence at the nominal input level
tran 50n 240u 0 0.5u
let half = (i(vinjp) - i(vinjn)) / 2
let total = i(vinjp) + i(vinjn)
let leak = abs(i(vinjp)) + abs(i(vinjn))
meas tran level0 avg half from=15u to=19.6u
meas tran level63 avg half from=35u to=39.6u
meas tran level1 avg half from=55u to=59.6u
meas tran level2 avg half from=75u to=79.6u
meas tran level4 avg half from=95u to=99.6u
meas tran level8 avg half from=115u to=119.6u
meas tran level16 avg half from=135u to=139.6u
meas tran level32 avg half from=155u to=159.6u
meas tran total0 avg total from=15u to=19.6u
meas tran total63 avg total from=35u to=39.6u
meas tran leak_max max leak from=175u to=179.6u
let i_fs = (level63 - level0) * 1e9
let i_bit0 = (level1 - level0) * 1e9
let i_bit1 = (level2 - level0) * 1e9
let i_bit2 = (level4 - level0) * 1e9
let i_bit3 = (level8 - level0) * 1e9
let i_bit4 = (level16 - level0) * 1e9
let i_bit5 = (level32 - level0) * 1e9
let i_cm_step = (total63 - total0) * 1e9
let i_off = leak_max * 1e12
echo "i_fs = $&i_fs"
echo "i_bit0 = $&i_bit0"
echo "i_bit1 = $&i_bit1"
echo "i_bit2 = $&i_bit2"
echo "i_bit3 = $&i_bit3"
echo "i_bit4 = $&i_bit4"
echo "i_bit5 = $&i_bit5"
echo "i_cm_step = $&i_cm_step"
echo "i_off = $&i_off"

* settling of bit 5 alone, code 16 to 48 and back, to 1% of the step
meas tran level48 avg half from=215u to=219.6u
meas tran level16b avg half from=235u to=239.6u
let miss = abs(half - level48) - 0.01 * abs(level48 - level16b)
meas tran t_rise when miss=0 fall=last from=200u to=219.6u
let miss = abs(half - level16b) - 0.01 * abs(level48 - level16b)
meas tran t_fall when miss=0 fall=last from=220u to=239.6u
let rise = t_rise - 200u
let fall = t_fall - 220u
let settle_us = (rise + fall + abs(rise - fall)) / 2 * 1e6
echo "settle_us = $&settle_us"
meas tran i_supply avg i(vvcc) from=180u to=240u
let i_vcc = (-i_supply - 10u) * 1e6
echo "i_vcc = $&i_vcc"

* headroom with the input level 0.1 V below and above nominal, codes 0 and 63
* feed_vsd is the feed mirror's drain-source voltage and leg0_vsd the whole bit-0 leg's.
alterparam ve=1.15
reset
tran 50n 40u 0 0.5u
let feed = v(vcc) - v(xinj.top)
let leg = v(xinj.n0) - v(xinj.out0)
let half = (i(vinjp) - i(vinjn)) / 2
meas tran feed_vsd_low min feed from=35u to=39.6u
meas tran leg0_vsd_low min leg from=35u to=39.6u
meas tran low0 avg half from=15u to=19.6u
meas tran low63 avg half from=35u to=39.6u
let i_fs_low = (low63 - low0) * 1e9
echo "i_fs_low = $&i_fs_low"

alterparam ve=1.35
reset
tran 50n 40u 0 0.5u
let feed = v(vcc) - v(xinj.top)
let leg = v(xinj.n0) - v(xinj.out0)
let half = (i(vinjp) - i(vinjn)) / 2
meas tran feed_vsd_high min feed from=35u to=39.6u
meas tran leg0_vsd_high min leg from=35u to=39.6u
meas tran high0 avg half from=15u to=19.6u
meas tran high63 avg half from=35u to=39.6u
let i_fs_high = (high63 - high0) * 1e9
echo "i_fs_high = $&i_fs_high"

* 20 mV between the two inputs, as across the isolation switches in the chain
alterparam ve=1.25
alterparam offsetp=0.01
alterparam offsetn=-0.01
reset
tran 50n 60u 0 0.5u
let half = (i(vinjp) - i(vinjn)) / 2
meas tran offset0 avg half from=15u to=19.6u
meas tran offset63 avg half from=35u to=39.6u
meas tran offset1 avg half from=55u to=59.6u
let i_fs_offset = (offset63 - offset0) * 1e9
let i_bit0_offset = (offset1 - offset0) * 1e9
echo "i_fs_offset = $&i_fs_offset"
echo "i_bit0_offset = $&i_bit0_offset"
.endc
.end
