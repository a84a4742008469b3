ESCAL supply ramp: clamp current while VDD rises from 0 to 1.32 V in 10 us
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
vsup vsups 0 pwl(0 0 10u 1.32)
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

* The channel current of the clamp NMOS alone, because the supply current
* also charges the pad and detector capacitance.
.save v(vdd) @n.xdut.xclamp.xmclamp.nsg13_lv_nmos[ids]

.control
tran 10n 14u

let tend = time[length(time) - 1]
let clamp = abs(@n.xdut.xclamp.xmclamp.nsg13_lv_nmos[ids])
let clamp_pk = -1
let vdd_end = -1
meas tran clamp_pk max clamp
meas tran vdd_end find v(vdd) at=13u
if tend < 13.99u | clamp_pk < 0 | vdd_end < 1.3
  echo "error: ramp did not complete"
else
  let clamp_peak_ma = 1000 * clamp_pk
  print clamp_peak_ma
end
.endc
.end
