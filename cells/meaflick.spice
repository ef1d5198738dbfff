* leaf cells drv, core, bias and buf come from their own files, which every bench receives from signoff

.subckt meaflick DATA EN READY BAND1 BAND0 LP LN OUTP OUTN VDD VSS
Xdrv DATA READY EN BAND1 BAND0 LVL IDLY A AB B BB BUF_EN S0 S1 VDD VSS drv
Xbias EN IREF IBUF ILVL IDLY VDD VSS bias
Xcore LP LN A AB B BB S0 S1 IREF ILVL LVL VDD VSS core
Xbuf LP LN BUF_EN IBUF OUTP OUTN VDD VSS buf

* wire loads until extraction
cw_a A VSS 10f
cw_ab AB VSS 10f
cw_b B VSS 10f
cw_bb BB VSS 5f
cw_buf_en BUF_EN VSS 10f
cw_s0 S0 VSS 5f
cw_s1 S1 VSS 5f
cw_iref IREF VSS 10f
cw_ibuf IBUF VSS 10f
cw_ilvl ILVL VSS 10f
cw_idly IDLY VSS 10f
cw_lvl LVL VSS 10f
cw_lp LP VSS 10f
cw_ln LN VSS 10f
.ends meaflick
