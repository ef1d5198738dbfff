.include pair.spice
.include tail.spice
.include level.spice

* no wire loads here, because every sign-off run extracts the drawn core
.subckt core LP LN A AB B BB S0 S1 IREF ILVL LVL VDD VSS
Xpair LP LN S0 S1 tail_node top_node VDD VSS pair
Xtail LP LN A AB B BB S0 S1 IREF ILVL LVL tail_node top_node VDD VSS tail
Xlevel LP LN A AB B S0 S1 ILVL IREF LVL VDD VSS level

.ends core
