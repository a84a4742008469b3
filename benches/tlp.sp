ESCAL TLP: 100 ns current pulses from 0.1 to 1.5 A into VDD of the clamp alone, unpowered
.include $ROOT/build/netlist/escal_clamp.spice

* Square pulse with 2 ns edges, read from 70 to 90 % of its width
.param itlp=0.1
itlp 0 vdd pwl(0 0 10n 0 12n {itlp} 110n {itlp} 112n 0)
xdut vdd 0 escal_clamp

.save v(vdd)

.control
* 0.67 A is the 1 kV HBM peak and 1.3 A the 2 kV one
compose levels values 0.1 0.2 0.4 0.67 0.8 1.0 1.3 1.5
let volts = levels * 0 - 1
let index = 0
set broken = 0
foreach level 0.1 0.2 0.4 0.67 0.8 1.0 1.3 1.5
  alterparam itlp=$level
  reset
  tran 0.1n 120n
  let tend = time[length(time) - 1]
  let clamp = -1
  meas tran clamp avg v(vdd) from=80n to=100n
  if tend < 119.9n | clamp <= 0
    echo "error: pulse of $level A did not complete"
    set broken = 1
  else
    let volts[index] = clamp
  end
  let index = index + 1
end

if $broken = 0
  let clamp_v_at_067a = volts[3]
  let clamp_v_at_13a = volts[6]
  print clamp_v_at_067a clamp_v_at_13a

  * curve in the run folder, one row a pulse
  setplot new
  let current_a = const.levels
  let clamp_v = const.volts
  setscale current_a
  set wr_singlescale
  set wr_vecnames
  wrdata tlp.dat clamp_v
end
.endc
.end
