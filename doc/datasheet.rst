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
the node MID, and loads both codes into the drivers on the rising CLK edge
that raises DONE, 30 cycles after reset release (two of them in the reset
synchroniser). The codes are live from that edge on. The half unit rounds the
truncating search to the nearest code, and because both searches use the
same comparator against the same pull-down replica, the comparator's offset
cancels in the pull-up to first order.

Each bit takes two cycles. The trial code is set on a rising CLK edge, the
comparator decides in the high phase that follows the next rising edge, and
the controller takes CMP_HI on the rising edge after that, a whole cycle
later. The comparator is clocked through the kit's latch-based clock gate
(sg13g2_lgcp_1) only while CAL_EN is high, so nothing switches in the
calibration path between searches, and every comparator clock pulse is a
whole CLK high phase (the cmpclk bench's rows).

RST_N clears the controller at once and its release is synchronised to CLK by
two flops. A reset during a search starts it again from the beginning.

Recalibration
~~~~~~~~~~~~~

The impedance at a fixed code drifts with temperature and supply, so the pad
can be calibrated again without a reset, as a DDR memory does with its short
calibration. A rising edge on CAL_REQ runs both searches again into shadow
codes while the live codes keep driving the pad, and DONE stays high. The
shadow codes are ready 30 cycles after the first rising CLK edge that sees
the request (in the recalibration bench, from 545 ns to about 845 ns). The
two live codes then take the new values together once the bus is idle. OE
may come from the memory controller's own clock, so it passes a two-flop
synchroniser, and the bus counts as idle once the synchronised OE has been
low on three rising CLK edges in a row. The codes then change on the next
rising edge, the fifth after OE falls (four to five cycles, as OE is
asynchronous to CLK). A request made during a search is kept and served
after it, and requests that come closer together than one search are served
once more after the search in progress.

The user requests a recalibration while the bus is idle, for instance during
a refresh. A load that waits for an idle period therefore lands while the
drivers are off when the period lasts at least six cycles, and never when it
lasts less than two. The
synchronised OE lags the pin by up to two cycles, so a search that ends
within two cycles after OE rises, after an idle period of four cycles or
more, still loads its codes while the pad drives. If the bus is idle
when the search ends, the load lands 31 cycles after the first rising edge
that sees the request.
Until the load the old codes keep driving. In the recalibration bench OE is
low from 835.6 to 895.6 ns and the codes load at 885 ns.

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
     - Code changes with OE high (this bench's OE timing)
   * - slow (ss, 0 C)
     - 1.08 to 1.32 V
     - 23 / 23 to 19 / 19
     - 33.55 / 33.26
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
   * - slow (23 / 23), calibrated at 0 C
     - 0.109
     - 0.209
     - 48.3
     - 48 s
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
temperature slope. The run holds escal_out and escal_clamp extracted
(``make drift`` on the tree of the results, at the transistor codes of
``model/codes.txt``).

The table's intervals hold at these nominal calibrations only. A chip's
calibration lands anywhere in its code step and its offsets, and one nearer
the edge of the window leaves proportionally less headroom. The highest of
our runs, the pull-down at 41.52 ohm in the mismatch run at slow (bench
calibration, 20 seeds, calibrated at 0 C), reaches 44 ohm after 26 C at that
corner's steepest slope, 0.226 % of the calibrated value per C; the
pull-up's highest, 41.88 ohm, after 41 C. With a die that heats at 1 C/s, a
request at least every 26 s keeps both drivers in the window at every
calibration our runs produce, and at 0.1 C/s every 4.4 minutes. The mismatch
run covers slow only, so how low a calibration at the hot corners can land,
and with it their headroom toward 36 ohm, is not known from a run.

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
     - output enable, high to drive, may change at any time (synchronised to CLK inside)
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
     - 100 MHz, duty cycle 45 to 55 %
   * - OE against CLK
     - asynchronous, synchronised inside; idle rules under Recalibration
   * - data rate
     - 800 Mb/s (1.2 Gb/s as a stretch goal)
   * - pad load
     - 3 pF and 50 ohm to VDD/2, bond pad 0.2 pF
   * - ESD
     - 1 kV HBM on PAD and ZQ, unpowered; 2 kV HBM and 500 V CDM as our own rows (ESD protection below)

The sign-off corners are tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C), fast (ff,
1.32 V, 100 C), slow_hot (ss, 1.08 V, 100 C) and fast_cold (ff, 1.32 V, 0 C),
each with RZQ at the edge of its 1 % that makes the result worse. The corner
study ``doc/corners.rst`` adds six crossings of these ranges.

Results
-------

Every figure below comes from the whole ``make test`` of one CI run on a
fresh clone of the current tree (``signoff run`` on ``signoff/escal.toml``
and on the seven drawn blocks' configurations, 20.6 minutes with the build on
8 cores), except where the run column names another command. The source says
what was simulated. "Extracted" means the seven drawn blocks (escal_out,
escal_clamp, escal_zq_rep, escal_zq_esd, escal_zq_mux, escal_cmp_pair and
escal_cmp_latch) extracted from their layouts, devices and wiring
capacitance, wherever the bench holds them, with the pre-driver, the
receiver, the replica gating cells and the kit's standard cells from their
schematics and the controller as RTL in ngspice's d_cosim. The calibration,
recalibration and eye benches hold all seven, hbm holds escal_out,
escal_clamp and escal_zq_esd, and ramp and leakage escal_out and escal_clamp.
"Extracted block" means that block alone, extracted, in its own bench.
"Model" means the real-number model of ``model/escal_pad_model.sv`` in
Icarus, "layout" the drawn GDS, and "routed" the controller after OpenROAD.
The margin is the distance from the worst value to the nearest limit.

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
     - extracted
     - bench calibration
   * - calibrated pull-down, typical (ohm)
     - 36 to 44
     - 40.33 (tt)
     - 3.67 ohm
     - extracted
     - bench calibration
   * - calibrated pull-up, every corner (ohm)
     - 36 to 44
     - 41.05 (tt)
     - 2.95 ohm
     - extracted
     - bench calibration
   * - calibrated pull-down, every corner (ohm)
     - 36 to 44
     - 40.99 (slow_hot)
     - 3.01 ohm
     - extracted
     - bench calibration
   * - cycles from reset release to DONE
     - at most 40
     - 30 (every corner)
     - 10 cycles
     - extracted
     - bench calibration
   * - mismatch samples in window, 20 fixed seeds
     - at least 19 of 20
     - 20 of 20 (slow)
     - 1 sample
     - extracted
     - bench calibration, 20 samples
   * - eye height at 800 Mb/s (% of swing)
     - at least 50
     - 99.94 (slow_hot)
     - 49.9 points
     - extracted
     - bench eye
   * - eye height at 1.2 Gb/s (% of swing)
     - stretch, at least 50
     - 98.67 (slow)
     - 48.7 points
     - extracted
     - bench eye
   * - receive errors at 800 Mb/s (bits)
     - 0
     - 0 (every corner)
     - none
     - extracted
     - bench eye
   * - VDD current at 800 Mb/s (mA)
     - at most 20
     - 4.25 (tt)
     - 15.8 mA
     - extracted
     - bench eye
   * - 1 kV HBM on PAD, rail peak (V)
     - at most 3.0
     - 1.41 (slow)
     - 1.59 V
     - extracted
     - bench hbm
   * - 1 kV HBM on PAD, receiver gate peak (V)
     - at most 3.8
     - 2.24 (slow)
     - 1.56 V
     - extracted
     - bench hbm
   * - 1 kV HBM on PAD, pin peak (V), our own
     - at most 3.8
     - 2.37 (slow)
     - 1.43 V
     - extracted
     - bench hbm
   * - 1 kV HBM on ZQ, rail peak (V), our own
     - at most 3.0
     - 1.42 (slow)
     - 1.58 V
     - extracted
     - bench hbm
   * - 1 kV HBM on ZQ, comparator input peak (V), our own
     - at most 3.8
     - 2.25 (slow)
     - 1.55 V
     - extracted
     - bench hbm
   * - 1 kV HBM on ZQ, pin peak (V), our own
     - at most 3.8
     - 2.39 (slow)
     - 1.41 V
     - extracted
     - bench hbm
   * - 1 kV HBM from PAD to VDD, rail peak (V), our own
     - at most 3.0
     - 1.40 (slow)
     - 1.60 V
     - extracted
     - bench hbm, pair = 1
   * - 1 kV HBM from PAD to VDD, receiver gate peak (V), our own
     - at most 3.8
     - 2.10 (slow)
     - 1.70 V
     - extracted
     - bench hbm, pair = 1
   * - 1 kV HBM from PAD to VDD, pin peak (V), our own
     - at most 3.8
     - 2.29 (slow)
     - 1.51 V
     - extracted
     - bench hbm, pair = 1
   * - 1 kV HBM from ZQ to VDD, rail peak (V), our own
     - at most 3.0
     - 1.39 (slow)
     - 1.61 V
     - extracted
     - bench hbm, pair = 1
   * - 1 kV HBM from ZQ to VDD, comparator input peak (V), our own
     - at most 3.8
     - 2.10 (slow)
     - 1.70 V
     - extracted
     - bench hbm, pair = 1
   * - 1 kV HBM from ZQ to VDD, pin peak (V), our own
     - at most 3.8
     - 2.29 (slow)
     - 1.51 V
     - extracted
     - bench hbm, pair = 1
   * - 2 kV HBM on PAD, rail peak (V), our own
     - at most 3.0
     - 1.79 (slow_hot)
     - 1.21 V
     - extracted
     - bench hbm, kv = 2
   * - 2 kV HBM on PAD, receiver gate peak (V), our own
     - at most 3.8
     - 2.64 (slow_hot)
     - 1.16 V
     - extracted
     - bench hbm, kv = 2
   * - 2 kV HBM on PAD, pin peak (V), our own
     - at most 3.8
     - 2.95 (slow_hot)
     - 0.85 V
     - extracted
     - bench hbm, kv = 2
   * - 2 kV HBM on ZQ, rail peak (V), our own
     - at most 3.0
     - 1.79 (slow_hot)
     - 1.21 V
     - extracted
     - bench hbm, kv = 2
   * - 2 kV HBM on ZQ, comparator input peak (V), our own
     - at most 3.8
     - 2.63 (slow_hot)
     - 1.17 V
     - extracted
     - bench hbm, kv = 2
   * - 2 kV HBM on ZQ, pin peak (V), our own
     - at most 3.8
     - 2.96 (slow_hot)
     - 0.84 V
     - extracted
     - bench hbm, kv = 2
   * - 2 kV HBM from PAD to VDD, rail peak (V), our own
     - at most 3.0
     - 1.80 (slow_hot)
     - 1.20 V
     - extracted
     - bench hbm, kv = 2, pair = 1
   * - 2 kV HBM from PAD to VDD, receiver gate peak (V), our own
     - at most 3.8
     - 2.57 (slow_hot)
     - 1.23 V
     - extracted
     - bench hbm, kv = 2, pair = 1
   * - 2 kV HBM from PAD to VDD, pin peak (V), our own
     - at most 3.8
     - 2.91 (slow_hot)
     - 0.89 V
     - extracted
     - bench hbm, kv = 2, pair = 1
   * - 2 kV HBM from ZQ to VDD, rail peak (V), our own
     - at most 3.0
     - 1.53 (slow_hot)
     - 1.47 V
     - extracted
     - bench hbm, kv = 2, pair = 1
   * - 2 kV HBM from ZQ to VDD, comparator input peak (V), our own
     - at most 3.8
     - 2.57 (slow_hot)
     - 1.23 V
     - extracted
     - bench hbm, kv = 2, pair = 1
   * - 2 kV HBM from ZQ to VDD, pin peak (V), our own
     - at most 3.8
     - 2.91 (slow_hot)
     - 0.89 V
     - extracted
     - bench hbm, kv = 2, pair = 1
   * - 500 V CDM, receiver NMOS gate to source (V), our own
     - at most 3.8
     - 3.14 (slow_hot)
     - 0.66 V
     - extracted
     - bench cdm
   * - 500 V CDM, receiver NMOS gate to bulk (V), our own
     - at most 3.8, open
     - 5.05 (slow_hot)
     - missed by 1.25 V
     - extracted
     - bench cdm
   * - 500 V CDM, receiver PMOS gate to source and bulk (V), our own
     - at most 3.8
     - 3.49 (slow_hot)
     - 0.31 V
     - extracted
     - bench cdm
   * - 500 V CDM, PAD against each pull-up gate (V), our own
     - at most 3.8
     - 3.63 (slow_hot)
     - 0.17 V
     - extracted
     - bench cdm
   * - 500 V CDM, PAD against each pull-down gate (V), our own
     - at most 3.8, open
     - 6.98 (slow_hot)
     - missed by 3.18 V
     - extracted
     - bench cdm
   * - 500 V CDM, ZQ mux input (V), our own
     - at most 3.8, open
     - 5.21 (slow_hot)
     - missed by 1.41 V
     - extracted
     - bench cdm
   * - PAD capacitance, tri-stated at VDD/2, IE high (pF), our own
     - at most 2.3
     - 1.75 (slow)
     - 0.55 pF
     - extracted
     - bench capacitance
   * - ZQ capacitance (pF), our own
     - at most 3
     - 1.33 (slow_hot)
     - 1.67 pF
     - extracted
     - bench capacitance
   * - clamp current peak on a 10 us supply ramp (mA)
     - at most 1
     - 0.074 (fast)
     - 0.926 mA
     - extracted
     - bench ramp
   * - leakage, tri-stated, PAD at VSS, VDD and VDD/2 with IE low (uA)
     - at most 50
     - 15.62 (fast)
     - 34.38 uA
     - extracted
     - bench leakage
   * - leakage, stretch (uA)
     - stretch, at most 5
     - 15.62 (fast)
     - missed by 10.62 uA
     - extracted
     - bench leakage
   * - comparator clock, narrowest pulse (ns), our own
     - at least 4.5
     - 4.963 (slow_hot)
     - 0.463 ns
     - extracted
     - bench cmpclk
   * - model against transistors at the model's codes (%)
     - at most 5
     - 0.13 (slow_hot)
     - 4.87 points
     - model and extracted
     - bench model
   * - model calibration against transistor calibration (%)
     - at most 5
     - 4.54 (slow)
     - 0.46 points
     - model and extracted
     - bench model
   * - model edges into 1 pF open, largest error (%), our own
     - at most 10
     - 8.19 (slow_hot)
     - 1.81 points
     - model and extracted
     - bench model
   * - model's recalibration across four temperature steps, steps that miss the transistors' codes, our own
     - 0
     - 0
     - none
     - model in Icarus
     - bench logic
   * - recalibrated pull-up after the supply step (ohm), our own
     - 36 to 44
     - 40.47 (fast)
     - 3.53 ohm
     - extracted
     - bench recalibration
   * - recalibrated pull-down after the supply step (ohm), our own
     - 36 to 44
     - 39.85 (fast)
     - 3.85 ohm
     - extracted
     - bench recalibration
   * - live-code changes while OE is high at the recalibration bench's OE
       timing, our own
     - 0
     - 0 (slow and fast)
     - none
     - extracted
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
     - 0.167 (hold)
     - 0.167 ns
     - routed
     - bench flow
   * - controller slack at the fast corner, 5 % derate (ns)
     - at least 0
     - 0.101 (hold)
     - 0.101 ns
     - routed
     - bench flow
   * - controller route violations
     - 0
     - 0
     - none
     - routed
     - bench flow
   * - DRC errors, kit deck, each of the seven drawn blocks
     - 0
     - 0
     - none
     - layout
     - ``signoff run signoff/BLOCK.toml``
   * - LVS, each of the seven drawn blocks
     - match
     - match
     - none
     - layout
     - same
   * - escal_out smallest step between adjacent codes (units)
     - at least 0.5
     - 0.981 (slow)
     - 0.481 units
     - extracted block
     - ``signoff/escal_out.toml``, bench steps
   * - escal_clamp TLP voltage at 0.67 A (V), our own
     - at most 1.8
     - 1.10 (slow)
     - 0.70 V
     - extracted block
     - ``signoff/escal_clamp.toml``, bench tlp
   * - escal_zq_rep smallest step of any replica array (fingers), our own
     - at least 0.5
     - 1.000 (every corner)
     - 0.500 fingers
     - extracted block
     - ``signoff/escal_zq_rep.toml``, bench steps
   * - escal_zq_esd ZQI peak, 1 kV into ZQ, rails held (V), our own
     - at most 3.8
     - 2.13 (fast)
     - 1.67 V
     - extracted block
     - ``signoff/escal_zq_esd.toml``, bench hbm_held
   * - escal_zq_mux strip path on-resistance (ohm), our own
     - at most 2300
     - 1999 (slow)
     - 301 ohm
     - extracted block
     - ``signoff/escal_zq_mux.toml``, bench ron
   * - escal_cmp_pair INP against INN input capacitance (fF), our own
     - at most 1
     - 0.11 (every corner)
     - 0.89 fF
     - extracted block
     - ``signoff/escal_cmp_pair.toml``, bench cin
   * - escal_cmp_latch decision delay, 0 and 100 C (ns), our own
     - at most 4.5
     - 4.29 (slow, 100 C)
     - 0.21 ns
     - extracted block
     - ``signoff/escal_cmp_latch.toml``, bench delay


The DRC rows run the kit deck's whole rule set, latch-up (LU.b) and the
wide-metal spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) among them. The 2 kV rows
run at slow_hot alone, where a run of all five corners put every 2 kV peak.
The TLP row's limit comes from the rail budget: at 0.67 A the pad's rail
wiring (0.2 ohm on each rail in escal_pad) adds 0.27 V and the primary diode
from PAD to VDD about 0.9 V, so a clamp at 1.8 V keeps PAD, and with it every
driver's drain to gate, under 3.0 V at 1 kV. The three open CDM rows and
their attempts are under ESD protection.

Leakage stretch
~~~~~~~~~~~~~~~

The leakage stretch goal of 5 uA is not met: 15.62 uA at fast (PAD at VDD).
The clamp cell alone draws 11.91 uA (PAD at VSS, where the pad draws
13.58 uA in all). Its NMOS was doubled to 2400 um for the CDM rows, which
took the clamp from 5.98 uA and the pad from 9.69 uA. The three attempts
below were made on the 1200 um clamp:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
     - Why not kept
     - Run
   * - longer clamp channel
     - 41 nA/um at 0.5 um against 6.1 nA/um at 0.13 um (sg13_lv NMOS, ff, 100 C, 1.32 V)
     - in this kit a longer channel leaks more per micron, not less
     - operating point of one device, not kept
   * - narrower clamp, about 320 um for 5 uA
     - 0.67 A at about 3.2 V at ss and 100 C
     - over the 3.0 V rail row
     - width scaled from the 1200 um device's leakage, and an operating point of one device, not kept
   * - two 2000 um NMOS in series, both gates driven, inverters three times wider
     - 6.12 uA, the best seen; rail 1.76 V and receiver gate 2.53 V at slow_hot
     - the single 1200 um device holds the HBM rows with more margin (1.54 and 2.39 V) with under a third of the channel width
     - benches leakage, ramp and hbm on a scratch copy of the clamp's schematic (``doc/failures.rst``, design review finding 21)

Calibrated codes and impedances at each corner (bench calibration,
extracted):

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
     - 23 / 23
     - 40.06
     - 39.68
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

In the mismatch run at slow (20 fixed seeds) the pull-up landed at 40.06 to
41.88 ohm and the pull-down at 39.62 to 41.52 ohm, with codes 22 and 23.

ESD protection
--------------

PAD and ZQ each have two primary diodes, gate-off sg13_lv NMOS and PMOS of 80
fingers of 3.36 um with 800 contacts on the pad side, to the rails of their
cell. The receiver and the comparator's input mux sit behind 500 ohm with
secondary diodes to the same rails, and the RC-triggered clamp (2400 um of
NMOS) joins them. In the pad cell the pre-driver, the receiver and the clamp
sit on the output stage's own rails beside the primary diodes, so that a fast
discharge meets no rail wiring between a diode and the gates it guards.
Each rail then runs 0.2 ohm to the die's supply (escal_pad's resistors, of
which 0.0485 ohm is drawn in escal_out).

HBM
~~~

The hbm bench applies plus and minus pulses from each pin to VSS (VDD
floating) and to VDD (VSS floating, pair = 1), unpowered, with escal_out,
escal_clamp and escal_zq_esd extracted. Each figure is the worst magnitude of
both polarities. At 1 kV it is the worst of the five corners, at 2 kV the
slow_hot figure, where a run of all five corners put every 2 kV peak (bench
hbm at every corner, 1 and 2 kV, both pin pairs):

.. list-table::
   :header-rows: 1

   * - Zap
     - Rail, 1 kV (V)
     - Gate, 1 kV (V)
     - Pin, 1 kV (V)
     - Rail, 2 kV (V)
     - Gate, 2 kV (V)
     - Pin, 2 kV (V)
   * - PAD to VSS
     - 1.41 (slow)
     - 2.24 (slow)
     - 2.37 (slow)
     - 1.79
     - 2.64
     - 2.95
   * - ZQ to VSS
     - 1.42 (slow)
     - 2.25 (slow)
     - 2.39 (slow)
     - 1.79
     - 2.63
     - 2.96
   * - PAD to VDD
     - 1.40 (slow)
     - 2.10 (slow)
     - 2.29 (slow)
     - 1.80
     - 2.57
     - 2.91
   * - ZQ to VDD
     - 1.39 (slow)
     - 2.10 (slow)
     - 2.29 (slow)
     - 1.53
     - 2.57
     - 2.91
   * - limit
     - 3.0
     - 3.8
     - 3.8
     - 3.0
     - 3.8
     - 3.8

The rail is VDD to VSS at the pins, the gate the receiver's input RXG or the
mux input ZQI against the rail that the pulse returns to (and against the
other rail for a zap to VDD), and the pin PAD or ZQ against the same rails.
The pin rows hold the drains of the output and replica NMOS, whose gates sit
near VSS, to the 3.8 V that the specification allows the receiver's gate.

Pin capacitance
~~~~~~~~~~~~~~~

The capacitance bench reads Im(Y) / 2 pi f at 1 MHz with the extracted
stage, the receiver and its protection, PAD tri-stated at VDD/2 with IE high
and ZQ with calibration idle, each including a 0.2 pF bond pad:

.. list-table::
   :header-rows: 1

   * - Pin
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - Limit
   * - PAD (pF)
     - 1.70
     - 1.75
     - 1.65
     - 1.75
     - 1.65
     - 2.3, DDR3-1600's CIO
   * - ZQ (pF)
     - 1.28
     - 1.32
     - 1.24
     - 1.33
     - 1.23
     - 3, DDR3's ZQ pin

The extraction counts each rppd strip's body capacitance once, in the kit's
model. Before that fix the same bench read 1.840 pF on PAD at tt (a scratch
copy of the bench with escal_out extracted by the earlier script).

CDM
~~~

The cdm bench discharges a die charged to plus and minus 500 V through PAD
and, on a second die, through ZQ. The discharge circuit is the series RLC of
"A Circuit Model for the Charged Device Model Spark" (In Compliance Magazine,
February 2025, its opening section and Figure 1). Its values are our
estimates, so are the die's 4 pF to the field plate (3 pF on the substrate
and VSS, 1 pF on VDD) and the 0.1 nH added to each 0.2 ohm rail run to the
die's supply. The die's charge sits at the far end of that run, and the pin
takes up to 8.81 A. Every figure is the worst magnitude over both polarities
against the rails of the cell that holds the gate (bench cdm at every
corner):

.. list-table::
   :header-rows: 1

   * - Figure (V unless stated)
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - Limit
   * - peak current into the pin (A)
     - 8.81
     - 8.81
     - 8.81
     - 8.81
     - 8.81
     -
   * - pad cell's rail, VDDO to VSSO
     - 3.52
     - 3.83
     - 3.40
     - 4.13
     - 3.08
     -
   * - receiver NMOS, gate to source
     - 2.90
     - 3.09
     - 2.80
     - 3.14
     - 2.80
     - 3.8
   * - receiver NMOS, gate to bulk
     - 4.51
     - 4.84
     - 4.32
     - 5.05
     - 4.09
     - 3.8, missed
   * - receiver PMOS, gate to source and bulk
     - 3.18
     - 3.41
     - 2.97
     - 3.49
     - 2.92
     - 3.8
   * - PAD against each PUG
     - 3.26
     - 3.41
     - 3.18
     - 3.63
     - 3.04
     - 3.8
   * - PAD against each PDG
     - 6.04
     - 6.17
     - 6.22
     - 6.98
     - 5.39
     - 3.8, missed
   * - ZQI against its rails and select lines
     - 4.97
     - 5.04
     - 4.98
     - 5.21
     - 4.79
     - 3.8, missed

When the die is charged negative, the whole discharge enters PAD, crosses
the PMOS primary diode and must pass the clamp to reach the charge on the
substrate, about 6.6 A at its peak. The clamp then stands at 3 to 4 V, and
PAD a diode's drop at 8.8 A above that, while the pre-driver holds PDG at the
cell's VSS. The receiver's gate sits a diode above the cell's VDD. DIN, DOUT
and SEL_PU cross from the core's rails to the cell's, and their gates see the
rail run's voltage, which the bench does not judge.

Three attempts are recorded. Only the first two are kept:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures (V)
     - Kept
     - Run
   * - 1. Pre-driver on the output stage's rails instead of the die's
     - PAD against PUG from 15.0 to 15.4 over the five corners to 6.8 at tt, against PDG from 15.8 to 16.5 to 14.4 at tt
     - yes
     - bench cdm at tt
   * - 2. Receiver and clamp on the same rails, then the clamp doubled to 2400 um and drawn
     - as in the table above; the receiver NMOS gate to source went from 3.06 to 4.19 at tt with the rails alone and back to 2.90 with the doubled clamp
     - yes
     - bench cdm at every corner
   * - 3. Clamp and its last inverter 3 to 10 times as wide, primary diodes twice and secondaries four times as wide, SEL_PU buffered on the ZQ cell's rails
     - receiver gate to bulk 3.80 at slow_hot at seven times; PAD against PDG 3.98 at slow_hot (3.53 at tt) at ten times; ZQI within 3.8 at slow_hot at six times with the buffer
     - no: the clamp leaks 5.98 uA per 1200 um at fast, so seven times the clamp leaves about 5 uA of the 50 uA leakage row and ten times exceeds it
     - scratch copies of the cdm deck with the extracted devices' multipliers raised, at tt and slow_hot

The receiver's gate-to-bulk row and the ZQ mux row are therefore met only by
a clamp that takes most of the leakage budget, and the pull-down gate row by
none inside it. The three rows stay open in ``signoff/pending``.

Supply ramp
-----------

The clamp's RC detector has a time constant of about 1 us, so a supply that
rises faster than a few microseconds looks like an ESD event and turns the
clamp on until the detector recovers. The ramp bench (at fast, in CI) runs
four ramps from 0 to 1.32 V through about 1.5 ohm, and reads the current of
the whole clamp cell (extracted clamp and output stage, CI run of the results):

.. list-table::
   :header-rows: 1

   * - Ramp time
     - Clamp current peak
     - Time above 1 mA
   * - 10 us
     - 0.074 mA
     - never
   * - 3 us
     - 47.8 mA
     - 0.95 us
   * - 1 us
     - 295.8 mA
     - 1.29 us
   * - 100 ns
     - 295.8 mA
     - 1.15 us

At 1 us and faster the clamp is fully on and the 1.5 ohm source alone sets the
current. The supply must therefore rise in 10 us or more, or come from a
regulator that tolerates about 0.3 A for a microsecond at power-up.

VREF accuracy
-------------

The pull-down search stops where ZQ equals VREF. With VREF at VDD/2 plus a
fraction e of VDD, the replica pull-down becomes RZQ (1/2 + e) / (1/2 - e)
and the calibrated pull-down a sixth of it, about 4 % per 1 % of VDD. The
pull-up is searched against the copy of that pull-down at the same VREF, so
the error cancels in it to first order. The calibrated pull-downs of our
runs (bench calibration, extracted: the five corners and the 20-seed
mismatch run at slow) lie between 39.54 ohm (fast_cold) and 41.52 ohm
(mismatch, slow). VREF may therefore be at most 1.4 % of VDD high (41.52 ohm
reaches 44 ohm) and 2.3 % of VDD low (39.54 ohm reaches 36 ohm). At 1.2 V
that is +17 mV and -28 mV. The mismatch run covers slow only, so a
calibration at another corner may land nearer an edge and tolerate less. We
recommend a divider of 1 % resistors or better, which keeps VREF within
0.5 % of VDD and leaves the rest of the window to mismatch.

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
     - 14.54
   * - IE low, DOUT (V)
     - 0.000009
   * - IE high, receiver's own current (uA)
     - 74.6

The worst of PAD at VSS, VDD and VDD/2 with IE low is the leakage row.

Area
----

Each drawn block is one Magic script in ``layout/`` on the kit's own device
generators. The area is the bounding box of its GDS, as
``signoff run signoff/BLOCK.toml`` reports it (``BLOCK.area_um2``), from the
CI run of the results above.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Size (um)
     - Area (um2)
   * - escal_out
     - 31.5 pull-up and 31.5 pull-down units, PAD primary diodes
     - 291.9 x 50.7
     - 14800
   * - escal_clamp
     - clamp NMOS, RC detector, inverters, keeper
     - 96.0 x 176.0
     - 16896
   * - escal_zq_rep
     - ZQ, PU and PD copy replica arrays with the half finger
     - 59.9 x 56.4
     - 3378
   * - escal_zq_esd
     - ZQ primary diodes, 500 ohm strip, secondary diodes
     - 101.1 x 35.0
     - 3537
   * - escal_zq_mux
     - comparator input pass gates, strips and 2 pF caps
     - 80.0 x 58.6
     - 4688
   * - escal_cmp_pair
     - comparator input pair, common centroid
     - 82.2 x 14.5
     - 1192
   * - escal_cmp_latch
     - comparator latch, clock chain and SR latch
     - 46.3 x 18.0
     - 833
   * - drawn blocks in all
     -
     -
     - 45324
   * - escal_ctrl, standard cells
     - 310 cells, 58 flip-flops (bench flow, ``bash flow/run.sh``)
     -
     - 5376
   * - escal_ctrl, core of the flow's floorplan
     - same run
     - 116.6 x 113.4
     - 13227

The pre-driver, the receiver and the replica gating cells of escal_zq are
not drawn; the benches take them from their schematics.

Layouts
~~~~~~~

Each picture is made from the built GDS by ``make layout-picture``
(``layout/picture.py``).

.. figure:: escal_out_layout.png

   escal_out (``layout/escal_out.tcl``): the pull-up row in its n-well above
   the pull-down row, PAD between them to the primary diodes at the right.

.. figure:: escal_clamp_layout.png

   escal_clamp (``layout/escal_clamp.tcl``): four rows of 120 clamp fingers
   between their buses, the inverters and keeper above them, the detector
   strips at the left and the four capacitor squares at the top.

.. figure:: escal_zq_rep_layout.png

   escal_zq_rep (``layout/escal_zq_rep.tcl``): from the bottom the ZQ
   replica, the PD copy and the PU replica in its n-well, each row nine
   six-finger diffusions in the driver unit's slot, each finger with its own
   rppd strip, dummy gates where a diffusion has fewer live fingers and a
   dummy diffusion at each end.

.. figure:: escal_zq_esd_layout.png

   escal_zq_esd (``layout/escal_zq_esd.tcl``): the NMOS primary diode below
   the ZQ bus and the PMOS one above it, each in its guard ring, with the
   500 ohm strip and the secondary diodes at the right.

.. figure:: escal_zq_mux_layout.png

   escal_zq_mux (``layout/escal_zq_mux.tcl``): the INP half and the INN half
   mirrored about the centre, the caps below the VSS rail.

.. figure:: escal_cmp_pair_layout.png

   escal_cmp_pair (``layout/escal_cmp_pair.tcl``): eight units A B B A B A A B
   with a dummy unit at each end, in one substrate ring.

.. figure:: escal_cmp_latch_layout.png

   escal_cmp_latch (``layout/escal_cmp_latch.tcl``): the mirrored
   regeneration halves, the clock row below them and the SR latch beyond the
   right half.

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
     - 0.05 / 0.39
     - -0.27
     - 524 / 534
     - 525 / 535
   * - slow
     - 937 / 930
     - 0.65 / -0.03
     - -2.71
     - 761 / 777
     - 761 / 777
   * - fast
     - 723 / 784
     - -0.07 / 0.83
     - 0.67
     - 425 / 408
     - 426 / 408
   * - slow_hot
     - 1040 / 1124
     - 0.33 / 0.87
     - -1.35
     - 759 / 756
     - 760 / 757
   * - fast_cold
     - 659 / 650
     - -0.22 / 0.36
     - 0.45
     - 398 / 385
     - 399 / 385

The fingers and the comparator are the extracted escal_zq_rep, escal_zq_mux,
escal_cmp_pair and escal_cmp_latch, the units the extracted escal_out. The
full replica fingers match a sixth of a unit within 0.13 % at every corner,
the rest being the pad's rail, which the fingers' deck does not hold.
``make model-codes`` records the model's and the transistors' codes at each
corner in ``model/codes.txt`` and keeps each corner's parameters in
``model/params/``, which the controller bench reads. At its last run the codes
were equal at tt, fast, slow_hot and fast_cold; at slow the transistors'
search on escal_zq alone stopped at 23 / 23 and the model's at 22 / 22, where
ZQ lies within a millivolt of VREF at code 23 and adjacent codes differ by
4.4 %. Figures of this section come from the bench model of the CI run of the
results. The fitted
edge parameters are:

.. list-table::
   :header-rows: 1

   * - Corner
     - pad capacitance (pF)
     - knee, PU / PD (V)
     - ramp, rise / fall (ps)
     - pull-up lag on a fall (ps)
   * - tt
     - 1.71
     - 0.94 / 0.86
     - 106 / 214
     - 126
   * - slow
     - 1.86
     - 0.64 / 0.56
     - 184 / 305
     - 197
   * - fast
     - 1.66
     - 1.23 / 1.14
     - 90 / 175
     - 89
   * - slow_hot
     - 1.92
     - 0.64 / 0.60
     - 161 / 311
     - 199
   * - fast_cold
     - 1.62
     - 1.34 / 1.26
     - 77 / 154
     - 84

The pad capacitance grew by about 0.17 pF with the primary diodes' 80
fingers. ``make model-loads`` and ``make model-codes`` below were last run
before that change.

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
(delay and 20 % to 80 % time, both edges). The controller's bench runs the
model's recalibration across four temperature steps (slow to slow_hot and
back, fast to fast_cold and back), where its codes must move to the
transistors' codes of the new corner within one code.

.. list-table::
   :header-rows: 1

   * - Corner
     - receiver threshold (V)
     - receiver delay, rise / fall (ps)
     - largest edge error into 1 pF open (%)
   * - tt
     - 0.566
     - 94 / 104
     - 7.53
   * - slow
     - 0.517
     - 130 / 148
     - 7.32
   * - fast
     - 0.612
     - 72 / 76
     - 7.39
   * - slow_hot
     - 0.509
     - 126 / 140
     - 8.19
   * - fast_cold
     - 0.619
     - 72 / 77
     - 7.03

In every corner the largest error is the falling edge's 20 % to 80 % time,
which the model gives too fast (169 ps against 183 ps at tt, bench model in
the CI run of the results).

Plots
-----

The plots are made by ``make plots`` (``doc/plots.py``, 8 minutes with 3
jobs) from fresh runs at tt, with impedance against code also at slow and
fast, on the tree of the results. Each comes from the seven drawn blocks
extracted, with the pre-driver and the receiver from their schematics. At the calibrated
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

Late in the HBM decay, from about 755 ns when the pulse carries some 4 mA,
the unpowered rail swings between about 0.48 and 1.08 V, and PAD and the
receiver gate follow it (extracted clamp, a scratch
copy of the hbm bench at tt run to 3 us; it stops near 1.3 us and the rail
settles at 1.1 V). As the RC detector nears the first inverter's threshold,
the chain turns the clamp off, the tail current lifts the rail within a
nanosecond, and the chain turns the clamp back on. The swing stays below the
peaks of the first nanoseconds, which set the rows. On the schematic clamp a
four times shorter time step gave the same swing, and a detector node
capacitor, a weak latch and decoupling on VDD each moved or reshaped it
without removing it. A detector of twice the time constant removes it, but a
10 us supply ramp then turns the clamp on (3.37 mA at fast, a scratch copy
of the ramp bench on the extracted clamp), so the swing stays (design review,
finding 19; ``doc/failures.rst``). These runs were made on the 1200 um
clamp. On the doubled clamp the plot above shows the same swing from about
700 ns, between about 0.5 and 0.95 V on the rail.

.. figure:: plots/tlp.png

   The clamp alone under 100 ns current pulses into VDD, unpowered, with the
   voltage read as the mean over 70 to 90 % of each pulse (bench tlp of
   ``signoff/escal_clamp.toml``, extracted clamp, ``make tlp-plot``).

