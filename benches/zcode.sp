ESCAL pad impedance against code: each side through codes 0 to 31 with PAD at VDD/2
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

* supply
vsup vdd 0 {vdd}

* pad held at VDD/2 through the bond pad estimate of the calibration bench
vpad padh 0 {vdd/2}
rpad padh pad 0.5

* data, enable and codes, set by the loop below
vdin din 0 {vdd}
voe oe 0 {vdd}
vie ie 0 0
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

xdut pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd 0 escal_pad

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

set broken = 0

* side 0 is the pull-down (DIN low), side 1 the pull-up (DIN high)
set codes = ""
foreach side 0 1
  if $side = 0
    alter vdin dc = 0
  else
    alter vdin dc = $supply
  end
  set impedances = ""
  set code = 0
  while $code < 32
    let rest = $code
    foreach bit 0 1 2 3 4
      let drive = (rest - 2 * floor(rest / 2)) * $supply
      let rest = floor(rest / 2)
      if $side = 0
        alter vpd$bit dc = $&drive
      else
        alter vpu$bit dc = $&drive
      end
    end
    op
    if $side = 0
      let z = v(pad) / -i(vpad)
    else
      let z = (v(vdd) - v(pad)) / i(vpad)
    end
    if z <= 0
      set broken = 1
    end
    set impedances = "$impedances $&z"
    if $side = 0
      set codes = "$codes $code"
    end
    let code = $code + 1
    set code = "$&code"
  end
  if $side = 0
    set zpd_list = "$impedances"
  else
    set zpu_list = "$impedances"
  end

  * back to off before the other side
  foreach bit 0 1 2 3 4
    alter vpd$bit dc = 0
    alter vpu$bit dc = 0
  end
end

setplot new
compose code values $codes
compose zpu values $zpu_list
compose zpd values $zpd_list
setscale code

* a reversed or zero current means a dead driver or the wrong side
if $broken = 0
  let zpu_code0_ohm = zpu[0]
  let zpu_code31_ohm = zpu[31]
  let zpd_code0_ohm = zpd[0]
  let zpd_code31_ohm = zpd[31]
  print zpu_code0_ohm zpu_code31_ohm zpd_code0_ohm zpd_code31_ohm
else
  echo "error: a driver current has the wrong sign or is zero"
end
set wr_singlescale
set wr_vecnames
wrdata zcode.dat zpu zpd
.endc
.end
