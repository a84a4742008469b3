ESCAL impedance drift with temperature at fixed codes, PAD at VDD/2, 0 to 100 C
.include $ROOT/circuits/escal_pad.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* pu_code and pd_code are parameters of the run, read back from the buffers below

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.05
vgnd vss 0 0

* codes, data and enable from kit buffers
.param bit(code, k) = floor(code / 2**k) - 2 * floor(code / 2**(k + 1))
vbench vddb 0 {vdd}
vdin dins 0 {vdd}
voe oes 0 {vdd}
xbdin din dins vddb vss sg13g2_buf_1
xboe oe oes vddb vss sg13g2_buf_1
vie ie 0 0
vpu0 pu0s 0 {vdd * bit(pu_code, 0)}
vpu1 pu1s 0 {vdd * bit(pu_code, 1)}
vpu2 pu2s 0 {vdd * bit(pu_code, 2)}
vpu3 pu3s 0 {vdd * bit(pu_code, 3)}
vpu4 pu4s 0 {vdd * bit(pu_code, 4)}
vpd0 pd0s 0 {vdd * bit(pd_code, 0)}
vpd1 pd1s 0 {vdd * bit(pd_code, 1)}
vpd2 pd2s 0 {vdd * bit(pd_code, 2)}
vpd3 pd3s 0 {vdd * bit(pd_code, 3)}
vpd4 pd4s 0 {vdd * bit(pd_code, 4)}
xbpu0 pu0 pu0s vddb vss sg13g2_buf_1
xbpu1 pu1 pu1s vddb vss sg13g2_buf_1
xbpu2 pu2 pu2s vddb vss sg13g2_buf_1
xbpu3 pu3 pu3s vddb vss sg13g2_buf_1
xbpu4 pu4 pu4s vddb vss sg13g2_buf_1
xbpd0 pd0 pd0s vddb vss sg13g2_buf_1
xbpd1 pd1 pd1s vddb vss sg13g2_buf_1
xbpd2 pd2 pd2s vddb vss sg13g2_buf_1
xbpd3 pd3 pd3s vddb vss sg13g2_buf_1
xbpd4 pd4 pd4s vddb vss sg13g2_buf_1

* pad held at VDD/2, bond pad estimate
vpad padh 0 {vdd/2}
rpad padh pad 0.5
cpad pad vss 0.2p

xpad pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd vss escal_pad

* The corner's own temperature, read back before the sweeps replace it
btemp corner_temp 0 v=temper
rtemp corner_temp 0 1k

.control
set num_threads=1
op
let calibration_temp_c = v(corner_temp)
let half = v(vdd) / 2
let pu_code = (v(pu0) gt half) + 2 * (v(pu1) gt half) + 4 * (v(pu2) gt half) + 8 * (v(pu3) gt half) + 16 * (v(pu4) gt half)
let pd_code = (v(pd0) gt half) + 2 * (v(pd1) gt half) + 4 * (v(pd2) gt half) + 8 * (v(pd3) gt half) + 16 * (v(pd4) gt half)
print calibration_temp_c pu_code pd_code

* pull-up: DIN high, one degree steps so that 27 C is a point
dc temp 0 100 1
let pu_current = i(vpad)
if vecmin(pu_current) le 0
  echo "error: the pull-up carries no current at VDD/2"
end
let zpu = (v(vdd) - v(pad)) / pu_current

* pull-down: DIN low
alter vdin dc = 0
dc temp 0 100 1
let pd_current = -i(vpad)
if vecmin(pd_current) le 0
  echo "error: the pull-down carries no current at VDD/2"
end
let zpd = (v(pad) - v(vss)) / pd_current

let zpu_0c_ohm = dc1.zpu[0]
let zpu_27c_ohm = dc1.zpu[27]
let zpu_50c_ohm = dc1.zpu[50]
let zpu_100c_ohm = dc1.zpu[100]
let zpd_0c_ohm = zpd[0]
let zpd_27c_ohm = zpd[27]
let zpd_50c_ohm = zpd[50]
let zpd_100c_ohm = zpd[100]
print zpu_0c_ohm zpu_27c_ohm zpu_50c_ohm zpu_100c_ohm
print zpd_0c_ohm zpd_27c_ohm zpd_50c_ohm zpd_100c_ohm
.endc
.end
