* two comparators on the same top plates, a with the positive shift and b with the negative one
* every instance is its own, so the pair can be drawn common-centroid
.subckt cmp_pair inp inn latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ ibias_a ibias_b iref_a iref_b da db winb done_a done_b VDD VSS
xa inp inn latch_a da da_n done_a ibias_a iref_a code_a4 code_a3 code_a2 code_a1 code_a0 half_a
+ shift_a VSS mod_a ln_a VDD VSS comparator
xb inp inn latch_b db db_n done_b ibias_b iref_b code_b4 code_b3 code_b2 code_b1 code_b0 half_b
+ VSS shift_b mod_b ln_b VDD VSS comparator
xrace done_a done_b winb VDD VSS race
.ends cmp_pair
