ESCAL comparator latch: decision time from the rising CLK edge for 1 mV across the input pair

.include $ROOT/build/netlist/escal_cmp_pair.spice

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* 1 mV against the previous decision: INP low for three cycles, high for
* three, low again; each change comes in the precharge phase
vinp inp 0 pwl(0 {vdd/2 - 0.5m} 32n {vdd/2 - 0.5m} 32.1n {vdd/2 + 0.5m} 62n {vdd/2 + 0.5m} 62.1n {vdd/2 - 0.5m})
vinn inn 0 pwl(0 {vdd/2 + 0.5m} 32n {vdd/2 + 0.5m} 32.1n {vdd/2 - 0.5m} 62n {vdd/2 - 0.5m} 62.1n {vdd/2 + 0.5m})

xpair inp inn xm xp tail 0 escal_cmp_pair
xdut clk xm xp tail cmp_hi vdd 0 escal_cmp_latch

* the controller's input and its wire
cload cmp_hi 0 5f

.control
set num_threads=1
save v(clk) v(cmp_hi) v(vdd)
tran 5p 80n

* a failed measure keeps the value set before it
let half = v(vdd)[0] / 2
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(clk) val=$&half rise=4 targ v(cmp_hi) val=$&half td=35n rise=1
meas tran fall_s trig v(clk) val=$&half rise=7 targ v(cmp_hi) val=$&half td=65n fall=1

* the decision must hold until the next rising edge
let held_high = -1
let held_low = 1e3
let low_before = 1e3
meas tran held_high find v(cmp_hi) at=44.9n
meas tran held_low find v(cmp_hi) at=74.9n
meas tran low_before find v(cmp_hi) at=34.9n

if rise_s > 0 & fall_s > 0 & rise_s < 5n & fall_s < 5n & held_high > half & held_low < half & low_before < half
  let rise_ns = rise_s * 1e9
  let fall_ns = fall_s * 1e9
  let decision_ns = rise_ns
  if fall_ns > rise_ns
    let decision_ns = fall_ns
  end
  echo "decision_rise_ns = $&rise_ns"
  echo "decision_fall_ns = $&fall_ns"
  echo "decision_ns = $&decision_ns"
else
  echo "error: CMP_HI did not follow the 1 mV steps within half a cycle"
end
.endc
.end
