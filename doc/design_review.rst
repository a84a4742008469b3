Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification, its locked limits and the plan. A second reading of the plan later
added findings 10 and 11. Each finding below names its failing case, how serious it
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
     - model bench at every corner and the recorded code comparison; the model
       is not built yet, so both stand in ``signoff/pending``
   * - 2
     - 1.0 ohm of rail bus (the ESD integration rules' limit) drops 1.34 V at
       +1 kV, so rail and receiver gate miss.
     - serious
     - At most 0.2 ohm per rail between primary diodes and clamp, carried in
       ``escal_pad`` as an estimated wire resistance. The layout script will
       check the drawn bus.
     - hbm bench at tt, with the 0.2 ohm wires in ``escal_pad``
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
     - model bench, not built yet: listed in ``signoff/pending`` with this rule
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
