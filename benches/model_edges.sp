ESCAL model edges: pad edges at one pull-up and one pull-down code into load_f, and load_ohm to term_fraction of VDD
.include $ROOT/circuits/escal_pad.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param bit(code, k) = floor(code / 2**k) - 2 * floor(code / 2**(k + 1))
.param tedge=50p

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.05
vgnd vss 0 0
vbench vddb 0 {vdd}

* data rises at 5 ns and falls at 15 ns, through a kit buffer
vdin dins 0 pwl(0 0 5n 0 {5n+tedge} {vdd} 15n {vdd} {15n+tedge} 0)
rdin dins dinr 50
xbdin din dinr vddb vss sg13g2_buf_1
voe oes 0 {vdd}
xboe oe oes vddb vss sg13g2_buf_1
vie ie 0 0
vpu0 pu0s 0 {vdd * bit(pu_code, 0)}
vpu1 pu1s 0 {vdd * bit(pu_code, 1)}
vpu2 pu2s 0 {vdd * bit(pu_code, 2)}
vpu3 pu3s 0 {vdd * bit(pu_code, 3)}
vpu4 pu4s 0 {vdd * bit(pu_code, 4)}
vpd0 pd0s 0 {vdd * bit(pd_code, 0)}
vpd1 pd1s 0 {vdd * bit(pd_code, 1)}
vpd2 pd2s 0 {vdd * bit(pd_code, 2)}
vpd3 pd3s 0 {vdd * bit(pd_code, 3)}
vpd4 pd4s 0 {vdd * bit(pd_code, 4)}
xbpu0 pu0 pu0s vddb vss sg13g2_buf_1
xbpu1 pu1 pu1s vddb vss sg13g2_buf_1
xbpu2 pu2 pu2s vddb vss sg13g2_buf_1
xbpu3 pu3 pu3s vddb vss sg13g2_buf_1
xbpu4 pu4 pu4s vddb vss sg13g2_buf_1
xbpd0 pd0 pd0s vddb vss sg13g2_buf_1
xbpd1 pd1 pd1s vddb vss sg13g2_buf_1
xbpd2 pd2 pd2s vddb vss sg13g2_buf_1
xbpd3 pd3 pd3s vddb vss sg13g2_buf_1
xbpd4 pd4 pd4s vddb vss sg13g2_buf_1

* pad load: bond pad estimate and the load under test. An open load is
* given as 1 Tohm, which passes under a picoampere.
cpad pad vss 0.2p
cload pad vss {load_f}
vtt vtts 0 {term_fraction * vdd}
rtt vtts pad {load_ohm}

xpad pad din oe ie pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dout vdd vss escal_pad

.save v(din) v(pad) v(vdd) v(xpad.pug0) v(xpad.pug1) v(xpad.pug2) v(xpad.pug3) v(xpad.pug4) v(xpad.pug5)
+ v(xpad.pdg0) v(xpad.pdg1) v(xpad.pdg2) v(xpad.pdg3) v(xpad.pdg4) v(xpad.pdg5)

.control
set num_threads=1
tran 10p 25n
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(din) v(pad) v(vdd) v(xpad.pug0) v(xpad.pug1) v(xpad.pug2) v(xpad.pug3) v(xpad.pug4) v(xpad.pug5)
+ v(xpad.pdg0) v(xpad.pdg1) v(xpad.pdg2) v(xpad.pdg3) v(xpad.pdg4) v(xpad.pdg5)
.endc
.end
