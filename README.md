# ESCAL

ESCAL is a 1.2 V bidirectional I/O pad for a processor's memory interface on the
IHP SG13G2 PDK. At start-up its pull-up and pull-down drivers calibrate
themselves to 40 ohm against an external 240 ohm resistor on the ZQ pin, and
the pad then runs at 800 Mb/s. It carries full ESD protection: primary diodes
to both rails on PAD and ZQ, an RC-triggered power clamp, and a 500 ohm input
resistor with secondary diodes in front of the receiver. Every analog block is
drawn at transistor level from sg13_lv MOS, rppd and cap_cmim.

```
            DIN OE                                         VDD
             |  |                                           |
  PU[4:0] -->+--+-- escal_predrv --PUG[5:0]--> escal_out ---+-- PAD
  PD[4:0] -->                    --PDG[5:0]-->  31.5 PU + 31.5 PD units, each with
                                                its rppd ballast; primary diodes
           IE ---> DOUT <-- escal_rx <-- 500 ohm <---------+
  escal_clamp: RC detector, inverters, wide NMOS from VDD to VSS

  ZQ --+-- escal_zq_esd -- escal_zq: PD replica at ZQ (trial code)    240 ohm ZQ to VDD
       |                  PU replica over a PD replica copy -> MID
       +--- mux (SEL_PU) ---> escal_cmp (StrongARM, SR latch) <--- VREF (VDD/2)
                                   | CMP_HI       ^ CLK 100 MHz, gated by CAL_EN
  escal_ctrl: power-up, SAR on PD, then SAR on PU -> PU[4:0], PD[4:0], DONE
             CAL_REQ: both searches again into shadow codes, loaded while OE is low
```

## Ports

| Port | Direction | Function |
|---|---|---|
| PAD | inout | pad, driven while OE is high |
| ZQ | inout | 240 ohm 1 % to VDD on the board |
| DIN | in | data to drive |
| OE | in | output enable, changed on rising CLK edges |
| IE | in | receiver enable; low turns the input stage off and holds DOUT low |
| DOUT | out | received data |
| VREF | in | VDD/2 from the board, at most 500 ohm source |
| CLK | in | calibration clock, 100 MHz |
| RST_N | in | active-low reset, synchronised release; starts the power-up calibration |
| CAL_REQ | in | rising edge requests a recalibration, while the bus is idle |
| DONE | out | high once the power-up codes are loaded, and through every recalibration |
| VDD, VSS | supply | 1.2 V and ground |

## Results

Every figure below comes from `signoff run signoff/escal.toml` (run by
`make test`) in one CI run of `.ci/run` on a fresh clone of the current tree. The benches simulate escal_out, the output
stage, as extracted from its drawn layout (devices and capacitances; wire
resistance is carried by escal_pad's rail resistors), and every other block
from its schematic: source "extracted stage" in the table. The model rows
compare the real-number model in Icarus with the same transistors, the
controller rows are Icarus runs, and the flow rows come from OpenROAD's routed
controller. `doc/datasheet.rst` gives every row with its worst corner and
margin, the area and the plots. The ZQ protection, the comparator input mux
and the comparator's input pair have been drawn since that run, and the
benches now simulate them extracted as well. Their own figures, and the
calibration and HBM runs made on them so far, are under the layout sections
below.

| Row | Limit | tt | slow | fast | slow_hot | fast_cold | Source |
|---|---|---|---|---|---|---|---|
| calibrated pull-up (ohm) | 36 to 44 | 41.05 | 41.84 | 39.25 | 40.94 | 40.16 | extracted stage |
| calibrated pull-down (ohm) | 36 to 44 | 40.33 | 41.44 | 40.34 | 40.99 | 39.54 | extracted stage |
| PU / PD code chosen | | 19 / 19 | 22 / 22 | 18 / 19 | 25 / 27 | 16 / 16 | extracted stage |
| cycles from reset release to done | at most 40 | 30 | 30 | 30 | 30 | 30 | extracted stage |
| recalibrated pull-up after the supply step (ohm) | 36 to 44, our own | | 40.39 | 40.47 | | | extracted stage |
| recalibrated pull-down after the supply step (ohm) | 36 to 44, our own | | 40.06 | 39.85 | | | extracted stage |
| live-code changes while OE is high | 0, our own | | 0 | 0 | | | extracted stage |
| eye height at 800 Mb/s (% of swing) | at least 50 | 99.996 | 99.97 | 100.0 | 99.97 | 100.0 | extracted stage |
| eye height at 1.2 Gb/s (% of swing) | stretch, at least 50 | 99.72 | 98.67 | 99.87 | 98.95 | 99.90 | extracted stage |
| receive errors at 800 Mb/s (bits) | 0 | 0 | 0 | 0 | 0 | 0 | extracted stage |
| VDD current at 800 Mb/s (mA) | at most 20 | 4.24 | | | | | extracted stage |
| HBM on PAD, rail peak (V) | at most 3.0 | 1.36 | 1.52 | 1.27 | 1.54 | 1.23 | extracted stage |
| HBM on PAD, receiver gate peak (V) | at most 3.8 | 2.26 | 2.39 | 2.12 | 2.39 | 2.16 | extracted stage |
| HBM on ZQ, rail peak (V) | at most 3.0, our own | 1.46 | 1.58 | 1.41 | 1.68 | 1.35 | extracted stage |
| HBM on ZQ, comparator input peak (V) | at most 3.8, our own | 2.36 | 2.49 | 2.23 | 2.50 | 2.25 | extracted stage |
| ramp, clamp current peak (mA) | at most 1 | | | 0.0057 | | | extracted stage |
| leakage, tri-stated, PAD at VSS, VDD and VDD/2 with IE low (uA) | at most 50 (stretch 5) | | | 9.16 | | | extracted stage |
| mismatch run, samples in window | at least 19 of 20 | | 20 of 20 | | | | extracted stage |
| model against transistors at the model's codes (%) | at most 5 | 0.035 | 0.100 | 0.028 | 0.132 | 0.000 | model, extracted stage |
| model calibration against transistor calibration (%) | at most 5 | 0.035 | 0.100 | 0.028 | 0.132 | 0.000 | model, extracted stage |
| model edges into 1 pF open, largest error (%) | at most 10, our own | 7.91 | 7.53 | 7.99 | 8.60 | 7.47 | model, extracted stage |
| model's codes after a recalibration equal its power-up codes | yes, our own | yes | yes | yes | yes | yes | model |
| model's PU / PD code | | 19 / 19 | 22 / 22 | 18 / 19 | 25 / 27 | 16 / 16 | model |
| controller bench failures | 0 | 0 | | | | | model in Icarus |
| controller outputs unknown after reset | 0 | 0 | | | | | Icarus |
| controller worst slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.165 / 0.102 | | | | | routed |
| controller route violations | 0 | 0 | | | | | routed |

The calibration bench runs the search on the whole IP and then holds PAD at
VDD/2 through a 0.5 ohm source while the pad drives high and then low. In the
mismatch run at slow the pull-up landed at 40.06 to 41.95 ohm and the
pull-down at 39.68 to 41.61 ohm, with codes 22 and 23. The recalibration
bench calibrates at the corner's supply, moves the supply to the other end of
its range, where the old codes give 35.03 / 34.73 ohm (slow, 1.32 V) and
44.83 / 45.96 ohm (fast, 1.08 V), and requests a recalibration with OE
toggling. At fast, 1.32 V and 100 C the leakage bench gives 7.50 uA with PAD
at VSS, 9.16 uA at VDD and 8.28 uA at VDD/2 with IE low, and the receiver
draws 74.6 uA once IE is high. The HBM rows give the larger magnitude of the
+1 kV and -1 kV pulses. The leakage stretch goal of 5 uA is not met. The
controller's slack columns are the flow's own slow and fast corners (1.08 V
125 C and 1.32 V -40 C Liberty), hold being the closer check at both. Rows
marked "our own" are the project's, beyond the specification's table.

The model bench fits the model's parameters at each corner from block
simulations, runs the model's calibration with the controller in Icarus, and
then simulates the transistors at the model's codes and in a calibration of
their own. `make model-codes` keeps the record of both codes in
`model/codes.txt`: at its last run (`signoff sim signoff/escal.toml model
--corner tt,slow,fast,slow_hot,fast_cold --samples 0 -j 2`, 13.3 minutes on 2
cores) the model's codes equalled the transistors' at all five corners.
`make model-loads` compares the model's edges with the transistors' into 1 to
6 pF, with and without 50 ohm to VDD/2, at tt, slow and fast: at its last run
all 60 delays and 20 % to 80 % times of the model were within 8.1 % of the
transistors' (`model/loads.txt`). The model's own row takes one more load,
1 pF with no termination, at every corner in the model bench.
`model/escal_model.sv` puts the model and the controller behind the IP's
ports, with the load given as a Thevenin pair and a capacitance, so a
processor simulation can put it on a bus.

Before the stage was drawn, the schematic with estimated wire loads in its
place gave the same codes and calibrated impedances to within 0.01 ohm: the
search settles within each clock cycle and the impedance is measured at DC,
so the extraction's capacitances do not move them. `doc/corners.rst` gives the six crossings of
the specification's ranges that lie outside these corners.

### Output stage

escal_out is drawn by one Magic script, `layout/escal_out.tcl`, on the kit's
own device generators. Figures from `signoff run signoff/escal_out.toml` and
the make targets named:

| Figure | Limit | Value | Run |
|---|---|---|---|
| area | | 265 x 50.7 um (13436 um2) | `signoff run signoff/escal_out.toml` |
| DRC errors (kit deck) | 0 | 0 | same |
| LVS | match | match | same |
| smallest conductance step between adjacent codes (units) | at least 0.5 | 0.981 (slow), 0.988 (tt), 0.991 (fast) | same, bench `steps` |
| rail resistance, primary diodes to rail pins (ohm) | at most 0.1 in the script, 0.2 to the clamp | 0.034 per rail | `make layout` |

![escal_out layout](doc/escal_out_layout.png)

The 31.5 pull-up units lie in one n-well row and the 31.5 pull-down units in
the row beside it, each unit with its six rppd strips. The legs of 1, 2, 4, 8
and 16 units and the half unit are placed as mirror pairs about the centre of
each row, with dummy units at both ends. The PAD bus runs between the rows
to its pin at the right end, where the primary diodes sit, each in its guard
ring; the VDD and VSS rails run along the outer edges.
The sign-off's DRC runs the kit's KLayout deck in two passes, the front end
(50 rules) and the back end (542 rules), and the maximal deck. Among them are
the rules that a drawn pad meets first, each with no error in the run above:

| Rule | What it bounds | Pass | Errors |
|---|---|---|---|
| LU.b | distance of N+ outside a well from a substrate tie | front end | 0 |
| M1.e, M1.f | Metal1 space beside a wide line | back end | 0 |
| Mn.e, Mn.f | the same on Metal2 to Metal5 (M2.e to M5.f) | back end | 0 |
| TM2.bR | TopMetal2 space, recommended | back end | 0 |

### Calibration replicas

escal_zq_rep holds the three replica arrays of escal_zq: the PD replica at ZQ,
the PU replica over MID and the PD copy under MID with its half finger. It is
drawn by `layout/escal_zq_rep.tcl` in the driver's finger geometry, and every
bench that calibrates simulates its extraction. escal_zq keeps the gating
cells, the mux and the decoupling, which still run from their schematics.
Figures from the runs named, all on the extracted blocks:

| Figure | Limit | Value | Run |
|---|---|---|---|
| area | | 67.4 x 56.4 um (3800 um2) | `signoff run signoff/escal_zq_rep.toml` |
| DRC errors (kit deck) | 0 | 0 | same |
| LVS | match | match | same |
| smallest conductance step between adjacent codes of any array (fingers) | at least 0.5 | 1.000 at tt, slow and fast | same, bench `steps` |
| replica finger against a sixth of a driver unit, leg 0 and all legs, each array (%) | | 0.000 at tt, slow and fast | `signoff sim signoff/escal.toml ratio --corner tt,slow,fast` |
| half finger against the driver's half unit (%) | | -0.26 (tt), -2.71 (slow), 0.99 (fast) | same |

![escal_zq_rep layout](doc/escal_zq_rep_layout.png)

Each array is a row of two-finger devices at a 3.4 um pitch, from the bottom
the ZQ replica, the PD copy and the PU replica in its n-well. A finger has the
driver's width and length (0.65 or 2.4 um by 0.3 um), its poly runs the same
way, and it has its own 0.5 by 4.5 um rppd strip above its drain, 0.98 um from
its neighbour as in a driver unit. A driver unit shares one drain strap among
six fingers, which a replica finger cannot do, because each finger reaches its
node through its own strip. Two fingers on one diffusion, drains outside and
the source shared, is the most that keeps every drain apart, and each finger
then sees a drain on one side and a shared source on the other, as in the
driver. The legs of 1, 2, 4, 8 and 16 fingers are placed as mirror pairs
about the centre of each row, leg 0 and the half finger beside the centre,
with dummy fingers at both ends. The ZQ and PU rows hold a dummy device where
the PD copy has its half finger (0.33 um, two strips in series). The ZQ
replica and the PD copy share the VSS rail, MID runs between the PD copy and
the PU replica as PAD does in escal_out, and each row sits in its own tap ring.

The kit's MOS model has no layout stress or proximity terms and our
extraction carries capacitance only, so the drawn replicas give the
conductance of their schematic, and the ratio bench's 0.000 % still says
nothing of silicon matching. It does show that the drawn fingers and strips
are the driver's. The half finger differs by design, and its error moves
with the corner. With the drawn replicas the calibration at tt ended at codes
19 / 19 with 41.05 / 40.33 ohm (2.7 min), and at slow at 22 / 22 with
41.84 / 41.44 ohm (2.8 min), as before (`signoff sim signoff/escal.toml
calibration --corner tt,slow --samples 0 -j 2`).

### ZQ protection and comparator input mux

The ZQ pin reaches the comparator through escal_zq_esd (primary diodes, the
500 ohm strip and the secondary diodes) and escal_zq_mux (the pass gates onto
INP and INN, the strips on MID and VREF and their 2 pF caps). Both are drawn
by their own Magic scripts, `layout/escal_zq_esd.tcl` and
`layout/escal_zq_mux.tcl`, and the benches simulate them extracted. Figures
from `signoff run signoff/escal_zq_esd.toml` and `signoff run
signoff/escal_zq_mux.toml`, extracted layout:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| escal_zq_esd area | | 74.1 x 35.0 um (2595 um2) | | |
| escal_zq_esd DRC errors, LVS | 0, match | 0, match | | |
| ZQI peak, 1 kV HBM into ZQ with the rails held (V) | at most 3.8, our own | 2.09 | 1.99 | 2.14 |
| escal_zq_mux area | | 80.0 x 58.6 um (4688 um2) | | |
| escal_zq_mux DRC errors, LVS | 0, match | 0, match | | |
| MID to INP and VREF to INN on-resistance (ohm) | at most 2300, our own | 729 | 1999 | 557 |
| difference between the INP and INN paths (ohm) | | 0 | 0 | 0.03 |

![escal_zq_esd layout](doc/escal_zq_esd_layout.png)

In escal_zq_esd the NMOS primary diode sits below the ZQ bus and the PMOS one
above it, each in its guard ring on its rail, as in escal_out. The strip and
the secondary diodes, again in rings, sit to the right. The ZQ bus is 12 um
wide on Metal2 to TopMetal1, and the 41 drain columns of each diode give
12.3 um of Metal1 and Metal2, so the path meets the minimum widths of Table 2
in the M0S8 Active ESD Design Rules (Section B1). Of the cut counts of Table 3 the path has
205 Via1, 3150 each of Via2 to Via4 and 923 TopVia1 cuts, but only 246
contacts on the drain side of each diode, where the table asks for 400. The
diodes as drawn (160 um in 2 um fingers) hold no more, and the open item is
in `signoff/pending`.

![escal_zq_mux layout](doc/escal_zq_mux_layout.png)

escal_zq_mux is mirrored about its centre: the INP half on the left and the
INN half on the right, with the caps below the VSS rail. From the centre out,
each half has the PMOS and NMOS gate of the MID path (INN's on gate) and those
of the ZQI path (INN's off gate, its gates tied to their rings), each in its
own ring, then its strip, whose near end reaches the cap's top plate on
TopMetal1. The source and output lines run on Metal3 over the row and the
gate lines below it, so both inputs see the same gates, strips, caps and
wiring.

With these blocks and the comparator's input pair extracted, single bench
runs (`signoff sim signoff/escal.toml BENCH --corner CORNER --samples 0`)
gave:

| Bench, corner | Figures | Time |
|---|---|---|
| calibration, tt | codes 19 / 19, 41.05 / 40.33 ohm, as with the schematics | 2.8 min |
| hbm, slow_hot | ZQ rail 1.68 V, comparator input 2.49 V (escal_zq_esd drawn, the pair not yet) | 1.0 min |
| recalibration, slow | 40.39 / 40.06 ohm after the supply step, no live-code change while OE is high | 6.6 min |
| model, tt | codes 19 / 19, model against transistors 0.035 %, edges 7.91 % | 4.3 min |

The model bench's comparator offsets moved with the layouts, from 1.04 mV
(ZQ path) and 1.38 mV (MID path) on the schematics to 0.04 and 0.38 mV, so
`model/params/*.txt` waits for the next `make model-codes`.

### Comparator input pair

The StrongARM's input pair (M1 and M2, 48 um by 1 um in 16 fingers each) is
its own leaf, escal_cmp_pair, drawn by `layout/escal_cmp_pair.tcl`. It is a
row of eight units of four fingers, A B B A B A A B, with a dummy unit at each
end, all in one substrate ring on the VSS rail. The sources run up to the
TAIL line and the drains to the XM and XP lines over the row, and the gates
drop to the INP and INN lines below it. The right half of the row is the
left half with M1 and M2 exchanged, so both pairs of lines change places at
the middle, and each input sees the same neighbours along the whole row.
Figures from `signoff run signoff/escal_cmp_pair.toml`, extracted layout:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| area | | 82.2 x 14.5 um (1192 um2) | | |
| DRC errors, LVS | 0, match | 0, match | | |
| INP input capacitance at the start of a decision, 10 MHz (fF) | | 405.57 | 355.06 | 432.09 |
| difference between INP and INN input capacitance (fF) | at most 1, our own | 0.11 | 0.11 | 0.11 |

![escal_cmp_pair layout](doc/escal_cmp_pair_layout.png)

### Power clamp

escal_clamp is drawn by `layout/escal_clamp.tcl` on the same generators, and
the benches simulate it as extracted, like the output stage. It has its own
configuration, `signoff/escal_clamp.toml`, whose TLP bench drives 100 ns
current pulses from 0.1 to 1.5 A into VDD with no supply and reads the clamp
voltage over 70 to 90 % of each pulse. Its row keeps the clamp at 0.67 A
under 1.8 V, so that PAD, which sits a primary diode and 0.27 V of rail
wiring higher, stays under the 3.0 V rail limit.

| Figure | Limit | Value | Run |
|---|---|---|---|
| area | | 96 x 138 um (13248 um2) | `signoff run signoff/escal_clamp.toml` |
| DRC errors (kit deck) | 0 | 0 | same |
| LVS | match | match | same |
| clamp voltage at 0.67 A, TLP (V) | at most 1.8, our own | 1.33 (tt), 1.44 (slow), 1.27 (fast) | same, bench `tlp` |
| clamp voltage at 1.3 A, TLP (V) | | 1.84 (tt), 2.05 (slow), 1.78 (fast) | same |

![escal_clamp layout](doc/escal_clamp_layout.png)

The clamp NMOS lies in two rows of 120 fingers of 5 um, drains up or down to
the VDD buses and sources to the VSS bus between the rows, all in a substrate
ring with a tie strip between the rows. Every bus and trunk is 12 um wide on
Metal2 to Metal5, which meets the M0S8 integration rules' widths and contact
counts for a primary ESD path (Section B1, Tables 2 and 3) at the 1.3 A of a
2 kV pulse. The inverters and the keeper sit above the upper VDD bus, the six
detector strips at the left and the four capacitor squares at the top.

### Run times

From the CI run that made the results above (`.ci/run` on a fresh clone with
an empty HOME, 8 cores). Single runs are on one thread each, with the other
runs of the sign-off sharing the machine, and are read from the times of each
run's files:

| Run | Time |
|---|---|
| calibration bench, one corner or mismatch sample | 2.8 to 3.5 min |
| eye bench, slowest corner (fast) | 10.1 min |
| recalibration bench, slow / fast | 8.3 / 7.7 min |
| model bench, one corner (slowest fast_cold) | 4.6 to 5.3 min |
| hbm bench, slowest corner (fast) | 2.6 min |
| flow bench (`bash flow/run.sh`, 2 threads) | 1.8 min |
| spec check of `signoff run signoff/escal.toml`, every bench at once | 26.7 min |
| faults of `signoff/escal.toml` (five, one a calibration at tt) | 3.4 min |
| `make test`, wall | 30.8 min |
| `make test`, CPU time (user plus sys, every process on every core) | 183 core-minutes |

The CPU time counts every simulation with the layout checks and the flow,
so it bounds the simulations' core-minutes from above, and a 2-core machine
needs about 92 minutes for them. The whole `.ci/run` took 30.8 minutes. The
same benches ran 1.2 to 1.5 times longer than in the CI run before, on the
same circuits and benches and the same machine kind. Each bench's time limit in
`signoff/escal.toml` is at least twice its timed run but one: 30 minutes for
the eye bench, 20 for recalibration, 12 for calibration, 10 for hbm and 5 for
the flow. The model bench keeps its 10 minutes, 1.9 times its slowest corner
in this run; its comparator-offset and search decks take 4 of its 5 minutes.

## Commands

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its
Icarus co-simulation library, xschem, Icarus Verilog, Magic, Python with
KLayout's module (`PYTHON_EXE`, else `python3`), tclsh with tcllib, and
`signoff`, the sign-off command installed on this machine. `make flow` also
needs OpenROAD, Yosys and the OpenROAD flow scripts under `FLOW_HOME`.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the controller and the layouts and extractions of the output stage and the replicas, then runs the calibration at the typical corner and prints the codes and impedances |

| `make` | builds the netlists, the controller and the layouts and extractions of the output stage and the clamp, then runs the calibration at the typical corner and prints the codes and impedances |
| `make test` | runs the tcltest checks of the measurement scripts and the model's fit, and `signoff run` on every configuration in `signoff/` |
| `make flow` | runs the kit's stock OpenROAD flow (ORFS under `FLOW_HOME`) on the controller into `build/flow/` and prints its slack at the slow and fast corners, route violations and cell area (the bench `flow` of `signoff run`) |
| `make model-codes` | runs the model bench at every corner, writes `model/codes.txt` (model codes against transistor codes) and the model's parameters `model/params/CORNER.txt`, outside CI |
| `make model-loads` | compares the model's edges with the transistors' across loads at tt, slow and fast and writes `model/loads.txt`, outside CI |
| `make drift` | holds each corner's calibrated codes and sweeps temperature from 0 to 100 C, writing `doc/drift.txt`, outside CI |
| `make plots` | makes the datasheet's plots in `doc/plots/` from fresh runs (needs matplotlib), outside CI |
| `make tlp-plot` | remakes only the clamp's TLP plot `doc/plots/tlp.png`, in seconds |
| `make crossings`, `make ratio`, `make noise` | the corner studies of `doc/corners.rst`, outside CI |

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` on its last line
is signed off. `SIGNOFF OPEN` means that everything that failed is still listed
in `signoff/pending`, which CI prints.

## Sources

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: xschem leaf cells (`.sch`) and the SPICE levels above (`.spice`) |
| `rtl/` | the calibration controller and its co-simulation wrapper |
| `model/` | the real-number model of the pad and its wrapper with the controller behind the IP's ports, its parameter fit, the record of its codes, its parameters at each corner and its edges across loads |
| `flow/` | the controller's ORFS configuration, its SDC, the flow's hooks and `run.sh` |
| `benches/` | ngspice decks, the d_cosim wrapper subcircuit, the controller's reset test and its self-checking bench around the model |
| `layout/` | the Magic scripts that draw escal_out and escal_zq_rep, our extraction, and the KLayout scripts for the EXTBlock layer and the picture |

| `layout/` | the Magic scripts that draw escal_out, escal_zq_esd, escal_zq_mux and escal_cmp_pair, our extraction, and the KLayout scripts for the EXTBlock layer and the pictures |

| `layout/` | the Magic scripts that draw escal_out and escal_clamp, our extraction, and the KLayout scripts for the EXTBlock layer and the picture |
| `tools/` | measurement scripts (impedance, eye, PRBS7, live-code changes, drift) and the scripts that type out regular circuits |
| `tests/` | tcltest checks of the measurement scripts and the model's fit, their cases, and the planted faults |
| `signoff/` | the locked limits, the project's configurations and the list of open items |
| `corners/` | the crossings of the specification's ranges (`make crossings`), the plot benches (`make plots`) and the model's load comparison (`make model-loads`) |
| `doc/` | datasheet, design review, design failures, the corner study, the plots and their script, the layout pictures |

Some circuit files are typed out by a script, which is committed beside
them: `escal_out.spice` (`tools/gen_out.tcl`), `escal_zq.spice`
(`tools/gen_zq.tcl`), `escal_zq_rep.spice` (`tools/gen_zq_rep.tcl`), the driver, replica and pre-driver schematics
(`tools/gen_leaf.tcl`) and `escal_cmp.sch` (`tools/gen_cmp.py`). The
Makefile regenerates the three SPICE levels. The clamp schematic was typed out
once by a script that is not kept, and is edited as a schematic since.
The layout pictures `doc/escal_out_layout.png` and `doc/escal_zq_rep_layout.png`
are made from the built GDS by `make layout-picture` (`layout/picture.py`). `model/codes.txt` and

(`tools/gen_zq.tcl`) and the driver, replica and pre-driver schematics
(`tools/gen_leaf.tcl`). The Makefile regenerates the two SPICE levels. The
comparator is written by hand as the SPICE level `escal_cmp.spice` around
its input pair, the leaf `escal_cmp_pair.sch`. The clamp schematic was typed out
once by a script that is not kept, and is edited as a schematic since.
The layout pictures `doc/*_layout.png` are made from the built GDS by

The layout pictures `doc/escal_out_layout.png` and `doc/escal_clamp_layout.png` are made from the built GDS by
`make layout-picture` (`layout/picture.py`). `model/codes.txt` and
`model/params/*.txt` are written by `make model-codes` (`model/record.tcl`
from the model bench's runs), `model/loads.txt` by `make model-loads`
(`model/record_loads.tcl`), `doc/drift.txt` by `make drift`
(`tools/drift.tcl`), and the PNGs in `doc/plots/` by `make plots`
(`doc/plots.py`).
