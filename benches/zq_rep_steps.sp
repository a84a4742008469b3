ESCAL replica array conductance steps: each array swept through codes 0 to 31 with its node at VDD/2

vsup vdd 0 {vdd}

* ZQ and MID held at VDD/2 by sources that read the current
vzq zq 0 {vdd/2}
vmid mid 0 {vdd/2}

* gate drives, set by the sweep below: every array off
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

xdut zq mid gzq0 gzq1 gzq2 gzq3 gzq4 gpu0 gpu1 gpu2 gpu3 gpu4 gpd0 gpd1 gpd2 gpd3 gpd4 puen vdd 0 escal_zq_rep

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* array 0 is the PD replica at ZQ, 1 the PU replica, 2 the PD copy with
* the half finger on in every code, as in the calibration
set worst_all = 1e9
foreach array 0 1 2
  if $array = 2
    alter vpuen dc = $supply
  end
  set code = 0
  set worst = 1e9
  while $code < 32
    let rest = $code
    foreach bit 0 1 2 3 4
      let on = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      if $array = 0
        let drive = on * $supply
        alter vgzq$bit dc = $&drive
      end
      if $array = 1
        let drive = (1 - on) * $supply
        alter vgpu$bit dc = $&drive
      end
      if $array = 2
        let drive = on * $supply
        alter vgpd$bit dc = $&drive
      end
    end
    op
    if $array = 0
      let g = -i(vzq) / v(zq)
    end
    if $array = 1
      let g = i(vmid) / (v(vdd) - v(mid))
    end
    if $array = 2
      let g = -i(vmid) / v(mid)
    end
    if $code = 0
      set gfirst = "$&g"
    else
      let step = g - $gprevious
      if step < $worst
        set worst = "$&step"
      end
    end
    set gprevious = "$&g"
    let code = $code + 1
    set code = "$&code"
  end
  let finger = 1e6 * ($gprevious - $gfirst) / 31
  if finger le 0
    echo "error: array $array carries no current at code 31"
  else
    let ratio = 1e6 * $worst / finger
    if $array = 0
      echo "worst_step_zq_fingers = $&ratio"
      echo "finger_zq_us = $&finger"
    end
    if $array = 1
      echo "worst_step_pu_fingers = $&ratio"
      echo "finger_pu_us = $&finger"
    end
    if $array = 2
      echo "worst_step_pd_fingers = $&ratio"
      echo "finger_pd_us = $&finger"
    end
    if ratio < $worst_all
      set worst_all = "$&ratio"
    end
  end

  * back to off before the next array
  foreach bit 0 1 2 3 4
    alter vgzq$bit dc = 0
    alter vgpu$bit dc = $supply
    alter vgpd$bit dc = 0
  end
  alter vpuen dc = 0
end
echo "worst_step_fingers = $worst_all"
.endc
.end
