.include pair.spice
.include tail.spice
.include level.spice

.subckt core LP LN A AB B BB S0 S1 IREF ILVL VDD VSS
Xpair LP LN S0 S1 tail_node top_node VDD VSS pair
Xtail LP LN A AB B BB S0 S1 IREF tail_node top_node VDD VSS tail
Xlevel LP LN A AB S0 S1 ILVL IREF VDD VSS level

* wire loads until extraction
cw_lp LP VSS 150f
cw_ln LN VSS 150f
* estimated tank wiring until extraction, from a first extraction of the drawn core
cw_lpln LP LN 60f
cw_tail tail_node VSS 5f
cw_top top_node VSS 5f
cw_a A VSS 10f
cw_ab AB VSS 10f
cw_b B VSS 10f
cw_bb BB VSS 5f
.ends core
