* preamp, trim dac on the preamp outputs, strongarm latch on the same nodes
.subckt comparator inp inn clk outp outn done ibias iref code4 code3 code2 code1 code0 half shiftp shiftn mod ln VDD VSS
xpre inp inn pp pn ibias mod ln VDD VSS preamp
xtrim pp pn code4 code3 code2 code1 code0 half shiftp shiftn iref mod ln VDD VSS trim_dac
xlatch clk pp pn outp outn done VDD VSS strongarm
.ends comparator
