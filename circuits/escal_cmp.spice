* escal_cmp: StrongARM comparator with an SR latch, around its drawn input pair
.subckt escal_cmp CLK INP INN CMP_HI VDD VSS

* input pair
xpair INP INN XM XP TAIL VSS escal_cmp_pair

* regeneration: wide NMOS for matching, short enough to regenerate fast
XM3 OUTM OUTP XM VSS sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XM4 OUTP OUTM XP VSS sg13_lv_nmos w=8u l=0.5u ng=4 m=1
* weak PMOS latch keeps its offset share small
XM5 OUTM OUTP VDD VDD sg13_lv_pmos w=2u l=0.4u ng=2 m=1
XM6 OUTP OUTM VDD VDD sg13_lv_pmos w=2u l=0.4u ng=2 m=1

* precharge: small, to limit feedthrough; XM and XP reset within the low phase
XM7 OUTM CKP VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XM8 OUTP CKP VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XM9 XM CKP VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XM10 XP CKP VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1

* tail, its current limited so the pair integrates longer
XM11 TAIL CKT VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* clock phases
* The tail follows the precharge clock by two inverters, so the precharge
* devices are off before the pair draws current. Their mismatch would
* otherwise add a few mV of offset. The tail gate rises slowly on purpose:
* the pair pulls both inputs down by about 80 mV as it turns on, and the ZQ,
* MID and VREF paths only follow that dip alike if it is slow. A fast edge
* left 7 mV of offset at ss.
XM12 CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM13 CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* drive four precharge gates
XM14 CKP CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM15 CKP CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* delay stage
XM16 CKD CKP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM17 CKD CKP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* weak PMOS, so the tail turns on over about 1 ns
XM18 CKT CKD VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1 m=1
XM19 CKT CKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* output buffers
* The latch load depends on its state and made the StrongARM favour the
* previous decision, so inverters isolate OUTM and OUTP from it. Their low
* threshold (weak pull-up, strong pull-down) ignores the dip that both
* outputs share early in the evaluation, which held CMP_HI back.
XM20 SM OUTM VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XM21 SM OUTM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM22 SP OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XM23 SP OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* drive two latch gates each
XM24 SN SM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 SN SM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM26 RN SP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM27 RN SP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* NAND SR latch: CMP_HI holds the last decision while CLK is low, and
* drives the output load
XM28 CMP_HI SN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM29 CMP_HI QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM30 CMP_HI SN NS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM31 NS QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM32 QB RN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM33 QB CMP_HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM34 QB RN NR VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM35 NR CMP_HI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends escal_cmp
