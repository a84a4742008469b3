ESCAL model fit: replica finger conductances from the drawn arrays at VDD/2, every leg on

vsup vdd 0 {vdd}

* ZQ and MID held at VDD/2 by sources that read the current
vzq zq 0 {vdd/2}
vmid mid 0 {vdd/2}

* gates: the ZQ array and the PU array on, the PD copy off, and the half
* finger stepped from off to on by the sweep
vgzq gzq 0 {vdd}
vgpu gpu 0 0
vgpd gpd 0 0
vpuen puen 0 0
xrep zq mid gzq gzq gzq gzq gzq gpu gpu gpu gpu gpu gpd gpd gpd gpd gpd puen vdd 0 escal_zq_rep

.dc vpuen 0 {vdd} {vdd}

.control
set num_threads=1
run
let pd_finger_s = -i(vzq)[0] / v(zq)[0] / 31
let pu_finger_s = i(vmid)[0] / (v(vdd)[0] - v(mid)[0]) / 31
let pd_half_finger_s = (i(vmid)[0] - i(vmid)[1]) / v(mid)[1]
if length(v(mid)) ne 2
  echo "error: the sweep did not give two points"
else
  if pd_finger_s le 0 | pu_finger_s le 0 | pd_half_finger_s le 0
    echo "error: a replica array carries no current at VDD/2"
  else
    print pd_finger_s pd_half_finger_s pu_finger_s
  end
end
.endc
.end
