* escal_cmp: StrongARM comparator with an SR latch, around its drawn input pair
.subckt escal_cmp CLK INP INN CMP_HI VDD VSS
xpair INP INN XM XP TAIL VSS escal_cmp_pair
xlatch CLK XM XP TAIL CMP_HI VDD VSS escal_cmp_latch
.ends escal_cmp
