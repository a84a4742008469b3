ESCAL comparator noise: input-referred estimate from .noise at the balanced decision point
.include $ROOT/build/netlist/escal_cmp_pair.spice
.include $ROOT/build/netlist/escal_cmp_latch.spice
.include $ROOT/circuits/escal_cmp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU breaks .noise
.options sparse

* Supply and clock. The operating point takes the DC value, so the tail
* conducts, while the transient sees the clock rise at 2 ns.
vsup vdd 0 {vdd}
vclk clks 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
rclk clks clk 50

* Both inputs sit at VDD/2 behind the 500 ohm strips that every
* comparator path has. The INP source carries the AC test signal.
vinp inps 0 dc {vdd/2} ac 1
vinn inns 0 {vdd/2}
xrinp inps inp 0 rppd w=2e-6 l=3.8e-6 b=0
xrinn inns inn 0 rppd w=2e-6 l=3.8e-6 b=0

xcmp clk inp inn cmp_hi vdd 0 escal_cmp
xload load cmp_hi vdd 0 sg13g2_inv_1

* Integration bias for .noise: XM and XP are held 0.2 V under VDD, the middle
* of the 0.4 V they fall before the latch takes over. The holding resistors
* are opened for the transient and shorted for the noise run, and the sensing
* sources turn the pair's drain currents into the output.
vhm hm 0 {vdd-0.2}
vhp hp 0 {vdd-0.2}
rhm xcmp.xm hm 1e12
rhp xcmp.xp hp 1e12
hsm sm 0 vhm 1k
hsp sp 0 vhp 1k

.control
* integration time: tail on until XM has fallen by 0.4 V, where the latch takes over
tran 5p 6n
let tail_level = v(xcmp.ckt) - {vdd/2}
let xm_level = v(xcmp.xm) - ({vdd} - 0.4)
let tail_on = -1
let latch_on = -1
meas tran tail_on when tail_level=0 rise=1
meas tran latch_on when xm_level=0 fall=1
if tail_on < 0 | latch_on < tail_on
  echo "error: no integration phase seen"
  quit 1
end
let integration_ns = 1e9 * (latch_on - tail_on)
let bandwidth_mhz = 1e-6 * 0.5 / (latch_on - tail_on)
let fhigh = 0.5 / (latch_on - tail_on)
set fhigh = "$&fhigh"
print integration_ns bandwidth_mhz

* integration bias, input pair in saturation and the latch still off
alter rhm = 1e-3
alter rhp = 1e-3
op
let pair_ua = 1e6 * abs(i(vhm))
let latch_mv = 1000 * (v(xcmp.outp) - v(xcmp.xm))
if pair_ua < 1
  echo "error: input pair carries no current"
  quit 1
end
print pair_ua latch_mv

* input-referred noise over the band of a boxcar of that length
noise v(sp, sm) vinp dec 20 1meg $fhigh
setplot noise1
let density_1meg_nv = 1e9 * inoise_spectrum[0]
let density_top_nv = 1e9 * inoise_spectrum[length(inoise_spectrum) - 1]
setplot noise2
let noise_rms_uv = 1e6 * inoise_total
print noise1.density_1meg_nv noise1.density_top_nv
print noise_rms_uv
.endc
.end
