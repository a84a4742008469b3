ESCAL model fit: pad capacitance at VDD/2, and driver current at VDD/2 and at full swing, pull-up and pull-down
.include $ROOT/circuits/escal_pad.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.05
vgnd vss 0 0

* codes, data and enable from kit buffers
.param din_high=1 pad_level=0.5
.param bit(code, k) = floor(code / 2**k) - 2 * floor(code / 2**(k + 1))
vbench vddb 0 {vdd}
vdin dins 0 {din_high * vdd}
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

* pad held with no series resistance, bond pad estimate
vpad pad 0 dc {pad_level * vdd} ac 1
cpad pad vss 0.2p

xpad pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd vss escal_pad

.control
set num_threads=1

* Each analysis has its plot of its own, so every figure is printed where it
* is taken.

* pull-up: DIN high, PAD at VDD/2 and at VSS
ac lin 1 100e6 100e6
let pad_pu_f = imag(-i(vpad)) / (2 * pi * 100e6)
if pad_pu_f le 0
  echo "error: the pad shows no capacitance with the pull-up on"
else
  print pad_pu_f
end
op
let pu_half_a = i(vpad)
if pu_half_a le 0
  echo "error: the pull-up carries no current at VDD/2"
else
  print pu_half_a
end
alterparam pad_level = 0
reset
op
let pu_full_a = i(vpad)
if pu_full_a le 0
  echo "error: the pull-up carries no current at full swing"
else
  print pu_full_a
end

* pull-down: DIN low, PAD at VDD/2 and at VDD
alterparam din_high = 0
alterparam pad_level = 0.5
reset
ac lin 1 100e6 100e6
let pad_pd_f = imag(-i(vpad)) / (2 * pi * 100e6)
if pad_pd_f le 0
  echo "error: the pad shows no capacitance with the pull-down on"
else
  print pad_pd_f
end
op
let pd_half_a = -i(vpad)
if pd_half_a le 0
  echo "error: the pull-down carries no current at VDD/2"
else
  print pd_half_a
end
alterparam pad_level = 1
reset
op
let pd_full_a = -i(vpad)
if pd_full_a le 0
  echo "error: the pull-down carries no current at full swing"
else
  print pd_full_a
end
.endc
.end
