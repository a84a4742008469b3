ESCAL comparator input mux: on-resistance of each path at VDD/2

vsup vdd 0 {vdd}

* every source at VDD/2, MID selected
vzqi zqi 0 {vdd/2}
vmid mid 0 {vdd/2}
vref vref 0 {vdd/2}
vsel sel_pu 0 {vdd}
vselb selb 0 0
vgrn grn 0 {vdd}
vgrp grp 0 0

* test current out of each comparator input
iinp inp 0 10u
iinn inn 0 10u

xdut zqi mid vref sel_pu selb grn grp inp inn vdd 0 escal_zq_mux

.control
set num_threads=1
set broken = 0

* MID and VREF paths; a failed op leaves no vector, and an off path reads
* in the megohms
op
let r_mid = (v(mid) - v(inp)) / 10u
let r_ref = (v(vref) - v(inn)) / 10u
if length(r_mid) = 1 & length(r_ref) = 1
  set r_mid = "$&r_mid"
  set r_ref = "$&r_ref"
else
  set broken = 1
end

* ZQI path
alter vsel dc = 0
alter vselb dc = $&v(vdd)
op
let r_zqi = (v(zqi) - v(inp)) / 10u
if length(r_zqi) = 1
  set r_zqi = "$&r_zqi"
else
  set broken = 1
end

if $broken = 0
  let paths = vector(3)
  let paths[0] = $r_mid
  let paths[1] = $r_ref
  let paths[2] = $r_zqi
  let strips = paths[0,1]
  if vecmin(paths) > 0 & vecmax(paths) < 1e5
    let worst = vecmax(strips)
    let skew = abs(paths[0] - paths[1])
    echo "mid_path_ohm = $r_mid"
    echo "vref_path_ohm = $r_ref"
    echo "zqi_path_ohm = $r_zqi"
    echo "strip_path_ohm = $&worst"
    echo "path_skew_ohm = $&skew"
  else
    echo "error: a path did not turn on"
  end
else
  echo "error: an operating point failed"
end
.endc
.end
