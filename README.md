# ESCAL

ESCAL is a 1.2 V bidirectional I/O pad for a processor's memory interface on the
IHP SG13G2 PDK. At start-up its pull-up and pull-down drivers calibrate
themselves to 40 ohm against an external 240 ohm resistor on the ZQ pin, and
the pad then runs at 800 Mb/s. It carries full ESD protection: primary diodes
to both rails on PAD and ZQ, an RC-triggered power clamp, and a 500 ohm input
resistor with secondary diodes in front of the receiver. Every analog block is
designed at transistor level from sg13_lv MOS, rppd and cap_cmim. Seven of
them are drawn, each by one Magic script on the kit's device generators: the
output stage, the power clamp, the calibration replicas, the ZQ protection,
the comparator's input mux, input pair and latch. Every bench simulates them
as extracted from their layouts.

```
            DIN OE                                         VDD
             |  |                                           |
  PU[4:0] -->+--+-- escal_predrv --PUG[5:0]--> escal_out* --+-- PAD
  PD[4:0] -->                    --PDG[5:0]-->  31.5 PU + 31.5 PD units, each with
                                                its rppd ballast; primary diodes
           IE ---> DOUT <-- escal_rx <-- 500 ohm <---------+
  escal_clamp*: RC detector, inverters, wide NMOS from VDD to VSS

  ZQ --+-- escal_zq_esd* -- escal_zq: gating cells, escal_zq_rep* (PD replica
       |                    at ZQ; PU replica over a PD copy -> MID)
       +-- escal_zq_mux* (SEL_PU) --> escal_cmp: escal_cmp_pair* + escal_cmp_latch*
                                       | CMP_HI        ^ CLK 100 MHz, gated by CAL_EN
  escal_ctrl: power-up, SAR on PD, then SAR on PU -> PU[4:0], PD[4:0], DONE
             CAL_REQ: both searches again into shadow codes, loaded while OE is low
  (* drawn, and simulated as extracted; 240 ohm from ZQ to VDD and VREF = VDD/2 on the board)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| PAD | inout | pad, driven while OE is high |
| ZQ | inout | 240 ohm 1 % to VDD on the board |
| DIN | in | data to drive |
| OE | in | output enable, asynchronous to CLK (synchronised inside) |
| IE | in | receiver enable; low turns the input stage off and holds DOUT low |
| DOUT | out | received data |
| VREF | in | VDD/2 from the board, at most 500 ohm source |
| CLK | in | calibration clock, 100 MHz |
| RST_N | in | active-low reset, synchronised release; starts the power-up calibration |
| CAL_REQ | in | rising edge requests a recalibration, while the bus is idle |
| DONE | out | high once the power-up codes are loaded, and through every recalibration |
| VDD, VSS | supply | 1.2 V and ground |

## Results

Every figure in this table comes from `signoff run signoff/escal.toml` (run by
`make test`) in the CI run of `.ci/run` on a fresh clone of this tree, with
the build from source. The source column says what was simulated:

- extracted: the seven drawn blocks (escal_out, escal_clamp, escal_zq_rep,
  escal_zq_esd, escal_zq_mux, escal_cmp_pair, escal_cmp_latch) extracted from
  their layouts, devices and wiring capacitance, wherever the bench holds
  them (table below). The pre-driver, the receiver, the replica gating cells
  and the kit's standard cells come from their schematics, and the controller
  runs as its RTL in ngspice's d_cosim. Wire resistance between the blocks is
  carried by escal_pad's rail resistors.
- model: the real-number model of `model/escal_pad_model.sv` in Icarus;
  Icarus: the controller's RTL; routed: the controller after OpenROAD.

`signoff` reports these rows as "met on the schematic", and its notes name
the blocks of each bench that come from a netlist with no layout extracted
(the pre-driver, the receiver and the kit's standard cells). The run folders
hold what was simulated: `build/signoff/escal/spec/calibration/tt/cells.spice`,
for instance, holds all seven drawn blocks as extracted into `build/pex/`.

| Row | Limit | tt | slow | fast | slow_hot | fast_cold | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| calibrated pull-up (ohm) | 36 to 44 | 41.05 | 40.06 | 39.25 | 40.94 | 40.16 | calibration | extracted |
| calibrated pull-down (ohm) | 36 to 44 | 40.33 | 39.68 | 40.34 | 40.99 | 39.54 | calibration | extracted |
| PU / PD code chosen | | 19 / 19 | 23 / 23 | 18 / 19 | 25 / 27 | 16 / 16 | calibration | extracted |
| cycles from reset release to done | at most 40 | 30 | 30 | 30 | 30 | 30 | calibration | extracted |
| mismatch run, samples in window | at least 19 of 20 | | 20 of 20 | | | | calibration | extracted |
| recalibrated pull-up after the supply step (ohm) | 36 to 44, our own | | 40.39 | 40.47 | | | recalibration | extracted |
| recalibrated pull-down after the supply step (ohm) | 36 to 44, our own | | 40.06 | 39.85 | | | recalibration | extracted |
| live-code changes while OE is high, at the recalibration bench's OE timing | 0, our own | | 0 | 0 | | | recalibration | extracted |
| eye height at 800 Mb/s (% of swing) | at least 50 | 99.994 | 99.97 | 100.0 | 99.94 | 100.0 | eye | extracted |
| eye height at 1.2 Gb/s (% of swing) | stretch, at least 50 | 99.61 | 98.67 | 99.83 | 98.75 | 99.88 | eye | extracted |
| receive errors at 800 Mb/s (bits) | 0 | 0 | 0 | 0 | 0 | 0 | eye | extracted |
| VDD current at 800 Mb/s (mA) | at most 20 | 4.25 | | | | | eye | extracted |
| 1 kV HBM on PAD, rail peak (V) | at most 3.0 | 1.25 | 1.41 | 1.10 | 1.31 | 1.15 | hbm | extracted |
| 1 kV HBM on PAD, receiver gate peak (V) | at most 3.8 | 2.06 | 2.24 | 1.91 | 2.08 | 1.98 | hbm | extracted |
| 1 kV HBM on PAD, pin peak (V) | at most 3.8, our own | 2.22 | 2.37 | 2.10 | 2.27 | 2.16 | hbm | extracted |
| 1 kV HBM on ZQ, rail peak (V) | at most 3.0, our own | 1.26 | 1.42 | 1.10 | 1.32 | 1.17 | hbm | extracted |
| 1 kV HBM on ZQ, comparator input peak (V) | at most 3.8, our own | 2.07 | 2.25 | 1.91 | 2.08 | 1.98 | hbm | extracted |
| 1 kV HBM on ZQ, pin peak (V) | at most 3.8, our own | 2.23 | 2.39 | 2.10 | 2.27 | 2.17 | hbm | extracted |
| 1 kV HBM PAD to VDD, rail / gate / pin peak (V) | 3.0 / 3.8 / 3.8, our own | 1.25 / 1.90 / 2.19 | 1.40 / 2.10 / 2.29 | 1.10 / 1.79 / 2.06 | 1.31 / 2.00 / 2.24 | 1.15 / 1.81 / 2.13 | hbm, pair = 1 | extracted |
| 1 kV HBM ZQ to VDD, rail / input / pin peak (V) | 3.0 / 3.8 / 3.8, our own | 1.23 / 1.91 / 2.20 | 1.39 / 2.10 / 2.29 | 1.03 / 1.79 / 2.07 | 1.29 / 2.00 / 2.24 | 1.14 / 1.82 / 2.13 | hbm, pair = 1 | extracted |
| 2 kV HBM on PAD, rail / gate / pin peak (V) | 3.0 / 3.8 / 3.8, our own |  |  |  | 1.79 / 2.64 / 2.95 |  | hbm, kv = 2 | extracted |
| 2 kV HBM on ZQ, rail / input / pin peak (V) | 3.0 / 3.8 / 3.8, our own |  |  |  | 1.79 / 2.63 / 2.96 |  | hbm, kv = 2 | extracted |
| 2 kV HBM PAD to VDD, rail / gate / pin peak (V) | 3.0 / 3.8 / 3.8, our own |  |  |  | 1.80 / 2.57 / 2.91 |  | hbm, kv = 2, pair = 1 | extracted |
| 2 kV HBM ZQ to VDD, rail / input / pin peak (V) | 3.0 / 3.8 / 3.8, our own |  |  |  | 1.53 / 2.57 / 2.91 |  | hbm, kv = 2, pair = 1 | extracted |
| 500 V CDM, peak current into the pin (A) |  | 8.81 | 8.81 | 8.81 | 8.81 | 8.81 | cdm | extracted |
| 500 V CDM, receiver NMOS gate to source (V) | at most 3.8, our own | 2.90 | 3.09 | 2.80 | 3.14 | 2.80 | cdm | extracted |
| 500 V CDM, receiver NMOS gate to bulk (V) | at most 3.8, our own; open | 4.51 | 4.84 | 4.32 | 5.05 | 4.09 | cdm | extracted |
| 500 V CDM, receiver PMOS gate to source and bulk (V) | at most 3.8, our own | 3.18 | 3.41 | 2.97 | 3.49 | 2.92 | cdm | extracted |
| 500 V CDM, PAD against the pull-up gates (V) | at most 3.8, our own | 3.26 | 3.41 | 3.18 | 3.63 | 3.04 | cdm | extracted |
| 500 V CDM, PAD against the pull-down gates (V) | at most 3.8, our own; open | 6.04 | 6.17 | 6.22 | 6.98 | 5.39 | cdm | extracted |
| 500 V CDM, ZQ mux input (V) | at most 3.8, our own; open | 4.97 | 5.04 | 4.98 | 5.21 | 4.79 | cdm | extracted |
| PAD capacitance, tri-stated at VDD/2 (pF) | at most 2.3, our own | 1.70 | 1.75 | 1.65 | 1.75 | 1.65 | capacitance | extracted |
| ZQ capacitance (pF) | at most 3, our own | 1.28 | 1.32 | 1.24 | 1.33 | 1.23 | capacitance | extracted |
| ramp, clamp current peak (mA) | at most 1 |  |  | 0.074 |  |  | ramp | extracted |
| leakage, tri-stated, PAD at VSS, VDD and VDD/2 with IE low (uA) | at most 50 (stretch 5) |  |  | 15.62 |  |  | leakage | extracted |
| comparator clock, narrowest pulse (ns) | at least 4.5, our own | 4.979 | 4.966 | 4.979 | 4.963 | 4.983 | cmpclk | extracted |
| comparator clock, pulses in a calibration window | 5, our own | 5 | 5 | 5 | 5 | 5 | cmpclk | extracted |
| model against transistors at the model's codes (%) | at most 5 | 0.035 | 0.100 | 0.032 | 0.133 | 0.000 | model | model, extracted |
| model calibration against transistor calibration (%) | at most 5 | 0.035 | 4.54 | 0.032 | 0.133 | 0.000 | model | model, extracted |
| model edges into 1 pF open, largest error (%) | at most 10, our own | 7.53 | 7.32 | 7.39 | 8.19 | 7.03 | model | model, extracted |
| model's recalibration across four temperature steps, steps that miss the transistors' codes | 0, our own | 0 | | | | | logic | model in Icarus |
| model's PU / PD code | | 19 / 19 | 22 / 22 | 18 / 19 | 25 / 27 | 16 / 16 | model | model |
| controller bench failures | 0 | 0 | | | | | logic | model in Icarus |
| controller outputs unknown after reset | 0 | 0 | | | | | reset | Icarus |
| controller worst slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.167 / 0.101 | | | | | flow | routed |
| controller route violations | 0 | 0 | | | | | flow | routed |

Which blocks each bench holds, all extracted:

| Bench | Drawn blocks in the bench |
|---|---|
| calibration, recalibration, eye | all seven |
| model | all seven, each in the block decks that use it |
| cdm, capacitance | all seven |
| hbm | escal_out, escal_clamp, escal_zq_esd |
| ramp, leakage | escal_out, escal_clamp |
| cmpclk | escal_cmp_pair, escal_cmp_latch, as the clock gate's load |

The calibration bench runs the search on the whole IP and then holds PAD at
VDD/2 through a 0.5 ohm source while the pad drives high and then low. In the
mismatch run at slow the pull-up landed at 40.06 to 41.88 ohm and the
pull-down at 39.62 to 41.52 ohm, with codes 22 and 23. The recalibration
bench calibrates at the corner's supply, moves the supply to the other end of
its range, where the old codes give 33.55 / 33.26 ohm (slow, 1.32 V) and
44.83 / 45.96 ohm (fast, 1.08 V), and requests a recalibration with OE
toggling. At fast, 1.32 V and 100 C the leakage bench gives 13.58 uA with
PAD at VSS (11.91 uA of it in the clamp cell), 15.62 uA at VDD and 14.54 uA
at VDD/2 with IE low, and the receiver draws 74.6 uA once IE is high. The
leakage stretch goal of 5 uA is not met (datasheet, Leakage stretch, for the
three attempts). The HBM rows give the larger magnitude of the plus and
minus pulses. The 2 kV rows run at slow_hot alone, where a run of all five
corners put every 2 kV peak. The CDM rows give the larger magnitude of both
polarities against the rails of the cell that holds each gate, for a die
charged to 500 V through our estimate of a field-induced discharge (8.81 A
into the pin). Three of them are open in `signoff/pending`: the clamp
carries about 6.6 A for a die charged negative and stands at 3 to 4 V, and
the rows are met only with a clamp that takes most or all of the 50 uA
leakage budget (datasheet, ESD protection). The controller's slack columns
are the flow's own slow and fast corners (1.08 V 125 C and 1.32 V -40 C
Liberty), hold being the closer check at both. Rows marked "our own" are the
project's, beyond the specification's table.

The model bench fits the model's parameters at each corner from block
simulations, runs the model's calibration with the controller in Icarus, and
then simulates the transistors at the model's codes and in a calibration of
their own on escal_zq alone. At slow the transistors' search stops at 23 / 23
and the model's at 22 / 22: there ZQ sits within a millivolt of VREF at code
23, and adjacent codes differ by 4.4 %, so the model calibration row reads
4.54 % against its 5 %, while the model at its own codes is within 0.10 % of
the transistors. `make model-codes` keeps the record of both codes in
`model/codes.txt` with each corner's parameters in `model/params/`, and
`make model-loads` compares the model's edges with the transistors' into 1 to
6 pF, with and without 50 ohm to VDD/2 (`model/loads.txt`). `model/escal_model.sv`
puts the model and the controller behind the IP's ports, with the load given
as a Thevenin pair and a capacitance, so a processor simulation can put it on
a bus. `doc/corners.rst` gives six crossings of the specification's ranges
that lie outside these corners.

## Drawn blocks

Each drawn block is a leaf of `signoff/escal.toml` with its own
configuration, `signoff/BLOCK.toml`, which includes the locked
`signoff/escal_block.limits.toml`: DRC with the kit's KLayout deck, LVS
against its schematic, and one row on the extracted block alone. Figures from
`signoff run signoff/BLOCK.toml` in the same CI run; every one ended in
SIGNOFF PASS. The fault is a patch in `tests/faults/` that the configuration
applies to a copy and must see caught.

| Block | Size (um) | Own row | Limit | tt | slow | fast | Fault, caught by |
|---|---|---|---|---|---|---|---|
| escal_out | 291.9 x 50.7 | smallest conductance step between adjacent codes (units) | at least 0.5 | 0.988 | 0.981 | 0.991 | a leg on the wrong gate line, lvs |
| escal_clamp | 96.0 x 176.0 | TLP clamp voltage at 0.67 A (V) | at most 1.8, our own | 1.03 | 1.10 | 0.96 | a finger's gate left open, lvs |
| escal_zq_rep | 59.9 x 56.4 | smallest conductance step of any array (fingers) | at least 0.5, our own | 1.000 | 1.000 | 1.000 | a finger's strip left out, lvs |
| escal_zq_esd | 101.1 x 35.0 | ZQI peak, 1 kV HBM into ZQ, rails held (V) | at most 3.8, our own | 2.08 | 1.98 | 2.13 | a secondary diode open, lvs |
| escal_zq_mux | 80.0 x 58.6 | MID to INP and VREF to INN on-resistance (ohm) | at most 2300, our own | 729 | 1999 | 557 | the MID strip shorted, lvs |
| escal_cmp_pair | 82.2 x 14.5 | INP against INN input capacitance (fF) | at most 1, our own | 0.11 | 0.11 | 0.11 | two units swapped, lvs |
| escal_cmp_latch | 46.3 x 18.0 | CLK to CMP_HI for 1 mV, 0 / 100 C (ns) | at most 4.5, our own | 2.51 / 3.02 | 3.75 / 4.29 | 1.88 / 2.33 | the PMOS gates uncrossed, lvs |

Every block's DRC has 0 errors and its LVS matches. The sign-off's DRC runs
the kit's deck in two passes, the front end (50 rules) and the back end (542
rules), and the maximal deck. Among them are the rules that a drawn pad
meets first, each with no error on every block: LU.b (N+ outside a well
within reach of a substrate tie, front end), M1.e and M1.f (Metal1 space
beside a wide line), Mn.e and Mn.f (the same on Metal2 to Metal5) and TM2.bR
(TopMetal2 space, recommended), all in the back end. The whole IP's own
faults (`signoff/escal.toml`) still include a replica at half width drawn in
the layout (caught by the typical pull-down row) and the clamp's keeper left
out of schematic and layout (caught by the ramp row).

### Output stage

![escal_out layout](doc/escal_out_layout.png)

The 31.5 pull-up units lie in one n-well row and the 31.5 pull-down units in
the row beside it, each unit an ng=6 device with its six rppd strips. The
legs of 1, 2, 4, 8 and 16 units and the half unit are placed as mirror pairs
about the centre of each row, with dummy units at both ends. The PAD bus runs
between the rows to its pin at the right end, where the primary diodes sit,
each in its guard ring. The VDD and VSS rails run along the outer edges, at
0.0485 ohm from the diodes to the rail pins. Each primary diode is a gate-off
MOS of 80 fingers of 3.36 um with two contact columns on every drain, so the
pad side has 800 contacts, 320 via1 and over 4000 of each upper via, on
Metal1 26.4 um and Metal2 to Metal5 14.2 um wide. Table 2 and Table 3 of the
M0S8 Active ESD Design Rules (Section B1) ask for 400 contacts, 90 via1, 70
via2 and via3, and 12 um of Metal1 and Metal2. `make layout` prints each
figure from the GDS and stops if one falls short:

| Figure (`make layout`) | PAD, NMOS / PMOS | ZQ, NMOS / PMOS | Rule |
|---|---|---|---|
| contacts on the pad side | 800 / 800 | 800 / 800 | at least 400 |
| via1 | 320 / 320 | 320 / 320 | at least 90 |
| via2, via3 | 4118 / 4930 | 3525 / 4225 | at least 70 |
| Metal1 path width (um) | 26.40 / 26.40 | 26.40 / 26.40 | at least 12 |
| Metal2 path width (um) | 14.23 / 14.23 | 12.00 / 12.00 | at least 12 |
| Metal3, Metal4 (um) | 14.23 / 14.23 | 12.00 / 12.00 | at least 6 |
| Metal5 (um) | 14.23 / 14.23 | 12.00 / 12.00 | at least 2.5 |

The pre-driver, the receiver and the clamp sit on the output stage's own
rails beside the primary diodes. escal_pad carries 0.2 ohm on each rail from
there to the die's supply, which holds the drawn 0.0485 ohm and the run that
is not drawn.

### Calibration replicas

![escal_zq_rep layout](doc/escal_zq_rep_layout.png)

escal_zq_rep holds the three replica arrays of escal_zq: from the bottom the
PD replica at ZQ, the PD copy under MID with its half finger, and the PU
replica in its n-well. Each row is nine six-finger diffusions in the driver's
5.88 um slot, each drawn as a driver unit is drawn, and a replica finger is
one finger of such a diffusion with the strip above it. A diffusion's four
drains are shared out among the legs. The two inner drains each serve two
fingers, so both of those fingers belong to one leg and every finger still
works into a strip of its own. Fingers that no leg needs are dummies, with
gate, drain and strip on the rail. In each half row, five of the 15 fingers of
legs 1 to 4 sit at a diffusion end, as two of a unit's six do. The legs are
mirror pairs about the centre of each row, with leg 0 just left of it, the
half finger in the centre slot and a dummy diffusion at each end. The half
finger is a sixth of the driver's half unit, whose three 0.65 um fingers work
into three strips in parallel. That makes 0.325 um of channel into two strips
in series. The kit's generator centres a finger on the 5 nm grid, so widths
come in 10 nm steps and we draw 0.33 um.

| Geometry | Driver unit (escal_out) | Replica (escal_zq_rep) |
|---|---|---|
| Finger, PD and PU | 0.65 and 2.4 um by 0.3 um | the same |
| Diffusion | six fingers, drains at both ends and sources between | the same, its drains shared out among the legs |
| Finger and slot pitch | 0.68 and 5.88 um | the same |
| Strips | six of 0.5 by 4.5 um at 0.98 um, one over each finger | the same, each to its own finger's drain |
| Fingers at a diffusion end | 2 of 6 | 5 of 15 in each half row (legs 1 to 4) |
| Half | half unit, three fingers (ng=3) and three strips | one 0.33 um finger at the end of a six-finger diffusion, two strips in series |
| Dummies | one unit at each end of a row | one diffusion at each end of a row, and dummy gates where a diffusion has fewer live fingers |

The ratio bench (`signoff sim signoff/escal.toml ratio --corner CORNER`, one
run each at tt, slow and fast, extracted replicas against the extracted
driver) gives every full finger, leg 0 and every array within 0.000 % of a
sixth of a driver unit, and the half finger -0.26 % (tt), -2.71 % (slow) and
0.99 % (fast) from the driver's half unit. The kit's sg13_lv subcircuits pass no stress parameters to
PSP and the extraction carries capacitance only, so the bench cannot see a
finger's place in its diffusion. What the drawing settles is that the
replica and the driver share that place on silicon, so whatever the distance
from gate to diffusion edge does to a unit, calibration copies it from
fingers that sit where a unit's fingers sit (design review, finding D4).

### ZQ protection and comparator input mux

![escal_zq_esd layout](doc/escal_zq_esd_layout.png)

In escal_zq_esd the NMOS primary diode sits below the 12 um ZQ bus and the
PMOS one above it, each in its guard ring on its rail, as in escal_out. The
500 ohm strip and the secondary diodes, again in rings, sit to the right. The
diodes are those of escal_out, and the path meets Tables 2 and 3 as in the
table above. Two planted faults are caught by its LVS, a secondary diode
left open and a primary diode's pad-side strap left off.

![escal_zq_mux layout](doc/escal_zq_mux_layout.png)

escal_zq_mux is mirrored about its centre, the INP half on the left and the
INN half on the right, with the caps below the VSS rail: each input sees the
same pass gates, strips, caps and wiring (0 ohm apart at tt and slow, 0.03 ohm
at fast).

### Comparator

![escal_cmp_pair layout](doc/escal_cmp_pair_layout.png)

The StrongARM comparator (`circuits/escal_cmp.spice`) is its input pair and
its latch. The pair (48 um by 1 um in 16 fingers each) is a row of eight units
of four fingers, A B B A B A A B, with a dummy unit at each end, in one
substrate ring; its lines change places at the middle, so each input sees the
same neighbours along the row. Its INP input capacitance at the start of a
decision is 405.6 fF (tt), 355.1 fF (slow) and 432.1 fF (fast).

![escal_cmp_latch layout](doc/escal_cmp_latch_layout.png)

The latch mirrors its regeneration halves about the centre, the clock chain
in a row below them with the tail device first, and the NAND SR latch beyond
the right half. The comparator decides in the CLK high phase, and the
controller takes CMP_HI on the next rising edge, a whole cycle later. The
flow constrains CMP_HI at the row's 4.5 ns plus the clock gate's 0.29 ns, and
CLK's duty cycle must stay within 45 to 55 %. At ss, 1.08 V and 100 C the
latch decides in 4.29 ns, 0.21 ns inside the row; most of the rest is wire
inside the cross-coupled pair (`doc/failures.rst`).

### Power clamp

![escal_clamp layout](doc/escal_clamp_layout.png)

The clamp NMOS is 2400 um wide, in four rows of 120 fingers of 5 um. From the
bottom up, buses and rows alternate as VDD, row, VSS, row, VDD, row, VSS, row
and VDD, so that each row drains to one VDD bus and sources into one VSS bus.
A substrate ring runs round the four rows, with a tie strip between each pair
of rows. Every bus and trunk is 12 um wide on Metal2 to Metal5, which meets
the M0S8 integration rules' widths and cut counts for a primary ESD path
(Section B1, Tables 2 and 3) at the 1.3 A of a 2 kV pulse. The inverters and
the keeper sit above the upper VDD bus, the six detector strips at the left
and the four capacitor squares at the top. The last inverter (M5 and M6)
doubled with the clamp, so that the clamp gate charges as fast as before.

The TLP bench drives 100 ns current pulses from 0.1 to 1.5 A into VDD with no
supply and reads the clamp voltage over 70 to 90 % of each pulse. We ran it
one corner at a time on the extracted clamp (`signoff sim
signoff/escal_clamp.toml tlp --corner C`):

| Pulse | tt | slow | fast |
|---|---|---|---|
| 0.67 A (1 kV HBM) | 1.03 V | 1.10 V | 0.96 V |
| 1.3 A (2 kV HBM) | 1.30 V | 1.41 V | 1.25 V |

Its row keeps the clamp at 0.67 A under 1.8 V, so that PAD, a primary diode
and 0.27 V of rail wiring higher, stays under the 3.0 V rail limit. A clamp of
two NMOS in series and a detector of twice the time constant were each tried
and not kept (Design failures, and findings 19 and 21 of the Design review).

![TLP curve](doc/plots/tlp.png)

## Run times

From the last run of `.ci/run` on a fresh clone with an empty HOME on 8
cores, on this tree before this table was written and the flow bench's
limit was raised to twice its run. It ended with rc 0: the seven drawn
blocks' configurations in SIGNOFF PASS and `signoff/escal.toml` in SIGNOFF
OPEN, with the three CDM rows of `signoff/pending` open. Its figures equal
those of the results above. Each simulation runs on one thread with the
other runs of the sign-off beside it, and its time is read from its run
folder (from the birth of its log to its last file):

| Run | Time | Limit in its configuration |
|---|---|---|
| calibration bench, one corner or mismatch sample | 1.7 to 2.1 min | 12 min |
| eye bench, slowest corner (fast_cold) | 5.8 min | 30 min |
| recalibration bench, slow / fast | 5.3 / 5.2 min | 20 min |
| model bench, slowest corner (fast_cold) | 4.1 min | 12 min |
| hbm bench, slowest run (fast, to VDD); 2 kV at slow_hot | 1.2; 0.7 min | 10 min |
| cdm bench, slowest corner (slow) | 0.6 min | 5 min |
| capacitance, cmpclk, slowest corner | 0.1, 0.3 min | 2 min each |
| ramp, leakage | 0.3, 0.1 min | 5 min each |
| flow bench (`bash flow/run.sh`, 2 threads) | 3.2 min | 8 min |
| build, tcltest checks and the seven drawn blocks' configurations side by side | 1.3 min | |
| spec check of `signoff run signoff/escal.toml`, every bench at once | 16.3 min | |
| faults of `signoff/escal.toml` (eleven, one a calibration at tt) | 3.0 min | |
| `make test`, wall | 20.6 min | |
| `make test`, CPU time (user plus sys, every process on every core) | 134 core-minutes | |
| whole `.ci/run`, wall | 20.6 min | 35 min |

The CPU time counts every simulation with the layout checks and the flow,
so it bounds the simulations' core-minutes from above (limit 200), and a
2-core machine needs about 70 minutes for them. Every limit is at least twice
the run it bounds. Against the run before the KLU solver and the merged
rppd strips (32.6 min and 188 core-minutes), the calibration's 25 runs went
from about 3 to about 2 minutes each and the eye's slowest corner from 11
to 5.8 minutes, which more than pays for the cdm, capacitance and cmpclk
benches and the zaps to VDD.

## Commands

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its
Icarus co-simulation library, xschem, Icarus Verilog, Magic, Python with
KLayout's module (`PYTHON_EXE`, else `python3`), tclsh with tcllib, and
`signoff`, the sign-off command installed on this machine. `make flow` also
needs OpenROAD, Yosys and the OpenROAD flow scripts under `FLOW_HOME`.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the controller, the seven layouts and their extractions, then runs the calibration at the typical corner and prints the codes and impedances |
| `make test` | runs the tcltest checks of the measurement scripts and the model's fit, then `signoff run` on every configuration in `signoff/`: the seven drawn blocks' side by side, then the whole IP's |
| `make layout`, `make pex` | draws the seven blocks into `build/gds/` and extracts them into `build/pex/` |
| `make layout-picture` | makes the layout pictures `doc/*_layout.png` from the built GDS |
| `make flow` | runs the kit's stock OpenROAD flow (ORFS under `FLOW_HOME`) on the controller into `build/flow/` and prints its slack at the slow and fast corners, route violations and cell area (the bench `flow` of `signoff run`) |
| `make model-codes` | runs the model bench at every corner, writes `model/codes.txt` and the model's parameters `model/params/CORNER.txt`, outside CI |
| `make model-loads` | compares the model's edges with the transistors' across loads at tt, slow and fast and writes `model/loads.txt`, outside CI |
| `make drift` | holds each corner's calibrated codes and sweeps temperature from 0 to 100 C, writing `doc/drift.txt`, outside CI |
| `make plots` | makes the datasheet's plots in `doc/plots/` from fresh runs (needs matplotlib), outside CI |
| `make tlp-plot` | remakes only the clamp's TLP plot `doc/plots/tlp.png` |
| `make crossings`, `make ratio`, `make noise` | the corner studies of `doc/corners.rst`, outside CI |

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` on its last line
is signed off. `SIGNOFF OPEN` means that everything that failed is still listed
in `signoff/pending`, which CI prints.

## Sources

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: xschem leaf cells (`.sch`) and the SPICE levels above (`.spice`) |
| `layout/` | one Magic script for each drawn block, the painting primitives they share (`paint.tcl`), the extraction script, and the KLayout scripts for the EXTBlock layer and the pictures |
| `rtl/` | the calibration controller and its co-simulation wrapper |
| `model/` | the real-number model of the pad and its wrapper with the controller behind the IP's ports, its parameter fit, the record of its codes, its parameters at each corner and its edges across loads |
| `flow/` | the controller's ORFS configuration, its SDC, the flow's hooks and `run.sh` |
| `benches/` | ngspice decks, the d_cosim wrapper subcircuit, the controller's reset test and its self-checking bench around the model |
| `tools/` | measurement scripts (impedance, eye, PRBS7, live-code changes, drift) and the scripts that type out regular circuits |
| `tests/` | tcltest checks of the measurement scripts and the model's fit, their cases, and the planted faults |
| `signoff/` | the locked limits, the project's configurations and the list of open items |
| `corners/` | the crossings of the specification's ranges (`make crossings`), the plot benches (`make plots`) and the model's load comparison (`make model-loads`) |
| `doc/` | datasheet, design review, design failures, the corner study, the plots and their script, the layout pictures |

Some circuit files are typed out by a script, which is committed beside them
and which the Makefile runs: `escal_out.spice` (`tools/gen_out.tcl`),
`escal_zq.spice` (`tools/gen_zq.tcl`), `escal_zq_rep.spice`
(`tools/gen_zq_rep.tcl`), and the driver, replica and pre-driver schematics
(`tools/gen_leaf.tcl`). The comparator level `escal_cmp.spice` is written by
hand around its two leaves. The clamp schematic was typed out once by a
script that is not kept, and is edited as a schematic since. The layout
pictures `doc/*_layout.png` are made from the built GDS by `make
layout-picture` (`layout/picture.py`), `model/codes.txt` and
`model/params/*.txt` by `make model-codes` (`model/record.tcl` from the
model bench's runs), `model/loads.txt` by `make model-loads`
(`model/record_loads.tcl`), `doc/drift.txt` by `make drift`
(`tools/drift.tcl`), and the PNGs in `doc/plots/` by `make plots`
(`doc/plots.py`).
