Design failures
===============

Each entry is a failure met while the circuit was built, run at the crossings
and drawn, with its cause and the fix. Each figure says whether it comes from
the schematic or the extracted output stage.

Driver finger too weak at slow_hot
----------------------------------

The first PD finger (NMOS 0.55 um by 0.3 um with one 2.4 kohm strip) needed
32.3 units at slow_hot, above the 31.5-unit ceiling of the 5-bit code. The
0.3 um channel slows down more with heat than the ballast does. The finger was
widened to 0.65 um, which puts the corners at about 16 (fast_cold), 20 (tt)
and 29 (slow_hot) units (calibration bench, schematic).

Floating ballast body in the PU cells
-------------------------------------

The rppd body pin of the PU unit and replica was first tied to VSS, a net that
those cells do not have, so each cell got a floating local node and the
operating point of the replica array failed with a singular matrix. The PU
strips now take VDD as their body, as they sit next to the PU n-well.

Clamp conducting during the supply ramp
---------------------------------------

With the plain RC detector and three-inverter driver, a 10 us ramp to 1.32 V
at fast drew a clamp peak of 1.09 mA, over the 1 mA limit. While VDD is under
about 0.3 V the inverters cannot resolve, and the last stage leaves the clamp
gate partly high. A 2 kohm rppd keeper from the clamp gate to VSS holds it low
in that range and costs about 1 mA during an HBM pulse. The peak dropped to
0.006 mA (ramp bench, fast, schematic).

Eye swing taken at the wrong instant
------------------------------------

The first eye measurement took the settled high and low levels around the best
sampling instant. An RC eye is most open at the end of a bit, so on a real
waveform the swing came out too small and the height read 220%. The levels are
now taken over the middle half of the last bit of the longest runs, timed at
the driver.

Comparator kickback moved the PD code
-------------------------------------

In the first whole calibration at tt the PD search ended at code 18, one below
the static answer (ZQ sits 10 mV above VREF at code 19), and the pull-down
came out at 42.5 ohm. The StrongARM input pair takes about 150 fC on each
clock edge. INP reached ZQ through the 500 ohm protection strip and a
transmission gate, while INN reached VREF through a gate alone, so the same
charge made unequal dips at the decision. Every path into the comparator now
has an equal 500 ohm strip and both inputs carry 1 pF of cap_cmim. The search
then ended at code 19 and the pull-down at 40.3 ohm (calibration bench, tt,
schematic).

Comparator input too slow at slow
---------------------------------

With 2 um and 4 um mux gates and 1 pF on each comparator input, the slow
corner calibrated the pull-up to code 28 (33.1 ohm) where the static answer is
23. At 1.08 V and 0 C a gate passing VDD/2 has only 0.54 V of drive and
measured 22.6 kohm, so INP needed about 40 ns to follow a code change that the
comparator judged 10 ns later. The gates are now ten times wider (2.3 kohm at
slow), the 1 pF input capacitors are gone, and MID carries 2 pF like ZQ and
VREF, so the kickback stays alike on both inputs.

Extracted stage too slow to simulate
------------------------------------

With the drawn output stage in the benches, the first 1 us of the supply ramp
at fast took 47 s against under 1 s for the schematic, and a calibration or
eye run would not have fitted in CI. Magic gives the body of each rppd strip
a node of its own that no device terminal reaches, and the 402 floating nodes,
each held only by its coupling capacitance, made ngspice's Sparse solver spend
90% of the run factoring. Our extraction (``layout/extract.tcl``) now gives
each body's capacitance half to each end of its strip, and merges the fingers
of a unit into one device with ``m``. The same 1 us then took 4.4 s with an
unchanged clamp current.

Calibration one code short at ss, 1.32 V and 0 C
------------------------------------------------

At the crossing of ss with 1.32 V and 0 C both searches ended at code 18, and
the pad came out at 42.6 ohm (pull-up) and 42.2 ohm (pull-down). A static run
puts ZQ 5.2 mV above VREF at code 19, so 19 was the right answer, and the pad
at 19 gives 40.4 and 40.1 ohm. The replica ratio plays no part (0.0 % for both
fingers, ratio bench), and RZQ at +1 % only takes 3.3 mV of the margin. The
cause is kickback. As the tail turns on, the StrongARM pulls both inputs down
by about 80 mV within 0.2 ns, and the two paths did not follow alike. VREF
recovers through the board's 500 ohm, slower than ZQ (2.2 mV), the INN mux
gates sat on the rails while the INP gates hang on a kit cell (1.3 mV), and
the rest of the path differences gave about 3.8 mV. In all, the comparator
tripped 7.3 mV above VREF. Fed from 10 ohm sources it trips at 0.004 mV. The
pull-up then followed the pull-down, because it is searched against the PD
copy, which held code 18.

The tail gate driver is now a weak PMOS (0.2 um by 2 um), so the tail turns on
over about 1 ns and both paths follow the dip, and the INN gates take their
drive from kit inverters like the INP gates. The trip point dropped to 1.8 mV
at this crossing and from over 8 mV to 1.5 mV at slow (a scratch run that ramps
a 122 ohm ZQ source by 0.25 mV a cycle against VREF, schematic). The
calibration bench at the crossing now ends at codes 19 and 19 with 40.4 and
40.1 ohm (``signoff sim corners/escal_crossings.toml calibration --corner
ss_high_cold``, schematic).

Model edges early at the fall
-----------------------------

The first fit took the model's pre-driver delay from DIN to the 50 % point of
the largest leg's gate, and then let the pad settle with the time constant
from its own 20 % to 80 % time. At tt the model's falling edge reached 50 %
at 448 ps against 534 ps for the transistors, and the rising edge at 503 ps
against 524 ps. The driver does not switch at the gate's 50 % point but along
the gate's slope, and the NMOS turns on later on that slope than the PMOS. The
fit now takes the delay that puts the model's 50 % point on the pad's, with
the same time constant, and the gate delay is only printed. The model then
gave 529 and 531 ps against 524 and 534 ps (``signoff sim signoff/escal.toml
model --corner tt``, schematic with the extracted stage; the model rounds to
its 1 ps step).

Model edges slow into open loads
--------------------------------

The first model took its pad capacitance from the 20 % to 80 % time of one
edge into 3 pF and 50 ohm, which gave 2.0 pF (fast_cold) to 3.9 pF (slow)
where an AC analysis of the pad shows about 1.5 pF. The extra capacitance
stood in for the legs' gates, which turn the driver on along their own slope.
Into other loads the model then missed: its rising edge into 1 pF open at
slow had a 20 % to 80 % time of 282 ps against 172 ps for the transistors,
and its falling edge into 1 pF and 50 ohm at tt 111 ps against 135 ps
(``make model-loads``, model against the transistors with the extracted
stage).

Taking the capacitance from the AC analysis and turning the new driver on
along a linear ramp of its conductance brought 59 of the 60 figures within
10 % or 10 ps, but the rising edge into 1 pF open at slow stayed 15 % slow.
Two more effects showed in the waveforms. At 1.08 V the drivers' current
saturates over a full swing (the pull-up gives 1.36 times its VDD/2 current
at full swing, not 2), and on a falling edge the pull-up's gates cross VDD/2
90 ps (fast) to 200 ps (slow) after the pull-down's, so both drivers conduct
for a while. The model's driver current now saturates as tanh of its drop
over a knee voltage that the fit takes from the current at full swing, and
the old driver turns off along the same ramp, ending one lag after the new
driver starts, with the lag read from the legs' gates. All 60 figures then
lay within 8 % (``make model-loads``).

Live codes loaded on the edge that launches OE
----------------------------------------------

The first recalibration loaded both live codes on a rising CLK edge that
sampled OE low. The user's logic launches OE on the same rising edge, so a
driver could turn on while its code was still changing. OE now passes a
two-flop synchroniser, and the live codes load on the fifth rising edge after
OE falls, with the drivers off when OE stays low six cycles or more. The
synchronised OE lags the pin by up to two cycles, so a search that ends
within two cycles after OE rises still loads while the pad drives; the
datasheet's Recalibration gives the rule (controller bench, case of a
request while OE is high).

Request held through a reset
----------------------------

The request synchroniser was cleared to zeros, so CAL_REQ held high through
RST_N looked like a rising edge on release and ran one recalibration after
the power-up search. It did no harm to the codes but was not asked for. The
synchroniser is now cleared to ones, and only an edge after release counts
(controller bench, reset bench).

Ramp figures lost between analyses
----------------------------------

The ramp bench's loop over four ramp times first created the 1 us and
100 ns figures inside each transient's plot, and ngspice drops such vectors
when the next analysis makes a new plot. The figures are now created before
the first analysis, so the last print finds them (bench ramp at fast).

Half replica finger off the drawing grid
----------------------------------------

The half replica finger was 0.325 um wide, half a unit finger. The kit's
generator draws a device centred on its origin on the 5 nm grid, so it drew
the finger 0.33 um wide, and LVS refused the 1.5 % difference. The schematic
now rounds the half finger up to 0.33 um (``tools/gen_leaf.tcl``). Against the
driver's half unit it moved from -1.17 % (ratio bench at tt, schematic) to
-0.26 % (the same, both blocks extracted).

Extraction stopped on a narrow finger
-------------------------------------

The first extraction of escal_zq_rep stopped in ``layout/extract.tcl`` with a
Tcl error, because Magic wrote the half finger's drain area in femtometres
squared (62.7f) and the script read only the m, u, n and p prefixes. It now
reads f as well.

Layout fault the calibration never saw
--------------------------------------

The planted half-width PD replica finger was first moved into the layout
alone. The sign-off compares our extraction with the schematic before a bench
simulates it, so the calibration row came back as not measured instead of
failing, which does not count as a catch. The fault now narrows the finger in
the schematic and in both PD rows of the layout, where LVS sees nothing wrong
and only the calibration can catch it.

Rail vias over the mux caps' bottom plate
-----------------------------------------

In the first drawing of escal_zq_mux the caps' Metal5 bottom plates reach
into the VSS rail, which had Via4 across its whole width, and Magic's check
found rows of Via4 cuts on the plates (MIM.i, two errors). The rail's Via4
now stops 1.2 um short of its lower edge, and the plates still join the rail
on Metal5 (``make layout``, then ``signoff run signoff/escal_zq_mux.toml``,
no DRC error).

Input pair wiring heavier on INN
--------------------------------

The first drawing of escal_cmp_pair ran the INP gate line next to the row and
the INN line outside it, next to the VSS rail, and likewise the XM line next
to TAIL. The extraction gave INN about 2 fF more wiring capacitance than INP
and XM about 5 fF more towards TAIL than XP, against our own limit of 1 fF on
the inputs. Both pairs of lines now change places at the middle of the row,
where the units of M1 and M2 change places too, and the difference is 0.11 fF
at every corner (``signoff run signoff/escal_cmp_pair.toml``, extracted).

Stacked clamp missed the rail margin
------------------------------------

The leakage bench at fast gave 9.16 uA against the 5 uA stretch goal, 5.65 uA
of it through the single 1200 um clamp NMOS. Two sg13_lv NMOS in series, both
gates on CG, leak about a fifth of one device of the same width at 1.32 V and
100 C, because the upper one sees body effect and only part of the rail. A
100 ns, 0.67 A pulse settled at 1.51 V at slow_hot with 2000 um in each
device, where one 1200 um device gives 1.54 V (scratch TLP deck, schematic),
so 2000 um each was tried.

With the old inverter chain the rail rose to 2.21 V at slow_hot only 0.2 ns
into the +1 kV edge, before the chain had lifted the larger gate load. With
every inverter three times wider (M5 144 um) the early peak fell to 1.76 V at
slow_hot and 1.40 V at fast, with the receiver gate at 2.53 and 2.18 V. The
leakage dropped to 6.12 uA (2.95 uA in the clamp cell, inverters included),
still over the stretch goal, and the ramp current rose from 0.029 to
0.060 mA. The single device holds the HBM rows with more margin (rail 1.54 V,
gate 2.39 V at slow_hot) with under a third of the channel width, and both
meet the 50 uA row, so the single device was kept. The best leakage seen is 6.12 uA, and the
stretch goal stays open.

The stacked runs were ``signoff sim signoff/escal.toml hbm --corner
slow_hot`` and ``--corner fast``, ``ramp --corner fast`` and ``leakage
--corner fast`` on a scratch copy of the clamp's schematic, with the extracted
output stage. The ramp figures count the whole clamp cell's current, as the
ramp bench now does.

Clamp release oscillation on the drawn clamp
--------------------------------------------

The rail's relaxation oscillation in the tail of the +1 kV pulse (design
review, finding 19) stayed once the clamp was drawn. At tt the extracted
clamp lets the rail swing between 0.48 and 1.08 V from 755 ns, and a run to
3 us shows it stopping near 1.3 us, after which the rail settles at 1.1 V.
The cause is that the detector crosses the first inverter's threshold while
the pulse still carries some 4 mA, which then lifts the rail and retriggers
the chain. Twice the detector's time constant (each strip 120 um long, about
2 us) moves the release to where the tail has died away. The rail then falls
smoothly to 0.50 V and rises to 0.73 V by 3 us, never faster than 3 mV/ns.
The same detector, though, lags a 10 us supply ramp by twice as much, and the
ramp bench at fast drew 3.37 mA against the 1 mA row (0.031 mA with the drawn
detector), so it was not kept. Both runs were scratch copies with the
extracted clamp: the hbm bench at tt run to 3 us for the +1 kV pulse, and the
ramp bench at fast, each with the strips lengthened in the run's netlist.

Latch decision too slow once drawn
----------------------------------

The first drawing of escal_cmp_latch put its NMOS and PMOS rows 16 um apart,
with eleven 0.6 um tracks between them. For 1 mV across the input pair
against the previous decision (delay bench) CMP_HI then came 4.48 ns after the
rising CLK edge at tt, against 2.64 ns on the schematic, and missed the 5 ns
half cycle at slow, where the controller samples it. Most of the loss was on
CKT. The weak M18 (0.2 by 2 um) sets how fast the tail turns on, so every
femtofarad of wire on CKT cost about 0.25 ns at tt, and the drawing had put
4.5 fF there. OUTM, OUTP, SM, SP, SN, RN, CMP_HI and QB each added 0.1 to
0.2 ns more.

Every track except TAIL, XP and XM is now 0.3 um wide and the tracks run over
the NMOS row, so the rows are 10 um apart. CKT takes the lowest track, and the
clock stages' gates jog towards the stage before them, so no other track
passes over its drains. That left 1.9 fF on CKT. M18 was then shortened to
1.4 um, which gives the drawn tail gate the same rise from 0.1 to 0.7 V as the
2 um device gave on the schematic, within 20 ps at tt, slow and fast, so the
tail still turns on slowly. The decision now takes 3.06 ns at tt, 4.41 ns at
slow and 2.63 ns at fast, within our own 4.5 ns (``signoff run
signoff/escal_cmp_latch.toml``, extracted). The schematic with the 1.4 um
device gives 2.26, 3.15 and 2.01 ns.

Latch decision too slow when hot
--------------------------------

The IP signs off at 100 C with ss and 1.08 V, but the latch's own row ran
only at 0 C there. Hot, the extracted latch took 4.98 ns from the rising CLK
edge to CMP_HI (``signoff sim signoff/escal_cmp_latch.toml delay --corner
slow --at temp=100``), past the 4.5 ns row, and the calibration at slow_hot
moved both codes by one when the latch was drawn.

A scratch copy of the delay deck gave the crossing times along the chain at
ss, 1.08 V, 100 C, for the edge where CMP_HI falls. The wire was spread along
the whole chain rather than on one node.

========  =========  =========  ================
Node      Schematic  Extracted  Extracted (wire)
========  =========  =========  ================
CKB       0.05 ns    0.07 ns    3.7 fF
CKP       0.13 ns    0.18 ns    13.0 fF
CKD       0.18 ns    0.30 ns    4.1 fF
CKT       1.00 ns    1.43 ns    1.9 fF
OUTP      2.46 ns    3.16 ns    14.5 fF
SP        3.24 ns    4.31 ns    4.3 fF
RN        3.40 ns    4.57 ns    5.4 fF
QB        3.48 ns    4.75 ns    12.4 fF
CMP_HI    3.59 ns    4.98 ns    12.6 fF
========  =========  =========  ================

Two changes to the drawing took the longest wires out. M11 now comes first
in the clock row, so TAIL ends there instead of running over M18 and M19,
which also took most of the 0.47 fF between TAIL and CKT. The NAND SR latch
moved out of the mirrored halves to just beyond the right one, so CMP_HI and
QB no longer cross the whole cell beside each other (12.6 fF down to 7.5 fF
on CMP_HI). SN reaches it on the track that CMP_HI left free.

The stages after the regeneration pair and the clock phases were resized,
each for the edge that makes the decision. M20 and M22 are now 1 by 0.3 um
with M21 and M23 at 3.2 um, which keeps the buffers' threshold near 0.5 V at
tt. M25 and M27 (1.5 um) pull SN and RN down faster, while M24 and M26 only
restore them in the low phase and shrank to 0.5 um. M28, M32 and the NAND
pull-downs M30, M31, M34 and M35 doubled. M13, M14 and M17 doubled, so CKD
falls 0.14 ns earlier. With less wire on CKT and a faster CKD the tail gate
rises from 0.1 to 0.7 V about 5 % faster than before (0.93 against 0.99 ns
at ss 100 C, 0.50 against 0.53 ns at tt), so the tail still turns on slowly.

We also tried stopping CKP at the centre instead of the left edge. It coupled
0.46 fF into OUTM against 0.54 fF into OUTP and made the falling decision
0.14 ns slower than the rising one, so CKP still spans the whole cell.

The row now runs at 0 and 100 C at each corner. ``signoff run
signoff/escal_cmp_latch.toml`` (extracted) gives 2.51 / 3.02 ns at tt, 3.75 /
4.29 ns at slow and 1.88 / 2.33 ns at fast (0 / 100 C). The schematic takes
3.41 ns at ss 100 C (scratch copy of the delay deck). The 4.2 ns we aimed for
at ss 100 C is not reached yet. Most of the remaining 0.9 ns is wire on OUTM
and OUTP (14.2 fF each, mostly inside the cross-coupled pair), SM, SP, XM and
XP. The calibration is back to its codes from before the latch was drawn, 25
and 27 at slow_hot (40.94 and 41.00 ohm) and 19 and 19 at tt (``signoff sim
signoff/escal.toml calibration --corner slow_hot,tt --samples 0``, extracted
latch).

Primary diodes short of channel width
-------------------------------------

The first redraw of the primary diodes to the ESD integration rules (Section
B1, Tables 2 and 3 of the M0S8 Active ESD Design Rules) gave each of 20
fingers of 3.36 um four contact columns, so 400 drain contacts fitted in the
old footprint. The diode then had 67 um of channel against 160 um before,
and its forward drop at the 1.33 A of a 2 kV pulse rose with it. Two contact
columns a finger on 40 fingers kept the old drop at the old capacitance, and
80 fingers (800 drain contacts) took PAD at +2 kV and slow_hot from 4.04 V to
3.74 V (bench hbm with kv = 2, extracted escal_out), under the 3.8 V pin row.
A DC sweep of the PMOS diode at ss and 100 C gave 1.50 V at 1.33 A on 40
fingers, 1.29 V on 60, 1.18 V on 80 and 1.12 V on 100, so 80 is where more
fingers stop paying for their capacitance.

Path widths read as zero
------------------------

The path figures that ``make layout`` prints are read from the GDS with
Magic's ``cif see``. Given a layer name that the CIF style does not know, it
selects nothing without an error, so a misspelt layer read as a path of no
width and no cuts. The measurement now refuses any layer that is not part of
the ESD path, and its test feeds it an unknown name (``tests/esd_path.test``).

Comparator result taken too early
---------------------------------

With cmp_hi constrained from the latch row (4.5 ns) plus the clock gate's
0.29 ns, the falling CLK edge that took CMP_HI left less than the flop's setup
and the clock uncertainty at the slow corner, so the flow's setup slack went
negative. The controller now takes CMP_HI on the rising edge a whole cycle
after the comparator's edge, which keeps DONE at 30 cycles because the trial
of the next bit is set on the same edge. The setup slack on cmp_hi is now
3.81 ns at the slow corner (bench flow).

Runt pulses on the comparator clock
-----------------------------------

CMPCLK was an and2 of CLK and CAL_EN. CAL_EN changes just after a rising CLK
edge, so the gate passed a sliver of the high phase at the start and the end
of each calibration. The cmpclk bench shows it: with the and2 the narrowest
pulse is 0.145 ns and a calibration window holds six pulses instead of five
(planted fault cmpclk_and_gate). The kit's latch-based clock gate
sg13g2_lgcp_1 only passes whole high phases, 4.963 to 4.983 ns over the five
corners.

CDM deck stalled at 500 V
-------------------------

The first CDM deck charged the die's nets to 500 V and closed a switch from
the pin to ground. Every node of the die then swung by hundreds of volts in a
fraction of a nanosecond and ngspice stopped with its time step too small. A
step in series with the uncharged die capacitance drives the same discharge,
and the die's nets then stay within a few volts of its VSS.

Pin capacitance with a complex frequency
----------------------------------------

The capacitance bench first divided the imaginary part of the pin admittance
by 2 pi times ngspice's AC frequency vector. That vector is complex, so the
result came out as a complex number whose magnitude was not the
capacitance. The bench now takes the real part of the frequency.

Second via grid on the clamp's middle VDD bus
---------------------------------------------

When the clamp grew to four rows, the VSS trunk was carried down past the new
middle VDD bus to reach the lower VSS bus. The kit's DRC deck then found 6576
violations each of V2.b, V3.b and V4.b on that bus (``signoff run
signoff/escal_clamp.toml``). Magic had written two cut grids over it, offset
by 0.03 um along and 0.22 um across, one over the whole bus and one over the
part between the VSS buses' left ends and the bus's right end. Each grid alone
is legal. The same run passed once the trunk had no vias over the 12 um beside
that bus, where its four metals still run unbroken, and we left it so.

Gate oxide over 3.8 V at 500 V CDM
----------------------------------

The first cdm runs, with the pre-driver, the receiver and the clamp on the
die's rails behind the 0.2 ohm and 0.1 nH run from the primary diodes, put
PAD 15.0 to 16.5 V beyond the driver gates and the receiver's gate 5.3 to
6.1 V above its bulk. The run's inductance carried up to 8.8 A in a fraction
of a nanosecond, so PAD followed the diodes while the gates followed the far
rails. The pre-driver, then the receiver and the clamp, moved onto the
output stage's own rails, and the clamp doubled to 2400 um, which brought
the pull-up gates to 3.04 to 3.63 V and the receiver's gate to source to
2.80 to 3.14 V. The receiver's gate to bulk, the pull-down gates and the ZQ
mux input still miss, because the clamp carries about 6.6 A for a die
charged negative and stands at 3 to 4 V. Scratch runs with a wider clamp
show that meeting them costs most of the 50 uA leakage row, or more than it
(the datasheet's CDM section gives the attempts). Moving the receiver alone
onto the output stage's rails had made its gate to source worse, 4.19 V
against 3.06 V at tt, until the wider clamp held the rails.
