ESCAL replica to driver ratio: replica arrays against the output stage at VDD/2, both as drawn
.include $ROOT/circuits/escal_out.spice
.include $ROOT/circuits/escal_zq_rep.spice

vsup vdd 0 {vdd}

* PAD, ZQ and MID held at VDD/2 by sources that read the current
vpad pad 0 {vdd/2}
vzq zq 0 {vdd/2}
vmid mid 0 {vdd/2}

* every gate off; the sweep below turns legs on
vpug0 pug0 0 {vdd}
vpug1 pug1 0 {vdd}
vpug2 pug2 0 {vdd}
vpug3 pug3 0 {vdd}
vpug4 pug4 0 {vdd}
vpug5 pug5 0 {vdd}
vpdg0 pdg0 0 0
vpdg1 pdg1 0 0
vpdg2 pdg2 0 0
vpdg3 pdg3 0 0
vpdg4 pdg4 0 0
vpdg5 pdg5 0 0
vgzq0 gzq0 0 0
vgzq1 gzq1 0 0
vgzq2 gzq2 0 0
vgzq3 gzq3 0 0
vgzq4 gzq4 0 0
vgpu0 gpu0 0 {vdd}
vgpu1 gpu1 0 {vdd}
vgpu2 gpu2 0 {vdd}
vgpu3 gpu3 0 {vdd}
vgpu4 gpu4 0 {vdd}
vgpd0 gpd0 0 0
vgpd1 gpd1 0 0
vgpd2 gpd2 0 0
vgpd3 gpd3 0 0
vgpd4 gpd4 0 0
vpuen puen 0 0

xout pad pug0 pug1 pug2 pug3 pug4 pug5 pdg0 pdg1 pdg2 pdg3 pdg4 pdg5 vdd 0 escal_out
xrep zq mid gzq0 gzq1 gzq2 gzq3 gzq4 gpu0 gpu1 gpu2 gpu3 gpu4 gpd0 gpd1 gpd2 gpd3 gpd4 puen vdd 0 escal_zq_rep

.control
set num_threads=1

* Each operating point is its own plot (op1 to op6), and the figures at
* the end read the earlier ones by name, at full precision.

* op1: every leg off, for the leakage taken off each reading below
op
let supply = v(vdd)
set supply = "$&supply"
let pad = i(vpad)
let zq = i(vzq)
let mid = i(vmid)

* op2: leg 0 of the driver against one finger of each PD array
alter vpdg0 dc = $supply
alter vgzq0 dc = $supply
alter vgpd0 dc = $supply
op
let pd_unit = -(i(vpad) - op1.pad) / v(pad)
let zq_finger = -(i(vzq) - op1.zq) / v(zq)
let pd_finger = -(i(vmid) - op1.mid) / v(mid)

* op3: every leg, 31 units against 31 fingers
foreach bit 1 2 3 4
  alter vpdg$bit dc = $supply
  alter vgzq$bit dc = $supply
  alter vgpd$bit dc = $supply
end
op
let pd_unit = -(i(vpad) - op1.pad) / v(pad) / 31
let zq_finger = -(i(vzq) - op1.zq) / v(zq) / 31
let pd_finger = -(i(vmid) - op1.mid) / v(mid) / 31

* op4: the half unit against the half finger
foreach bit 0 1 2 3 4
  alter vpdg$bit dc = 0
  alter vgzq$bit dc = 0
  alter vgpd$bit dc = 0
end
alter vpdg5 dc = $supply
alter vpuen dc = $supply
op
let pd_unit = -(i(vpad) - op1.pad) / v(pad)
let pd_finger = -(i(vmid) - op1.mid) / v(mid)
alter vpdg5 dc = 0
alter vpuen dc = 0

* op5 and op6: the PU side, leg 0 and then every leg
alter vpug0 dc = 0
alter vgpu0 dc = 0
op
let pu_unit = (i(vpad) - op1.pad) / (v(vdd) - v(pad))
let pu_finger = (i(vmid) - op1.mid) / (v(vdd) - v(mid))
foreach bit 1 2 3 4
  alter vpug$bit dc = 0
  alter vgpu$bit dc = 0
end
op
let pu_unit = (i(vpad) - op1.pad) / (v(vdd) - v(pad)) / 31
let pu_finger = (i(vmid) - op1.mid) / (v(vdd) - v(mid)) / 31

let low = op2.pd_unit le 0 | op2.zq_finger le 0 | op2.pd_finger le 0 | op3.pd_unit le 0 | op3.zq_finger le 0
let low = low | op3.pd_finger le 0 | op4.pd_unit le 0 | op4.pd_finger le 0 | op5.pu_unit le 0 | op5.pu_finger le 0
let low = low | pu_unit le 0 | pu_finger le 0
if low
  echo "error: a leg carries no current at VDD/2"
else
  let pd_ratio_error_pct = 100 * (6 * op3.zq_finger / op3.pd_unit - 1)
  let pd_copy_ratio_error_pct = 100 * (6 * op3.pd_finger / op3.pd_unit - 1)
  let pu_ratio_error_pct = 100 * (6 * pu_finger / pu_unit - 1)
  let pd_half_ratio_error_pct = 100 * (6 * op4.pd_finger / op4.pd_unit - 1)
  let pd_leg0_ratio_error_pct = 100 * (6 * op2.zq_finger / op2.pd_unit - 1)
  let pd_copy_leg0_ratio_error_pct = 100 * (6 * op2.pd_finger / op2.pd_unit - 1)
  let pu_leg0_ratio_error_pct = 100 * (6 * op5.pu_finger / op5.pu_unit - 1)
  let pd_unit_ohm = 1 / op3.pd_unit
  let pu_unit_ohm = 1 / pu_unit
  print pd_ratio_error_pct pd_copy_ratio_error_pct pu_ratio_error_pct pd_half_ratio_error_pct
  print pd_leg0_ratio_error_pct pd_copy_leg0_ratio_error_pct pu_leg0_ratio_error_pct
  print pd_unit_ohm pu_unit_ohm
end
.endc
.end
