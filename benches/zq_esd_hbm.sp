ESCAL ZQ protection: plus and minus 1 kV HBM pulses into ZQ with the rails held

.param polarity=1 tedge=2n

* rails held by the supply, so the strip and the secondary diodes alone
* keep ZQI down
vsup vdd 0 {vdd}

* Tester network. A step in series with the uncharged 100 pF drives the
* same current as a charged capacitor behind a closing switch.
vhbm hbm 0 pwl(0 0 1n 0 {1n+tedge} {1000*polarity})
chbm hbm hbmc 100p
rhbm hbmc zq 1.5k

* pin, protection and the mux's junctions on ZQI
cpin zq 0 200f
xdut zq zqi vdd 0 escal_zq_esd
cload zqi 0 50f

.save v(zq) v(zqi)

.control
set num_threads=1
set broken = 0
set zq_worst = 0
set zqi_worst = 0

foreach pol 1 -1
  alterparam polarity=$pol
  reset
  tran 0.2n 1u

  let tend = time[length(time) - 1]
  if tend < 0.999u
    echo "error: transient for polarity $pol stopped early"
    set broken = 1
  end

  * peaks of this polarity, -1 marks a measure that failed
  let zq_abs = abs(v(zq))
  let zqi_abs = abs(v(zqi))
  let zq_pk = -1
  let zqi_pk = -1
  meas tran zq_pk max zq_abs
  meas tran zqi_pk max zqi_abs
  if zq_pk < 0 | zqi_pk < 0
    echo "error: a peak measure failed for polarity $pol"
    set broken = 1
  end

  * keep the larger magnitude of both polarities
  if zq_pk > $zq_worst
    set zq_worst = "$&zq_pk"
  end
  if zqi_pk > $zqi_worst
    set zqi_worst = "$&zqi_pk"
  end
end

if $broken = 0
  echo "zq_peak_v = $zq_worst"
  echo "zqi_peak_v = $zqi_worst"
end
.endc
.end
