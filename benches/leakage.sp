ESCAL leakage: pad and clamp tri-stated, PAD held at VSS, VDD and VDD/2, then the receiver enabled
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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through about 1.5 ohm
vsup vsups 0 {vdd}
xrsup vsups vdd 0 rppd w=200e-6 l=1e-6 b=0

* PAD source at VSS, at VDD from 5 us and at VDD/2 from 10 us, through about 50 ohm
vpad pads 0 pwl(0 0 5u 0 {5u+1n} {vdd} 10u {vdd} {10u+1n} {vdd/2})
xrpad pads pad 0 rppd w=10e-6 l=2e-6 b=0
xcpad pad 0 cparasitic c=200f

* tri-stated pad, inputs tied low
xdut pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd 0 escal_pad
xtdin din 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtoe oe 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpu0 pu0 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpu1 pu1 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpu2 pu2 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpu3 pu3 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpu4 pu4 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpd0 pd0 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpd1 pd1 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpd2 pd2 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpd3 pd3 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtpd4 pd4 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xdload dload dout vdd 0 sg13g2_buf_1

* receiver enabled from 15 us, on the idle bus level
vie ies 0 pwl(0 0 15u 0 {15u+1n} {vdd})
xtie ies ie 0 rppd w=0.5e-6 l=4.5e-6 b=0

.save v(pad) v(vdd) v(dout) i(vsup) i(vpad) i(v.xdut.vclamp)

.control
tran 10n 20u

* Supply and pad currents add as magnitudes, so a path from VDD to PAD
* counts at both ends and the figure errs high.
let tend = time[length(time) - 1]
let supply_low = -1
let pad_low = -1
let supply_high = -1
let pad_high = -1
let clamp_low = -1
let supply_mid = -1
let pad_mid = -1
let supply_rx = -1
let dout_off = -1
let mid_level = -1
let pad_level = -1
let supply_level = -1
meas tran supply_low avg i(vsup) from=4u to=5u
meas tran pad_low avg i(vpad) from=4u to=5u
meas tran supply_high avg i(vsup) from=9u to=10u
meas tran pad_high avg i(vpad) from=9u to=10u
meas tran supply_mid avg i(vsup) from=14u to=15u
meas tran pad_mid avg i(vpad) from=14u to=15u
meas tran supply_rx avg i(vsup) from=19u to=20u
meas tran dout_off find v(dout) at=15u
meas tran mid_level find v(pad) at=15u
meas tran clamp_low avg i(v.xdut.vclamp) from=4u to=5u
meas tran pad_level find v(pad) at=10u
meas tran supply_level find v(vdd) at=10u
if tend < 19.99u | supply_mid = -1 | pad_mid = -1 | supply_rx = -1 | dout_off = -1 | abs(mid_level - supply_level / 2) > 0.01 | supply_low = -1 | pad_low = -1 | supply_high = -1 | pad_high = -1 | clamp_low = -1 | supply_level < 1 | pad_level < 0.99 * supply_level
  echo "error: leakage run did not complete"
else
  let low_ua = 1e6 * (abs(supply_low) + abs(pad_low))
  let high_ua = 1e6 * (abs(supply_high) + abs(pad_high))
  let clamp_ua = 1e6 * clamp_low
  let mid_ua = 1e6 * (abs(supply_mid) + abs(pad_mid))
  let total_ua = max(max(low_ua, high_ua), mid_ua)
  let rx_on_ua = 1e6 * (abs(supply_rx) - abs(supply_mid))
  let dout_off_v = dout_off
  print low_ua high_ua mid_ua clamp_ua rx_on_ua dout_off_v
  print total_ua
end
.endc
.end
