ESCAL pad impedance against pad voltage at the calibrated codes, PAD swept from 0.2 to 0.8 VDD
.include $ROOT/build/netlist/escal_pu_unit.spice
.include $ROOT/build/netlist/escal_pd_unit.spice
.include $ROOT/build/netlist/escal_pu_half.spice
.include $ROOT/build/netlist/escal_pd_half.spice
.include $ROOT/build/netlist/escal_predrv.spice
.include $ROOT/build/netlist/escal_rx.spice
.include $ROOT/build/netlist/escal_clamp.spice
.include $ROOT/build/netlist/escal_esd_primary.spice
.include $ROOT/circuits/escal_out.spice
.include $ROOT/circuits/escal_pad.spice

* pu_code and pd_code, written by `make plots` from the calibration run
.include $ROOT/build/plots/codes.spice

* supply
vsup vdd 0 {vdd}

* pad source, swept below, behind the bond pad estimate
vpad padh 0 {vdd/2}
rpad padh pad 0.5

* data and enable, codes held at the calibrated values
vdin din 0 {vdd}
voe oe 0 {vdd}
vie ie 0 0
vpu0 pu0 0 {vdd * (floor(pu_code / 1) - 2 * floor(pu_code / 2))}
vpu1 pu1 0 {vdd * (floor(pu_code / 2) - 2 * floor(pu_code / 4))}
vpu2 pu2 0 {vdd * (floor(pu_code / 4) - 2 * floor(pu_code / 8))}
vpu3 pu3 0 {vdd * (floor(pu_code / 8) - 2 * floor(pu_code / 16))}
vpu4 pu4 0 {vdd * (floor(pu_code / 16) - 2 * floor(pu_code / 32))}
vpd0 pd0 0 {vdd * (floor(pd_code / 1) - 2 * floor(pd_code / 2))}
vpd1 pd1 0 {vdd * (floor(pd_code / 2) - 2 * floor(pd_code / 4))}
vpd2 pd2 0 {vdd * (floor(pd_code / 4) - 2 * floor(pd_code / 8))}
vpd3 pd3 0 {vdd * (floor(pd_code / 8) - 2 * floor(pd_code / 16))}
vpd4 pd4 0 {vdd * (floor(pd_code / 16) - 2 * floor(pd_code / 32))}

xdut pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd 0 escal_pad

.control
set num_threads=1
op
let low = 0.2 * v(vdd)
let high = 0.8 * v(vdd)
let step = 0.01 * v(vdd)
set sweep = "$&low $&high $&step"

* pull-up with DIN high
dc vpad $sweep
let vpad_pu = v(pad)
let zpu = (v(vdd) - v(pad)) / i(vpad)

* pull-down with DIN low
alter vdin dc = 0
dc vpad $sweep
let vpad_pd = v(pad)
let zpd = v(pad) / -i(vpad)
let zpu_min_ohm = vecmin(dc1.zpu)
let zpu_max_ohm = vecmax(dc1.zpu)
let zpd_min_ohm = vecmin(zpd)
let zpd_max_ohm = vecmax(zpd)

* a reversed or zero current means a dead driver or the wrong side
if zpu_min_ohm <= 0 | zpd_min_ohm <= 0
  echo "error: a driver current has the wrong sign or is zero"
else
  print zpu_min_ohm zpu_max_ohm zpd_min_ohm zpd_max_ohm
end

set wr_singlescale
set wr_vecnames
wrdata zcurve.dat dc1.vpad_pu dc1.zpu vpad_pd zpd
.endc
.end
