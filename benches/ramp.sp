ESCAL supply ramp: clamp current while VDD rises from 0 to 1.32 V in 10 us, then in 3 us, 1 us and 100 ns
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

* supply ramp through about 1.5 ohm
.param tramp=10u
vsup vsups 0 pwl(0 0 {tramp} 1.32)
xrsup vsups vdd 0 rppd w=200e-6 l=1e-6 b=0

* pad with its inputs tied low, PAD open apart from the bond pad
xcpad pad 0 cparasitic c=200f
xdut pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd 0 escal_pad
xtdin din 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtoe oe 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
xtie ie 0 0 rppd w=0.5e-6 l=4.5e-6 b=0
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

* The clamp cell's own current, through its probe in escal_pad, because the
* supply current also charges the pad. It takes the detector's charging
* current as well (0.7 uA on the 10 us ramp, 71 uA on the 100 ns one), so it
* errs high.
.save v(vdd) i(v.xdut.vclamp)

.control
* The 10 us ramp is the row; the faster ones are figures for the datasheet.
let clamp_peak_ma = -1
let clamp_peak_1us_ma = -1
let clamp_peak_100ns_ma = -1
let clamp_on_1us_us = -1
let clamp_peak_3us_ma = -1
let clamp_on_3us_us = -1
let clamp_on_100ns_us = -1
foreach ramp 10u 3u 1u 100n
  alterparam tramp=$ramp
  reset
  let ramp_s = $ramp
  let stop_s = ramp_s + 4u
  let step_s = stop_s / 1400
  let settled_s = ramp_s + 3u
  tran $&step_s $&stop_s
  let tend = time[length(time) - 1]
  let clamp = abs(i(v.xdut.vclamp))
  let clamp_pk = -1
  let vdd_end = -1
  let clamp_on = 0
  let clamp_off = 0
  meas tran clamp_pk max clamp
  if clamp_pk > 2m
    meas tran clamp_on when clamp=1m rise=1
    meas tran clamp_off when clamp=1m fall=last
  end
  meas tran vdd_end find v(vdd) at=$&settled_s
  if tend < stop_s * 0.999 | clamp_pk < 0 | vdd_end < 1.3
    echo "error: $ramp ramp did not complete"
  else
    if ramp_s > 5u
      let clamp_peak_ma = 1000 * clamp_pk
    end
    if ramp_s < 5u & ramp_s > 2u
      let clamp_peak_3us_ma = 1000 * clamp_pk
      let clamp_on_3us_us = 1e6 * (clamp_off - clamp_on)
    end
    if ramp_s < 2u & ramp_s > 500n
      let clamp_peak_1us_ma = 1000 * clamp_pk
      let clamp_on_1us_us = 1e6 * (clamp_off - clamp_on)
    end
    if ramp_s < 500n
      let clamp_peak_100ns_ma = 1000 * clamp_pk
      let clamp_on_100ns_us = 1e6 * (clamp_off - clamp_on)
    end
  end
end
if clamp_peak_ma >= 0 & clamp_peak_3us_ma >= 0 & clamp_peak_1us_ma >= 0 & clamp_peak_100ns_ma >= 0
  print clamp_peak_3us_ma clamp_peak_1us_ma clamp_peak_100ns_ma
  print clamp_on_3us_us clamp_on_1us_us clamp_on_100ns_us
  print clamp_peak_ma
end
.endc
.end
