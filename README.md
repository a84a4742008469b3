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
                    DOUT <-- escal_rx <-- 500 ohm <---------+
  escal_clamp: RC detector, inverters, wide NMOS from VDD to VSS

  ZQ --+-- escal_zq_esd -- escal_zq: PD replica at ZQ (trial code)    240 ohm ZQ to VDD
       |                  PU replica over a PD replica copy -> MID
       +--- mux (SEL_PU) ---> escal_cmp (StrongARM, SR latch) <--- VREF (VDD/2)
                                   | CMP_HI       ^ CLK 100 MHz, gated by CAL_EN
  escal_ctrl: power-up, SAR on PD, then SAR on PU -> PU[4:0], PD[4:0], DONE
```

## Results

The figures below come from the schematics (xschem leaf cells and the SPICE
levels above, with estimated wire loads), simulated by
`signoff run signoff/escal.toml` on the current tree.
No layout has been drawn yet, so no figure is from an extracted netlist.

| Row | Limit | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| calibrated pull-up (ohm) | 36 to 44 | 39.06 | 41.84 | 39.25 | 40.94 | 37.87 |
| calibrated pull-down (ohm) | 36 to 44 | 40.33 | 41.44 | 40.34 | 41.00 | 39.54 |
| PU / PD code chosen | | 20 / 19 | 22 / 22 | 18 / 19 | 25 / 27 | 17 / 16 |
| cycles from reset release to done | at most 40 | 28 | 28 | 28 | 28 | 28 |
| eye height at 800 Mb/s (% of swing) | at least 50 | 99.999 | 99.98 | 100.0 | 99.95 | 100.0 |
| eye height at 1.2 Gb/s (% of swing) | stretch, at least 50 | 99.79 | 98.49 | 99.88 | 98.46 | 99.93 |
| receive errors at 800 Mb/s (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| VDD current at 800 Mb/s (mA) | at most 20 | 4.37 | | | | |
| HBM, rail peak (V) | at most 3.0 | 1.39 | 1.54 | 1.27 | 1.54 | 1.26 |
| HBM, receiver gate peak (V) | at most 3.8 | 2.26 | 2.39 | 2.12 | 2.39 | 2.16 |
| HBM on ZQ, rail peak (V) | at most 3.0 | 1.46 | 1.58 | 1.41 | 1.68 | 1.35 |
| HBM on ZQ, comparator input peak (V) | at most 3.8 | 2.36 | 2.49 | 2.23 | 2.50 | 2.25 |
| ramp, clamp current peak (mA) | at most 1 | | | 0.0057 | | |
| leakage, tri-stated (uA) | at most 50 (stretch 5) | | | 9.15 | | |
| mismatch run, samples in window | at least 19 of 20 | | 20 of 20 | | | |
| controller outputs unknown after reset (Icarus) | 0 | 0 | | | | |

The calibration bench runs the search on the whole IP and then holds PAD at
VDD/2 through a 0.5 ohm source while the pad drives high and then low.
The HBM rows give the larger magnitude of the +1 kV and -1 kV pulses. The PAD
rows stand in `signoff/pending`, because the unpowered deck has no supply and
the locked rows carry no reason that says so. Their figures above are printed
by the same hbm runs that judge the ZQ rows. On PAD
the worst ballast strip carries 0.15 mA at tt, because the primary diodes take
the pulse. Figures of the rows not met yet are listed in `signoff/pending`.

### Run times

Single runs on one thread, with other runs sharing the machine:

| Run | Time |
|---|---|
| calibration bench, tt (`make`) | 3.5 min |
| eye bench, slow | 7.2 min |
| whole `signoff run`, 8 cores | 17 min |
| CI (`.ci/run` on a fresh clone, 8 cores) | 21 min |

The eye bench is the longest single run, so its time limit in
`signoff/escal.toml` is 15 minutes, about twice the timed run.

## Commands

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its
Icarus co-simulation library, xschem, Icarus Verilog, tclsh with tcllib, and
`signoff`, the sign-off command installed on this machine.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the controller, then runs the calibration at the typical corner and prints the codes and impedances |
| `make test` | runs the tcltest checks of the measurement scripts and `signoff run` on every configuration in `signoff/` |

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` on its last line
is signed off. `SIGNOFF OPEN` means that everything that failed is still listed
in `signoff/pending`, which CI prints.

## Sources

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: xschem leaf cells (`.sch`) and the SPICE levels above (`.spice`) |
| `rtl/` | the calibration controller and its co-simulation wrapper |
| `benches/` | ngspice decks, the d_cosim wrapper subcircuit and the controller's reset test |
| `tools/` | measurement scripts (impedance, eye, PRBS7) and the scripts that type out regular circuits |
| `tests/` | tcltest checks of the measurement scripts |
| `signoff/` | the locked limits, the project's configuration and the list of open items |
| `doc/` | design review and design failures |

Some circuit files are typed out by a script, which is committed beside
them: `escal_out.spice` (`tools/gen_out.tcl`), `escal_zq.spice`
(`tools/gen_zq.tcl`), the driver, replica and pre-driver schematics
(`tools/gen_leaf.tcl`) and `escal_cmp.sch` (`tools/gen_cmp.py`). The
Makefile regenerates the two SPICE levels. The clamp schematic was typed out
once by a script that is not kept, and is edited as a schematic since.
