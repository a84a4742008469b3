ESCAL datasheet
===============

ESCAL is a 1.2 V bidirectional I/O pad for a processor's memory interface on
the IHP SG13G2 PDK. Its pull-up and pull-down drivers calibrate themselves at
start-up to 40 ohm against an external 240 ohm resistor on the ZQ pin, and the
pad then runs at 800 Mb/s into 3 pF and 50 ohm to VDD/2. PAD and ZQ carry
primary diodes to both rails, the receiver sits behind a 500 ohm resistor with
secondary diodes, and an RC-triggered clamp joins the rails. Every analog block
is built from sg13_lv MOS, rppd and cap_cmim, and the calibration controller is
synthesisable SystemVerilog.

How it calibrates
-----------------

Each driver is a set of binary legs of 1, 2, 4, 8 and 16 units plus a fixed
half unit. A unit is an ng=6 MOS in series with six rppd strips, and a replica
finger is exactly one sixth of it, so six fingers match one unit at every
corner. After reset the controller enables the replicas and waits four clock
cycles. It then searches the pull-down code bit by bit with a replica at ZQ
against RZQ, keeping a bit while ZQ stays above VREF. It loads that code into a
copy of the pull-down replica, searches the pull-up code against the copy at
the node MID, and raises DONE 30 cycles after reset release (two of them in
the reset synchroniser). Both codes reach the drivers half a cycle later. The
half unit rounds the truncating search to the nearest code, and because both
searches use the same comparator against the same pull-down replica, the
comparator's offset cancels in the pull-up to first order. The comparator is
clocked only while CAL_EN is high, so nothing switches in the calibration
path between searches.

RST_N clears the controller at once and its release is synchronised to CLK by
two flops. A reset during a search starts it again from the beginning.

Recalibration
~~~~~~~~~~~~~

The impedance at a fixed code drifts with temperature and supply, so the pad
can be calibrated again without a reset, as a DDR memory does with its short
calibration. A rising edge on CAL_REQ runs both searches again into shadow
codes while the live codes keep driving the pad, and DONE stays high. The
shadow codes are ready 30 cycles after the first rising CLK edge that sees
the request (in the recalibration bench, from 545 ns to about 845 ns). The two live codes then take the new values together on the
first falling CLK edge that finds OE low. OE is expected to change on rising
CLK edges, so the new codes have half a cycle to settle before the drivers
can turn on, and they never change while OE is high. A request made during a
search is kept and served after it, and requests that come closer together
than one search are served once more after the search in progress.

The user requests a recalibration while the bus is idle, for instance during
a refresh, and leaves OE low for at least one falling CLK edge after the
search. Until then the old codes keep driving.

The recalibration bench (slow and fast, rows of our own) calibrates at the
corner's supply, moves the supply slowly to the other end of its range with
VREF following VDD/2 through a divider, measures the impedance at the old
codes, requests a recalibration with OE toggling, and measures again:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Codes PU / PD
     - Old codes, PU / PD (ohm)
     - New codes, PU / PD (ohm)
     - Code changes with OE high
   * - slow (ss, 0 C)
     - 1.08 to 1.32 V
     - 22 / 22 to 19 / 19
     - 35.03 / 34.73
     - 40.39 / 40.06
     - 0
   * - fast (ff, 100 C)
     - 1.32 to 1.08 V
     - 18 / 19 to 20 / 22
     - 44.83 / 45.96
     - 40.47 / 39.85
     - 0

Both old codes leave the 36 to 44 ohm window after the supply step, and the
request brings both back. The rows run at slow and fast only, because the two
ends of the supply range are where a step from the power-up supply is
largest. tt sits in the middle, and slow_hot and fast_cold share the supply of
slow and fast, with their temperature drift taken by the DC run below.

Drift and the interval between requests
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make drift`` (outside CI) holds each corner's calibrated codes and sweeps
the temperature from 0 to 100 C at that corner's process and supply, PAD at
VDD/2, and writes ``doc/drift.txt``:

.. list-table::
   :header-rows: 1

   * - Corner (codes PU / PD)
     - Pull-up drift (%/C)
     - Pull-down drift (%/C)
     - Headroom (C)
     - Interval at 1 C/s
   * - slow (22 / 22), calibrated at 0 C
     - 0.109
     - 0.209
     - 27.4
     - 27 s
   * - slow_hot (25 / 27), at 100 C
     - 0.098
     - 0.173
     - 65.3
     - 65 s
   * - fast (18 / 19), at 100 C
     - 0.087
     - 0.170
     - 58.6
     - 59 s
   * - fast_cold (16 / 16), at 0 C
     - 0.095
     - 0.205
     - 50.9
     - 51 s

The drift is the mean slope over 0 to 100 C relative to the calibrated value,
and the impedance rises with temperature. The headroom is the calibrated
value's margin to 36 or 44 ohm, in the direction the temperature can move,
over the steepest slope between the sampled points. The pull-down sets it
everywhere. The interval between requests is the headroom divided by the
temperature slope: with a die that heats at 1 C/s, a request at least every
27 s keeps both drivers in the window at every corner, and at 0.1 C/s every
4.5 minutes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PAD
     - inout
     - pad, driven while OE is high, read by the receiver at all times
   * - ZQ
     - inout
     - calibration resistor, 240 ohm 1 % to VDD on the board
   * - DIN
     - in
     - data to drive
   * - OE
     - in
     - output enable, high to drive, changed on rising CLK edges
   * - IE
     - in
     - receiver enable, high to receive; low turns the receiver's input stage off and holds DOUT low
   * - DOUT
     - out
     - received data, low while IE is low
   * - VREF
     - in
     - VDD/2 from the board, at most 500 ohm source
   * - CLK
     - in
     - calibration clock, 100 MHz
   * - RST_N
     - in
     - active-low reset, asserted at once, released on the second CLK edge; starts a calibration
   * - CAL_REQ
     - in
     - recalibration request on its rising edge, while the bus is idle
   * - DONE
     - out
     - high once the power-up codes are loaded, and through every recalibration
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 100 C
   * - RZQ
     - 240 ohm, 1 %
   * - CLK during calibration
     - 100 MHz
   * - data rate
     - 800 Mb/s (1.2 Gb/s as a stretch goal)
   * - pad load
     - 3 pF and 50 ohm to VDD/2, bond pad 0.2 pF
   * - ESD
     - 1 kV HBM on PAD and ZQ, unpowered

The sign-off corners are tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C), fast (ff,
1.32 V, 100 C), slow_hot (ss, 1.08 V, 100 C) and fast_cold (ff, 1.32 V, 0 C),
each with RZQ at the edge of its 1 % that makes the result worse. The corner
study ``doc/corners.rst`` adds six crossings of these ranges.

Results
-------

Every figure below comes from the whole ``make test`` of one CI run on a
fresh clone of the current tree (``signoff run signoff/escal.toml`` and
``signoff run signoff/escal_out.toml``, 30.8 minutes with the build on
8 cores), except where the run column names another command. The source says what was simulated: "extracted
stage" means escal_out extracted from its drawn layout (devices and
capacitances) with every other block from its schematic, "model" means the
real-number model of ``model/escal_pad_model.sv`` in Icarus, "layout" means
the drawn GDS, and "routed" the controller after OpenROAD. The margin is the
distance from the worst value to the nearest limit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 12 12 20

   * - Row
     - Limit
     - Worst (corner)
     - Margin
     - Source
     - Run
   * - calibrated pull-up, typical (ohm)
     - 36 to 44
     - 41.05 (tt)
     - 2.95 ohm
     - extracted stage
     - bench calibration
   * - calibrated pull-down, typical (ohm)
     - 36 to 44
     - 40.33 (tt)
     - 3.67 ohm
     - extracted stage
     - bench calibration
   * - calibrated pull-up, every corner (ohm)
     - 36 to 44
     - 41.84 (slow)
     - 2.16 ohm
     - extracted stage
     - bench calibration
   * - calibrated pull-down, every corner (ohm)
     - 36 to 44
     - 41.44 (slow)
     - 2.56 ohm
     - extracted stage
     - bench calibration
   * - cycles from reset release to DONE
     - at most 40
     - 30 (every corner)
     - 10 cycles
     - extracted stage
     - bench calibration
   * - mismatch samples in window, 20 fixed seeds
     - at least 19 of 20
     - 20 of 20 (slow)
     - 1 sample
     - extracted stage
     - bench calibration, 20 samples
   * - eye height at 800 Mb/s (% of swing)
     - at least 50
     - 99.97 (slow_hot)
     - 50.0 points
     - extracted stage
     - bench eye
   * - eye height at 1.2 Gb/s (% of swing)
     - stretch, at least 50
     - 98.67 (slow)
     - 48.7 points
     - extracted stage
     - bench eye
   * - receive errors at 800 Mb/s (bits)
     - 0
     - 0 (every corner)
     - none
     - extracted stage
     - bench eye
   * - VDD current at 800 Mb/s (mA)
     - at most 20
     - 4.24 (tt)
     - 15.8 mA
     - extracted stage
     - bench eye
   * - HBM on PAD, rail peak (V)
     - at most 3.0
     - 1.54 (slow_hot)
     - 1.46 V
     - extracted stage
     - bench hbm
   * - HBM on PAD, receiver gate peak (V)
     - at most 3.8
     - 2.39 (slow)
     - 1.41 V
     - extracted stage
     - bench hbm
   * - HBM on ZQ, rail peak (V)
     - at most 3.0
     - 1.68 (slow_hot)
     - 1.32 V
     - extracted stage
     - bench hbm
   * - HBM on ZQ, comparator input peak (V)
     - at most 3.8
     - 2.50 (slow_hot)
     - 1.30 V
     - extracted stage
     - bench hbm
   * - clamp current peak on a 10 us supply ramp (mA)
     - at most 1
     - 0.0057 (fast)
     - 0.994 mA
     - extracted stage
     - bench ramp
   * - leakage, tri-stated, PAD at VSS, VDD and VDD/2 with IE low (uA)
     - at most 50
     - 9.16 (fast)
     - 40.8 uA
     - extracted stage
     - bench leakage
   * - leakage, stretch (uA)
     - stretch, at most 5
     - 9.16 (fast)
     - missed by 4.16 uA
     - extracted stage
     - bench leakage
   * - model against transistors at the model's codes (%)
     - at most 5
     - 0.13 (slow_hot)
     - 4.87 points
     - model and extracted stage
     - bench model
   * - model calibration against transistor calibration (%)
     - at most 5
     - 0.13 (slow_hot)
     - 4.87 points
     - model and extracted stage
     - bench model
   * - model edges into 1 pF open, largest error (%), our own
     - at most 10
     - 8.60 (slow_hot)
     - 1.40 points
     - model and extracted stage
     - bench model
   * - model's codes after a recalibration equal its power-up codes, our own
     - yes
     - yes (every corner)
     - none
     - model
     - bench model
   * - recalibrated pull-up after the supply step (ohm), our own
     - 36 to 44
     - 40.47 (fast)
     - 3.53 ohm
     - extracted stage
     - bench recalibration
   * - recalibrated pull-down after the supply step (ohm), our own
     - 36 to 44
     - 39.85 (fast)
     - 3.85 ohm
     - extracted stage
     - bench recalibration
   * - live-code changes while OE is high, our own
     - 0
     - 0 (slow and fast)
     - none
     - extracted stage
     - bench recalibration
   * - controller bench failures
     - 0
     - 0
     - none
     - model
     - bench logic
   * - controller outputs unknown after reset
     - 0
     - 0
     - none
     - RTL in Icarus
     - bench reset
   * - controller slack at the slow corner, 5 % derate (ns)
     - at least 0
     - 0.165 (hold)
     - 0.165 ns
     - routed
     - bench flow
   * - controller slack at the fast corner, 5 % derate (ns)
     - at least 0
     - 0.102 (hold)
     - 0.102 ns
     - routed
     - bench flow
   * - controller route violations
     - 0
     - 0
     - none
     - routed
     - bench flow
   * - escal_out DRC errors (kit deck)
     - 0
     - 0
     - none
     - layout
     - ``signoff run signoff/escal_out.toml``
   * - escal_out LVS
     - match
     - match
     - none
     - layout
     - same
   * - escal_out smallest step between adjacent codes (units)
     - at least 0.5
     - 0.981 (slow)
     - 0.481 units
     - extracted stage
     - same, bench steps

The DRC row runs the kit deck's whole rule set, latch-up (LU.b) and the
wide-metal spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) among them, and the
README lists the count of each. The leakage stretch goal is not met. Of the 9.16 uA at fast the clamp
carries 5.65 uA (bench leakage), and in this kit a longer channel leaks more
per micron, not less: an sg13_lv NMOS at ff, 100 C and 1.32 V leaks
6.1 nA/um at 0.13 um and 41 nA/um at 0.5 um (an operating point of one
device, not kept). Only a narrower clamp would help. To reach 5 uA it would
have to be about 320 um wide, and at ss and 100 C that width carries the
0.67 A of the HBM pulse only at about 3.2 V, above the 3.0 V rail limit.
Two 2000 um NMOS in series leak less, 6.12 uA in all, but lift the rail at
slow_hot from 1.54 to 1.76 V (design review, finding 21).

Calibrated codes and impedances at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - PU / PD code
     - pull-up (ohm)
     - pull-down (ohm)
   * - tt
     - 19 / 19
     - 41.05
     - 40.33
   * - slow
     - 22 / 22
     - 41.84
     - 41.44
   * - fast
     - 18 / 19
     - 39.25
     - 40.34
   * - slow_hot
     - 25 / 27
     - 40.94
     - 40.99
   * - fast_cold
     - 16 / 16
     - 40.16
     - 39.54

Supply ramp
-----------

The clamp's RC detector has a time constant of about 1 us, so a supply that
rises faster than a few microseconds looks like an ESD event and turns the
clamp on until the detector recovers. The ramp bench (at fast, in CI) runs
four ramps from 0 to 1.32 V through about 1.5 ohm:

.. list-table::
   :header-rows: 1

   * - Ramp time
     - Clamp current peak
     - Time above 1 mA
   * - 10 us
     - 0.0057 mA
     - never
   * - 3 us
     - 34.1 mA
     - 0.71 us
   * - 1 us
     - 270 mA
     - 1.11 us
   * - 100 ns
     - 270 mA
     - 0.96 us

At 1 us and faster the clamp is fully on and the 1.5 ohm source alone sets the
current. The supply must therefore rise in 10 us or more, or come from a
regulator that tolerates about 0.3 A for a microsecond at power-up.

VREF accuracy
-------------

The pull-down search stops where ZQ equals VREF. With VREF at VDD/2 plus a
fraction e of VDD, the calibrated pull-down becomes
RZQ (1/2 + e) / (1/2 - e), about 4 % per 1 % of VDD. The pull-up is searched
against the copy of that pull-down at the same VREF, so the error cancels in
it to first order. The calibrated pull-downs of the five corners (bench
calibration, extracted stage) lie between 39.54 ohm (fast_cold) and
41.44 ohm (slow). VREF may therefore be at most 1.5 % of VDD high (41.44 ohm
reaches 44 ohm) and 2.3 % of VDD low (39.54 ohm reaches 36 ohm). At 1.2 V that
is +18 mV and -28 mV, and we recommend a divider of 1 % resistors or better,
which keeps VREF within 0.5 % of VDD and leaves the rest of the window to
mismatch.

Receiver enable
---------------

A terminated bus that nobody drives rests at VDD/2, where the receiver's
input stage would conduct from VDD to VSS. With IE low the stage's series
NMOS is off and a small PMOS holds its output high, so DOUT is low and the
stage draws no current at any PAD level. The leakage bench (fast, 1.32 V,
100 C) parks PAD at VDD/2 with IE low and then raises IE:

.. list-table::
   :header-rows: 1

   * - Condition at PAD = VDD/2
     - Figure
   * - IE low, pad and clamp (uA)
     - 8.28
   * - IE low, DOUT (V)
     - 0.000006
   * - IE high, receiver's own current (uA)
     - 74.6

The worst of PAD at VSS, VDD and VDD/2 with IE low is the leakage row.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - escal_out (output stage with its primary diodes)
     - 265 x 50.7 um, 13436 um2
     - ``escal_out.area_um2`` of ``signoff run signoff/escal_out.toml``
   * - escal_ctrl, standard cells
     - 5238 um2 (319 cells, 55 flip-flops)
     - bench flow (``bash flow/run.sh``)
   * - escal_ctrl, core of the flow's floorplan
     - 115.2 x 113.4 um, 13064 um2
     - same

The other blocks are not drawn yet.

Real-number model
-----------------

``model/escal_pad_model.sv`` is meant for processor simulation. Its impedance
against code is the sum of the legs that a code turns on plus the half unit,
each taken at PAD = VDD/2, in series with the rail. Away from VDD/2 the
driver's current saturates as the tanh of its drop over a knee voltage, so
the impedance at VDD/2 and the calibration are unchanged. One pre-driver
delay after DIN or OE the new driver turns on along a linear ramp of its
conductance, and the old one turns off along a ramp of the same length that
ends one lag later, because the pull-up's gates trail the pull-down's on a
falling edge. The pad capacitance and the load follow the Thevenin source of
both drivers and the load. In calibration the replicas, RZQ and VREF set ZQ
and MID, and the comparator decides on each clock edge against its own trip
point.

The model bench fits every parameter at each corner from simulations of the
blocks: each leg and the half unit through the pre-driver, the replica
fingers, the comparator's trip point through the ZQ and MID paths with VREF
stepped by 0.5 mV, the pad capacitance from an AC analysis, the drivers'
current at full swing, and one edge each way into 3 pF and 50 ohm, from which
it takes the pre-driver delay, the ramps and the lag. It then runs the
model's calibration with ``rtl/escal_ctrl.sv`` in Icarus, and simulates the
transistors at the model's codes and in a calibration of their own.

.. list-table::
   :header-rows: 1

   * - Corner
     - PU / PD unit (ohm)
     - comparator trip, ZQ / MID (mV)
     - half finger ratio error (%)
     - DIN to PAD 50 %, rise / fall, transistors (ps)
     - same, model (ps)
   * - tt
     - 797 / 783
     - 1.04 / 1.38
     - -1.17
     - 524 / 534
     - 525 / 535
   * - slow
     - 937 / 929
     - 1.91 / 1.21
     - -3.85
     - 761 / 777
     - 761 / 777
   * - fast
     - 723 / 783
     - 1.41 / 1.82
     - -0.20
     - 425 / 408
     - 426 / 408
   * - slow_hot
     - 1039 / 1123
     - 1.04 / 0.97
     - -2.51
     - 759 / 756
     - 760 / 757
   * - fast_cold
     - 659 / 649
     - 1.79 / 1.88
     - -0.31
     - 398 / 385
     - 399 / 385

The full replica fingers match a sixth of a unit within 0.13 % at every
corner. ``make model-codes`` records the model's and the transistors' codes at
each corner in ``model/codes.txt`` and keeps each corner's parameters in
``model/params/``, which the controller bench reads. At its last run the codes
were equal at all five corners. Figures of this section come from the bench
model in ``make model-codes``, and the whole run gives the same. The fitted
edge parameters are:

.. list-table::
   :header-rows: 1

   * - Corner
     - pad capacitance (pF)
     - knee, PU / PD (V)
     - ramp, rise / fall (ps)
     - pull-up lag on a fall (ps)
   * - tt
     - 1.54
     - 0.94 / 0.86
     - 104 / 212
     - 125
   * - slow
     - 1.68
     - 0.64 / 0.56
     - 183 / 302
     - 196
   * - fast
     - 1.50
     - 1.23 / 1.14
     - 89 / 174
     - 88
   * - slow_hot
     - 1.73
     - 0.64 / 0.60
     - 159 / 308
     - 197
   * - fast_cold
     - 1.47
     - 1.34 / 1.26
     - 76 / 153
     - 84

``make model-loads`` compares the model's edges with the transistors' at tt,
slow and fast, at each corner's calibrated codes, into 1, 3 and 6 pF with
50 ohm to VDD/2 and into 1 and 3 pF with no termination. For each load it
measures the delay from DIN to the pad's 50 % point and the 20 % to 80 %
time, rising and falling. The transistor figures come from escal_pad with
the extracted output stage and every other block from its schematic, and
the model figures from Icarus with the same load. In its last run all 60
model figures lie within 8.1 % of the transistors' (worst -8.1 %, the 20 % to
80 % time of a fall into 1 pF open at tt) and every delay within 3.4 %.
``model/loads.txt`` holds the table. A DIN pulse shorter than about 160 ps
at tt can leave a driver on in the model.

On a bus
~~~~~~~~

``model/escal_model.sv`` puts the pad model and the same ``rtl/escal_ctrl.sv``
behind the IP's own ports, so a processor simulation drops it in where the
pad sits. VDD, RZQ and VREF come from the parameter file of one corner
(``+escal_params=model/params/CORNER.txt``), and the bus model gives the load:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - pad_v
     - out
     - real
     - PAD voltage (V)
   * - load_s, load_v
     - in
     - real
     - the load's Thevenin conductance (S) and voltage (V); load_s = 0 for an open line
   * - load_f
     - in
     - real
     - load capacitance (F), on top of the pad's own
   * - din, oe, ie
     - in
     - logic
     - as the IP's DIN, OE and IE
   * - dout
     - out
     - logic
     - received data, low while IE is low
   * - clk, rst_n, cal_req
     - in
     - logic
     - as the IP's CLK, RST_N and CAL_REQ
   * - done
     - out
     - logic
     - as the IP's DONE

DOUT is high when IE is high and PAD is above the receiver's threshold, after
the receiver's delay. The model bench fits both at each corner from the
transistors, the threshold from a DC sweep of PAD (OE low, IE high) where
DOUT crosses VDD/2 and the delays from 200 ps ramps on PAD. It then drives the
transistors and the model into 1 pF with no termination, a load that the fit
never sees, and its row takes the largest error of the four edge figures
(delay and 20 % to 80 % time, both edges). The model's recalibration at a
fixed corner returns its power-up codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - receiver threshold (V)
     - receiver delay, rise / fall (ps)
     - largest edge error into 1 pF open (%)
   * - tt
     - 0.566
     - 94 / 104
     - 7.91
   * - slow
     - 0.517
     - 130 / 148
     - 7.53
   * - fast
     - 0.612
     - 72 / 76
     - 7.99
   * - slow_hot
     - 0.509
     - 126 / 140
     - 8.60
   * - fast_cold
     - 0.619
     - 72 / 77
     - 7.47

In every corner the largest error is the falling edge's 20 % to 80 % time,
which the model gives too fast (161 ps against 175 ps at tt).

Plots
-----

The plots are made by ``make plots`` (``doc/plots.py``, 8 minutes on 4 cores)
from fresh runs at tt, with impedance against code also at slow and fast. Each
comes from the schematic with the extracted output stage. At the calibrated
code 19 the zcode run gives 41.03 ohm for the pull-up and 40.33 ohm for the
pull-down, against 41.05 and 40.33 ohm from the calibration bench.

.. figure:: plots/calibration_codes.png

   Trial and final codes against clock cycle from reset release (bench
   calibration, tt).

.. figure:: plots/eye_800.png

   PAD at 800 Mb/s, PRBS7 into 3 pF and 50 ohm to VDD/2 (bench eye, tt).

.. figure:: plots/zcode.png

   Driver impedance at PAD = VDD/2 against code (bench zcode of
   ``corners/escal_plots.toml``, tt, slow and fast).

.. figure:: plots/zcurve.png

   Impedance of both sides at the calibrated code 19 against pad voltage
   (bench zcurve, tt). From 0.2 to 0.8 VDD the pull-up falls from 47.2 to
   38.1 ohm and the pull-down rises from 37.0 to 47.6 ohm, so each side is
   stiffest where it pulls the pad toward its own rail.

.. figure:: plots/hbm_pad.png

   PAD, receiver gate and rail for the +1 kV HBM pulse on PAD, unpowered
   (bench hbm, tt).

Late in the HBM decay, from about 770 ns when the pulse carries some 4 mA,
the unpowered rail swings between about 0.46 and 1.1 V with a period near
8.7 ns, and PAD and the receiver gate follow it. As the RC detector nears the
first inverter's threshold, the chain turns the clamp off, the tail current
lifts the rail within a nanosecond, and the chain turns the clamp back on.
The same run with a four times shorter time step gave the same swing. After
500 ns the rail stays below 1.19 V at every corner (fast_cold the highest),
below the peaks of the first nanoseconds, which set the rows. A detector node
capacitor, a weak latch and decoupling on VDD each moved or reshaped the
swing without removing it, and a 1 nF chip rail only slows it. A detector
of twice the time constant removes it, but a 10 us supply ramp then turns the
clamp on (3.37 mA at fast, a scratch run on the extracted clamp), so the
swing stays (design review, finding 19).

.. figure:: escal_out_layout.png

   escal_out as drawn by ``layout/escal_out.tcl`` (``make layout-picture``).

.. figure:: plots/tlp.png

   The clamp alone under 100 ns current pulses into VDD, unpowered, with the
   voltage read as the mean over 70 to 90 % of each pulse (bench tlp of
   ``signoff/escal_clamp.toml``, extracted clamp, ``make tlp-plot``).

.. figure:: escal_clamp_layout.png

   escal_clamp as drawn by ``layout/escal_clamp.tcl`` (``make
   layout-picture``): the two rows of 120 clamp fingers between their buses,
   the inverters and keeper above them, the detector strips at the left and
   the four capacitor squares at the top.
