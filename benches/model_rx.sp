ESCAL model fit: receiver threshold from a DC sweep of PAD, and its delays on PAD ramps, OE low and IE high
.include $ROOT/circuits/escal_pad.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tedge=200p
.csparam sweep_top={vdd}

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.05
vgnd vss 0 0
vbench vddb 0 {vdd}

* drivers off, receiver on, through kit buffers
vdin dins 0 0
voe oes 0 0
vie ies 0 {vdd}
xbdin din dins vddb vss sg13g2_buf_1
xboe oe oes vddb vss sg13g2_buf_1
xbie ie ies vddb vss sg13g2_buf_1
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpd0 pd0 0 0
vpd1 pd1 0 0
vpd2 pd2 0 0
vpd3 pd3 0 0
vpd4 pd4 0 0

* PAD from the sweep, or rising at 1 ns and falling at 3 ns; DOUT into a kit buffer
vpad pad 0 dc 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0)
cpad pad vss 0.2p
xbdout dload dout vddb vss sg13g2_buf_1

xpad pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd vss escal_pad

.save v(pad) v(dout) v(vdd)

.control
set num_threads=1

* threshold: the pad level where DOUT crosses half the supply
dc vpad 0 $&sweep_top 0.5m
let dout_level = v(dout) - v(vdd) / 2
let rx_threshold_v = -1
let last = -1
meas dc rx_threshold_v when dout_level=0 cross=1
meas dc last when dout_level=0 cross=last
if rx_threshold_v le 0 | last ne rx_threshold_v
  echo "error: DOUT does not cross half the supply once in the PAD sweep"
else
  print rx_threshold_v
end

* delays, measured by the bench from the waveforms
tran 1p 5n
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(pad) v(dout) v(vdd)
.endc
.end
