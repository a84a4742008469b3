ESCAL model fit: static pad at one pull-up and one pull-down code, PAD at VDD/2
.include $ROOT/circuits/escal_pad.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

.control
set num_threads=1

* pull-up: DIN high
op
let pu_current = i(vpad)
if pu_current le 0
  echo "error: the pull-up carries no current at VDD/2"
else
  let zpu_ohm = (v(vdd) - v(pad)) / pu_current
  let pu_rail_ohm = (v(vdd) - v(xpad.vddo)) / pu_current
  let pu_s = pu_current / (v(xpad.vddo) - v(pad))
  print zpu_ohm pu_rail_ohm pu_s
end

* pull-down: DIN low
alter vdin dc = 0
op
let pd_current = -i(vpad)
if pd_current le 0
  echo "error: the pull-down carries no current at VDD/2"
else
  let zpd_ohm = v(pad) / pd_current
  let pd_rail_ohm = v(xpad.vsso) / pd_current
  let pd_s = pd_current / (v(pad) - v(xpad.vsso))
  print zpd_ohm pd_rail_ohm pd_s
end
.endc
.end
