Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification, its locked limits and the plan. A second reading of the plan later
added findings 10 and 11, the corner study and the drawn output stage added
findings 12 to 18, the datasheet's plots added finding 19, the model's edges into other
loads added finding 20, and the trial of a stacked clamp added finding 21. A
review of the drawn calibration core and clamp, with seven blocks extracted,
added findings D1 to D7. Each finding below names its failing case, how serious it
is, what was changed, and the run that covers it. Runs are named by their bench
(``signoff sim signoff/escal.toml BENCH --corner CORNER``) or by their make target.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The model lands one code away from the transistors near a code boundary
       (tt, fast_cold), and neighbouring codes differ by 5.1% to 6.5%.
     - serious
     - The model takes the comparator offset and replica ratio from block
       simulations at its corner, and is compared at the codes its own
       calibration chose.
     - model bench at every corner (rows model_agreement and
       model_calibration); ``make model-codes`` records the codes of both at
       every corner in ``model/codes.txt`` (equal at all five)
   * - 2
     - 1.0 ohm of rail bus (the ESD integration rules' limit) drops 1.34 V at
       +1 kV, so rail and receiver gate miss.
     - serious
     - At most 0.2 ohm per rail between primary diodes and clamp. The drawn
       stage has 0.034 ohm on each rail from its primary diodes to its rail
       pins, and ``layout/escal_out.tcl`` fails ``make layout`` above 0.1 ohm.
       ``escal_pad`` keeps 0.2 ohm per rail, which takes the drawn figure and
       the run to the clamp, which is not drawn.
     - ``make layout`` (prints ``rail_vdd_ohm`` and ``rail_vss_ohm``); hbm
       bench at every corner with the extracted stage
   * - 3
     - During a 10 us supply ramp at fast the clamp gate is driven high while
       VDD is still low, and the clamp conducts in subthreshold.
     - serious
     - The ramp bench was run first at fast and gave 1.09 mA, so a 2 kohm
       rppd keeper now holds the clamp gate low while VDD is under about
       0.3 V (0.006 mA after the fix).
     - ramp bench at fast
   * - 4
     - A flat deck of 378 driver fingers and a long eye run do not fit CI on
       two cores.
     - serious
     - A driver unit is one ng=6 MOS with six strips. The eye bench carries one
       PRBS7 period per rate and stops the comparator clock after done.
     - timed calibration run at tt and eye run at slow (README)
   * - 5
     - A replica finger has a sixth of a unit's area, so its mismatch is about
       2.45 times larger than budgeted.
     - minor
     - Finger length 0.3 um for both polarities, and the budget is made per
       corner's unit count.
     - mismatch run at slow (``mismatch_yield``)
   * - 6
     - The mux gate sits on INP alone, so its kickback shows as a PD offset.
     - minor
     - An always-on matched gate and an off dummy gate on INN.
     - calibration at slow
   * - 7
     - Secondary and primary diode drops are higher than first assumed.
     - minor
     - Secondary diode budgeted at 1.0 V and primary diodes of about 80
       fingers each.
     - hbm bench at every corner
   * - 8
     - The first leakage split used up the whole 50 uA.
     - minor
     - Split 20, 8, 8 and 4 uA.
     - leakage bench at fast
   * - 9
     - The eye bench is the longest run.
     - minor
     - As finding 4, and its time limit comes from a timed run.
     - timed eye run at slow
   * - 10
     - The model row compares the transistor pad at the model's own code, so a
       model one code off (fast_cold: 15.5 against 16.5 units, about 6%) or
       with a wrong offset sign still passes.
     - serious
     - A second row compares the model's calibrated impedances with
       ``zpu_ohm`` and ``zpd_ohm`` of the transistor calibration, each at its
       own codes, within 5% at every corner. The locked row stays.
     - model bench at every corner, which runs its own transistor calibration
       (row model_calibration)
   * - 11
     - ZQ is a bonded pin without primary diodes. A negative 1 kV pulse finds
       only the replica drains through their ballast, about 50 V on the mux,
       and a positive one only the mux's small junction.
     - serious
     - ``escal_zq_esd`` puts primary diodes to both rails on ZQ, a series rppd
       and secondary diodes before the mux. Its capacitance is in the
       calibration bench.
     - hbm bench on ZQ (rows ``hbm_zq_rail`` and ``hbm_zq_gate``), which
       leaves out the replica drains because they only add a path in
       parallel with the primary diodes; calibration bench
   * - 12
     - At ss, 1.32 V and 0 C both searches ended one code short (18 and 18,
       42.6 and 42.2 ohm), 1.4 ohm inside the window.
     - serious
     - Comparator kickback through unequal input paths tripped it 7.3 mV above
       VREF, beyond the 5.2 mV margin of code 19. A weak PMOS tail driver and
       kit inverters on the INN mux gates bring the trip point to 1.8 mV;
       codes 19 and 19 (``doc/failures.rst``).
     - calibration at ss_high_cold (``make crossings``) and at every locked
       corner
   * - 13
     - The model needs the replica to driver ratio at each corner.
     - minor
     - None needed in the circuit: the full fingers read 0.00 %, the half
       finger -4.4 % (ss_bcs) to +0.6 % (ff_low_hot), at most 0.1 % of a PD
       copy.
     - ``make ratio`` (bench ``ratio``) at every corner and crossing
   * - 14
     - A decision near a code boundary can flip on comparator noise.
     - minor
     - None needed: 112 to 220 uV rms from ``.noise`` at the decision bias (an
       estimate: ngspice has no periodic noise), at most 5 % of a code step,
       and the residual offset is larger.
     - ``make noise`` (bench ``cmp_noise``) at every corner and crossing
   * - 15
     - The HBM figures rest on a junction model with no well, diffusion or
       contact resistance.
     - minor
     - None needed: with a series resistor in every primary diode the rail
       and gate limits hold to about 1 kohm, and the drawn diode adds 0.14 to
       0.23 ohm plus at most 4.4 ohm of well (``doc/corners.rst``).
     - scratch copy of the hbm bench at slow_hot, schematic (not kept)
   * - 16
     - The extracted stage made the benches too slow for CI: Magic's floating
       rppd body nodes left ngspice factoring.
     - serious
     - Our extraction gives each body's capacitance to the strip's ends and
       merges a unit's fingers (``doc/failures.rst``).
     - ``make pex``; timed calibration and eye runs (README)
   * - 17
     - The eye bench at fast_cold passed its 15-minute limit in a shared whole
       run, and the extracted stage makes it longer.
     - serious
     - Eye bench limit 30 minutes; every bench's limit at least twice its
       timed run (README).
     - timed eye run at its slowest corner with the extracted stage
   * - 18
     - The sign-off refuses a command bench that measures the GDS alone, so
       LU.b and the wide-metal spacing cannot be its rows.
     - minor
     - Withdrawn by finding C5: the sign-off's DRC runs these rules from the
       kit deck, so the own script, its rows and both pending rows are gone.
     - ``signoff run signoff/escal_out.toml`` (drc)
   * - 19
     - In the tail of the +1 kV pulse on PAD (from about 770 ns at tt, some
       4 mA left) the unpowered rail swings between 0.46 and 1.1 V with a
       period near 8.7 ns. Once the RC detector nears the first inverter's
       threshold, the chain turns the clamp off, the tail current lifts the
       rail to about 1.05 V within a nanosecond, and the chain turns the
       clamp back on, which pulls the rail down in 0.3 ns. This is a
       relaxation oscillation of the clamp's release, not a resonance of the
       pad's rail.
     - minor
     - None. After 500 ns the rail stays within 0.62 to 0.93 V (slow), 0.33
       to 1.15 V (fast), 0.46 to 1.11 V (tt), 0.49 to 1.04 V (slow_hot) and
       0.41 to 1.19 V (fast_cold), below 1.32 V and below each corner's rail
       peak, which the rows judge. Tried at tt and not kept: 0.5 pF or 2 pF
       from N2 to VSS (starts at 950 or 1050 ns, 0.52 to 1.18 or 0.74 to
       1.23 V), a weak PMOS from VDD to N1 gated by N2 (from 900 ns, 0.45 to
       0.97 V), 5 pF or 20 pF of MIM on VDD (starts earlier), 0.2 pF from N1
       to VSS (trigger too slow, rail peak 4.37 V). A 1 nF chip rail still
       swings (0.56 to 0.90 V up to 1 us), only slower. The drawn clamp
       swings alike at tt, 0.48 to 1.08 V after 500 ns from 755 ns, and
       run to 3 us it stops near 1.3 us and settles at 1.1 V. Tried on the
       drawn clamp and not kept: twice the detector's time constant (strips
       of 120 um) releases the clamp once the tail has died away, and the
       rail then moves at most 3 mV/ns, but a 10 us supply ramp at fast
       draws 3.37 mA, over the 1 mA row (``doc/failures.rst``).
     - bench hbm at every corner (rail read from each corner's
       ``hbm_pad.dat`` after 500 ns); the trials were scratch copies of the
       bench with the clamp's inner nodes saved, not kept; the drawn clamp's
       trial was a scratch copy of the hbm bench at tt run to 3 us and of the
       ramp bench at fast, both with the extracted clamp, not kept
   * - 20
     - Both drivers conduct together on each edge. On a falling edge the
       pull-up's gates cross VDD/2 88 ps (fast) to 197 ps (slow_hot) after
       the pull-down's. At tt into 3 pF and 50 ohm both rails carry current
       for about 100 ps, at most 4.5 mA on a fall and 3.6 mA on a rise
       (taken as the smaller of the two rail currents, so an upper bound).
     - minor
     - None. About 0.4 pC per edge adds some 0.2 mA at 800 Mb/s, inside the
       4.24 mA of the VDD current row (limit 20 mA). The model carries the
       lag, and a break-before-make pre-driver belongs with the
       slew-rate-controlled pre-driver of later work.
     - bench model at every corner (``lag_fall_ps``); the rail currents were
       read in a scratch copy of the ``make model-loads`` deck at tt, not kept
   * - 21
     - The leakage stretch goal of 5 uA is missed at fast: 9.16 uA, 5.65 uA
       of it through the clamp NMOS, on the schematic clamp when the trial
       ran; 9.15 uA with 5.98 uA in the clamp cell on the extracted clamp
       (bench leakage in the CI run of the datasheet's results).
     - minor
     - Tried and not kept: two 2000 um NMOS in series with a three times
       wider inverter chain gave 6.12 uA, but a rail of 1.76 V and a
       receiver gate of 2.53 V at slow_hot against 1.54 and 2.39 V for the
       single device, with 3.3 times its channel width
       (``doc/failures.rst``). The single 1200 um device stayed, and the
       stretch goal stays open. The clamp was later doubled to 2400 um for
       500 V CDM (finding D1's runs, datasheet's ESD protection), which
       takes the leakage to 15.62 uA, 11.91 uA of it in the clamp cell.
     - benches leakage and ramp at fast and hbm at slow_hot and fast on a
       scratch copy of the clamp's schematic, not kept
   * - C1
     - Calibration holds only at the temperature where it ran. At a fixed
       code the extracted stage gives 40.1/39.7 ohm at 0 C and 44.4/48.0 ohm
       at 100 C (ss, 1.08 V, codes 23/23), and 39.2/40.3 ohm at 100 C and
       35.8/33.5 ohm at 0 C (ff, 1.32 V, codes 18/19). Only RST_N restarts
       the search, which drops both drivers to the half unit for 28 cycles.
     - serious
     - CAL_REQ runs both searches again into shadow codes while the live
       codes drive; both live codes load together on the fifth rising CLK
       edge after OE falls, so with the drivers off when OE stays low six
       cycles or more. The synchronised OE lags the pin by up to two cycles,
       so a search that ends within two cycles after OE rises still loads
       while the pad drives. RST_N is synchronised to CLK by two flops.
       After a supply step across the range the recalibration gives
       40.39/40.06 ohm (slow) and 40.47/39.85 ohm (fast) with no code change
       while OE is high at the bench's OE timing. The pull-down drifts 0.17
       to 0.21 %/C; at 1 C/s a request every 26 s keeps the highest
       calibration of our runs (41.52 ohm, mismatch at slow) in the window
       (datasheet).
     - bench recalibration at slow and fast (rows recalibration_pullup,
       recalibration_pulldown, recalibration_oe_high); ``make drift``
       (``doc/drift.txt``); bench logic (requests during power-up, while OE
       is high, back to back, reset mid-recalibration); planted fault
       live_codes_oe_high
   * - C2
     - On an idle terminated bus PAD rests at 0.6 V, the receiver's trip
       point. The receiver draws 50 uA at tt and 197 uA at ff, 1.32 V, 100 C,
       with DOUT at 0.58 V.
     - serious
     - IE turns the receiver's input stage off (a series NMOS and a PMOS
       that holds the stage's output high) and holds DOUT low. The leakage
       bench parks PAD at VDD/2 with IE low inside the worst case of its row,
       and then turns IE on. At fast the pad then draws 8.28 uA at VDD/2
       with IE low and DOUT at 6 uV, and the receiver 74.6 uA with IE high.
     - bench leakage at fast (``mid_ua``, ``rx_on_ua``, ``dout_off_v``);
       planted fault rx_enable_left_out
   * - C3
     - The replica to driver ratio rests on the model's identity: the
       replicas are single fingers in an undrawn cell.
     - serious
     - The replica arrays are drawn as escal_zq_rep in the driver's finger
       width, length, orientation and strip, with binary legs in mirror
       pairs and dummy fingers, and the comparator's input pair as
       escal_cmp_pair, eight units in common centroid with dummy units. Every
       bench that calibrates simulates their extraction, with the ZQ
       protection, the input mux and the comparator's latch. The kit's MOS model has no layout
       stress terms, so the ratio still reads 0.000 % between the extracted
       blocks: what the drawing settles is the geometry, not a figure the
       kit can show. The comparator's latch and clock are drawn as
       escal_cmp_latch, each matched pair mirrored about the cell's centre,
       where the XM and XP, and OUTM and OUTP lines change places, so that
       both sides see the same length and neighbours. The SR latch after
       the output buffers sits beyond the right half, where no match is
       needed.
     - ``signoff run signoff/escal_zq_rep.toml`` (DRC, LVS, conductance
       steps, planted fault rep_finger_strip_left_out),
       ``signoff/escal_cmp_pair.toml`` (input capacitance difference,
       planted fault pair_unit_swapped) and
       ``signoff/escal_cmp_latch.toml`` (decision delay, planted fault
       latch_pmos_gates_uncrossed); bench ratio at tt,
       slow and fast; bench calibration at tt and slow, and again at
       tt and slow with the drawn latch; planted fault
       pd_replica_half_width
   * - C4
     - The model has no DOUT and its load is a set of parameters, so it
       cannot sit on a bus, and its rows compare leg conductances fitted on
       the same deck.
     - minor
     - The model gains IE, DOUT from the receiver's threshold fitted at each
       corner, CAL_REQ through the same controller in ``model/escal_model.sv``,
       and a load given by the bench as a Thevenin pair plus capacitance.
       A row of our own compares its edges with the transistors' into 1 pF
       open, a load that the fit never sees.
     - bench model at every corner (row model_edges)
   * - C5
     - Our script for LU.b and the wide-metal spaces duplicated the
       sign-off's DRC, which runs them from the kit deck, and the two
       'tool:' rows claimed a fault that the sign-off does not have.
     - minor
     - The script, its tests and cases, its make target, its bench and rows
       and both pending rows are removed. The README lists the rules that
       the sign-off's DRC ran with their errors.
     - ``signoff run signoff/escal_out.toml`` (drc, ``front.log`` and
       ``back.log``)
   * - C6
     - The detector's time constant is about 1 us and only a 10 us supply
       ramp was run. Each 1 % of VDD of VREF error moves the calibrated
       pull-down by about 4 %, and neither is in the datasheet.
     - minor
     - The ramp bench also runs 3 us, 1 us and 100 ns ramps at fast, and
       the datasheet gives their clamp current and the VREF accuracy that
       the window allows.
     - bench ramp at fast (``clamp_peak_3us_ma``, ``clamp_peak_1us_ma``,
       ``clamp_peak_100ns_ma``); the VREF figure from the model's equation
       with the calibrated codes of every corner
   * - D1
     - At +2 kV on PAD at slow_hot the rail and the receiver gate pass, but
       PAD reaches 3.78 V across the output NMOS's gate oxide, ZQ's pin peak
       is not measured, and each primary diode has 246 contacts and 8.2 um
       of Metal2 on the pad side against the 400 contacts and 12 um of the
       ESD integration rules (Tables 2 and 3).
     - serious
     - Both primary diodes on PAD and ZQ are 80 fingers of 3.36 um with two
       contact columns a drain: 800 contacts, 320 via1, Metal1 26.4 um and
       Metal2 14.2 um (PAD) or 12.0 um (ZQ). Rows of our own hold PAD and ZQ
       at most 3.8 V at 1 kV at every corner and at 2 kV at slow_hot
       (PAD 2.10 to 2.37 V at 1 kV and 2.95 V at 2 kV, ZQ 2.10 to 2.39 V and
       2.96 V, with the clamp doubled for CDM), and the pin capacitance under 2.3 pF on PAD (DDR3-1600's
       CIO) and 3 pF on ZQ: 1.65 to 1.75 pF and 1.23 to 1.33 pF with the
       0.2 pF bond pad.
     - ``make layout`` (contact, via and width figures, stops below the
       tables); bench hbm (rows hbm_pad_pin, hbm_zq_pin, hbm_2kv_pad_pin,
       hbm_2kv_zq_pin); bench capacitance at every corner; planted fault
       zq_primary_strap_left_off (LVS of ``signoff/escal_zq_esd.toml``)
   * - D2
     - HBM runs from each pin to VSS only, while JEDEC's test pairs each
       signal pin with each supply.
     - minor
     - The hbm bench takes the pin pair as a parameter (pair = 1 returns
       the tester to VDD with VSS floating), and rows of our own judge the
       rail, gate and pin at 1 kV at every corner and at 2 kV at slow_hot
       for both pins (worst pin 2.29 V at 1 kV, 2.91 V at 2 kV).
     - bench hbm with pair = 1 at every corner and with kv = 2 at slow_hot
       (rows hbm_vdd_* and hbm_2kv_vdd_*)
   * - D3
     - The flow's constraints gave the comparator 3.0 ns where the latch row
       allows 4.5 ns, and CMP_HI was taken on the falling CLK edge.
     - serious
     - cmp_hi is constrained at 4.79 ns, the latch row plus the clock gate's
       0.29 ns from the kit's slow Liberty. With the falling edge that left
       negative setup slack, so CMP_HI is now taken on the rising edge a
       whole cycle after the comparator's edge, and DONE stays at 30
       cycles. The setup slack on cmp_hi is 3.81 ns at the slow corner and
       the worst slack of the block 0.167 / 0.101 ns (hold, slow / fast).
       The datasheet asks for a CLK duty cycle of 45 to 55 %.
     - bench flow (rows flow_slack_slow, flow_slack_fast); planted fault
       cmp_hi_sampled_on_falling_edge
   * - D4
     - A replica finger was one half of a two-finger diffusion with its drain
       at the diffusion's end and its strips in arrays of two, while a driver
       unit is one six-finger diffusion whose strips come in arrays of six,
       and the half finger was 0.33 um wide against the driver's half unit of
       3 x 0.65 um. The distance from gate to diffusion edge shifts current by
       a few percent on silicon, with opposite sign for NMOS and PMOS, and
       calibration would copy that into the driver.
     - serious
     - escal_zq_rep is redrawn as nine six-finger diffusions a row in the
       driver's 5.88 um slot, with the unit's finger order, 0.68 um pitch and
       six strips at 0.98 um. Each drain carries one leg, so the two fingers
       on an inner drain share a gate line. Dummy gates with gate, drain and
       strip on the rail fill the rest, and a dummy diffusion closes each row.
       Five of the 15 fingers in each half row sit at a diffusion end, as two
       of a unit's six do. The half finger is a sixth of the half unit
       (0.325 um, drawn 0.33 um, into two strips in series) at the end of a
       six-finger diffusion. The leaf cells escal_pd_rep_pair and
       escal_pu_rep_pair hold two fingers on one drain, and the generated
       netlist lists the dummies. The kit's MOS model has no stress terms, so
       the ratio still reads 0.000 % (half finger -0.26 % at tt).
     - ``signoff run signoff/escal_zq_rep.toml`` (DRC, LVS, conductance steps
       1.000 at tt, slow and fast, planted fault rep_finger_strip_left_out
       caught by LVS); bench ratio at tt, slow and fast; bench calibration
       at tt (codes 19 / 19, 41.05 / 40.33 ohm, as before); the README's
       side-by-side geometry table
   * - D5
     - The extracted rppd devices kept the kit's postsim=0, so the model
       added each strip's body capacitance and ``layout/extract.tcl`` added
       Magic's again.
     - minor
     - The extraction drops Magic's body capacitance from every rppd strip
       to its substrate (156.5 fF in escal_out) and leaves it to the kit's
       model. The pad's capacitance fell from 1.840 to 1.697 pF at tt, and
       the eye at 800 Mb/s opened from 99.9922 to 99.9939 % of swing
       (1.2 Gb/s: 99.5426 to 99.6106 %), both against a scratch copy of each
       bench with escal_out extracted by the earlier script. Parallel
       strips of one resistor are also merged into one device with m, which
       the kit's model scales in its mismatch, and the calibration bench
       runs in about two thirds of its time.
     - bench capacitance and bench eye at tt; ``make pex`` prints
       body_substrate_ff_dropped
   * - D6
     - CMPCLK was an and2 of CLK and CAL_EN, so the comparator saw a runt
       pulse at each start and end of calibration, and DONE rose half a
       cycle before the power-up codes loaded.
     - minor
     - CMPCLK comes from the kit's latch-based clock gate sg13g2_lgcp_1 in
       ``circuits/escal_cmpclk.spice``: every pulse is a whole high phase,
       4.963 to 4.983 ns, five in a calibration window. DONE rises on the
       edge that loads the power-up codes.
     - bench cmpclk at every corner (rows cmpclk_narrowest, cmpclk_pulses);
       bench logic; planted faults cmpclk_and_gate and done_before_load
   * - D7
     - model_recalibration passed a request that changed nothing, and the
       live codes sampled OE on falling CLK edges without a synchroniser.
     - minor
     - The logic bench runs the model's recalibration across four
       temperature steps, slow to slow_hot and back, fast to fast_cold and
       back, where its codes must move to the transistors' codes of the
       new corner within one code (PU / PD 22 / 22 to 25 / 27 from slow to
       slow_hot, 18 / 19 to 16 / 16 from fast to fast_cold).
       OE passes a two-flop synchroniser and a load waits for three idle
       samples, and the datasheet gives the idle periods that a pending
       load needs.
     - bench logic (row model_recalibration on temperature_steps_failed,
       row logic_bench); planted faults recal_load_keeps_codes and
       oe_synchroniser_bypassed
