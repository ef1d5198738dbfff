.subckt bias EN IREF IBUF ILVL IDLY VDD VSS

* enable inverter
* minimum size, static current only in transition
XMPEN en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 2.5 uA a branch, nbias 0.63 V, pbias 1.05 V, ncas 0.82 V, nres 0.10 V
* lvt like the oscillator pair, W/L 0.63 for about 0.2 V overdrive (strong inversion)
XMN1 beta_m1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cascode, holds beta_m1 at 0.22 V so both branches see the same drain voltage
XMN1C nbias ncas beta_m1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times XMN1
XMN2 beta_m2 nbias nres VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode, removes the supply from the drain of XMN2 (lvt output conductance is 8 %/V)
XMN2C pbias ncas beta_m2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 41 kohm, wide for the least poly CD sensitivity, so gm tracks this resistor alone
XRB1 nres beta_r1 VSS sky130_fd_pr__res_high_po w=1.41 l=41.05
XRB2 beta_r1 beta_r2 VSS sky130_fd_pr__res_high_po w=1.41 l=41.05
XRB3 beta_r2 beta_r3 VSS sky130_fd_pr__res_high_po w=1.41 l=41.05
XRB4 beta_r3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.05
* lvt for headroom, vsg 0.76 V; 3 um long, since the drain of XMP1 sees the whole supply
XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 ad=1.088 as=1.088 pd=8.08 ps=8.08
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 ad=1.088 as=1.088 pd=8.08 ps=8.08
* gate line decoupling, about 0.3 pF
XCPB VDD pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias, 0.6 uA
* quarter of XMP2
XMPCB ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=3 ad=0.273 as=0.273 pd=2.46 ps=2.46
* long diode, so ncas sits 0.2 V above nbias
XMNCB ncas ncas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* iref output, 20 uA, iref_m 1.22 V
* eight times XMP2
XMPREF iref_m pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* cascode, holds about 0.55 V across XMPREF for any IREF node from 0.45 to 0.8 V
XMPRK IREF pcas iref_m VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* beta multiplier start-up
* start_beta is preset high while EN is low and rides the supply ramp on its capacitor,
* so the kick path pulls pbias down until nbias rises; no current once running
XMPSB start_beta EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSB start_beta nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSB start_beta VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* long, limits the kick current
XMNKB pbias start_beta kick_beta VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNEB kick_beta EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ptat loop, 1 uA a branch, ptat_n 1.14 V, ptat_p 1.24 V, delta V_BE 84 mV across 82 kohm
* nmos bodies are tied to their sources (isolated p-well) to gain 0.1 V of headroom at ss_cold
XMN3 ptat_n ptat_n vbe_unit vbe_unit sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4 ptat_p ptat_n ptat_res ptat_res sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak inversion, vsg 0.56 V
XMP3 ptat_n ptat_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP4 ptat_p ptat_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 1 to 24 emitter area, the ratio sits at the centre of a 5 by 5 array
XQ1 VSS VSS vbe_unit sky130_fd_pr__pnp_05v5_W3p40L3p40
* narrow poly, its CD tracks the mos corner and halves the resistor spread
XRP1 ptat_res ptat_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=40.2
XRP2 ptat_r1 vbe_array VSS sky130_fd_pr__res_high_po w=0.35 l=40.2
XQ2A VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2I VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2J VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2K VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2L VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2M VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2N VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2O VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2P VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2Q VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2R VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2S VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2T VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2U VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2V VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2W VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2X VSS VSS vbe_array sky130_fd_pr__pnp_05v5_W3p40L3p40
* gate line decoupling, 0.13 pF; more slows the start-up past 1 us
XCPP ptat_p VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ptat loop start-up
* the kick sinks a copy of the beta multiplier current, so the overshoot stays bounded
XMPSP start_ptat EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSP start_ptat ptat_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSP start_ptat VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMNKP ptat_p start_ptat kick_ptat VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 4 uA sink, 1.6 times XMN1
XMNEP kick_ptat nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbe loop, 1.9 uA a branch, vbe_n 1.10 V, vbe_p 1.24 V, V_BE 0.64 V across 340 kohm
* bodies tied to sources as in the ptat loop
XMN6 vbe_n vbe_n vbe_ref vbe_ref sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN7 vbe_p vbe_n vbe_res vbe_res sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* weak inversion, vsg 0.56 V
XMP6 vbe_n vbe_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP7 vbe_p vbe_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* eight emitters, lower V_BE for headroom at ss_cold
XQ3A VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3B VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3C VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3D VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3E VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3F VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3G VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3H VSS VSS vbe_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
* narrow poly as XRP1
XRC1 vbe_res vbe_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC2 vbe_r1 vbe_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC3 vbe_r2 vbe_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC4 vbe_r3 vbe_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC5 vbe_r4 vbe_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC6 vbe_r5 vbe_r6 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC7 vbe_r6 vbe_r7 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC8 vbe_r7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
* gate line decoupling, 0.13 pF
XCPV vbe_p VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* vbe loop start-up
XMPSV start_vbe EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSV start_vbe vbe_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSV start_vbe VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMNKV vbe_p start_vbe kick_vbe VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 6 uA sink, the vbe gate line carries twice the capacitance of the ptat line
XMNEV kick_vbe nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ibuf output, 3 uA ptat plus 7 uA V_BE/R, ibuf_m 1.22 V
* ptat share 0.3 holds the locked corners within 10 %; a flat current would not
XMPBP ibuf_m ptat_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.64 l=4 ad=10.336 as=10.336 pd=71.86 ps=71.86
XMPBC ibuf_m vbe_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=87.36 l=4 ad=25.334 as=25.334 pd=175.3 ps=175.3
* cascode, hides the output drain junctions and conductance from the supply ripple
XMPBK IBUF pcas ibuf_m VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ilvl and idly outputs, half of ibuf (5 uA) split by the cascodes into 4 uA for the core (top mirror,
* level reference, kick) and 1 uA for drv's burst-end delay, ilvl_m 1.22 V
* one half-size copy, because a full copy doubles the gate lines' capacitance and the settling time
XMPLP ilvl_m ptat_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.82 l=4 ad=5.168 as=5.168 pd=36.22 ps=36.22
XMPLC ilvl_m vbe_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=43.68 l=4 ad=12.667 as=12.667 pd=87.94 ps=87.94
XMPLK ILVL pcas ilvl_m VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPDK IDLY pcas ilvl_m VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output cascode bias, 0.84 uA, pcas 0.59 V
* long diode, so pcas sits 0.65 V below the output gate lines
XMPCS pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNCS pcas nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCPK pcas VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* power-down
XMPOB pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOB nbias en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOC ncas en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPOP ptat_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNON ptat_n en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPOV vbe_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOV vbe_n en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output clamps, so the consumers' mirrors are off
XMNOR IREF en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOI IBUF en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOL ILVL en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOD IDLY en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_en_b en_b VSS 5f
cw_nbias nbias VSS 5f
cw_pbias pbias VSS 5f
cw_ncas ncas VSS 5f
cw_nres nres VSS 5f
cw_beta_m1 beta_m1 VSS 5f
cw_beta_m2 beta_m2 VSS 5f
cw_beta_r1 beta_r1 VSS 5f
cw_beta_r2 beta_r2 VSS 5f
cw_beta_r3 beta_r3 VSS 5f
cw_iref_m iref_m VSS 5f
cw_start_beta start_beta VSS 5f
cw_kick_beta kick_beta VSS 5f
cw_ptat_n ptat_n VSS 5f
cw_ptat_p ptat_p VSS 5f
cw_vbe_unit vbe_unit VSS 5f
cw_ptat_res ptat_res VSS 5f
cw_ptat_r1 ptat_r1 VSS 5f
cw_vbe_array vbe_array VSS 5f
cw_start_ptat start_ptat VSS 5f
cw_kick_ptat kick_ptat VSS 5f
cw_vbe_n vbe_n VSS 5f
cw_vbe_p vbe_p VSS 5f
cw_vbe_ref vbe_ref VSS 5f
cw_vbe_res vbe_res VSS 5f
cw_vbe_r1 vbe_r1 VSS 5f
cw_vbe_r2 vbe_r2 VSS 5f
cw_vbe_r3 vbe_r3 VSS 5f
cw_vbe_r4 vbe_r4 VSS 5f
cw_vbe_r5 vbe_r5 VSS 5f
cw_vbe_r6 vbe_r6 VSS 5f
cw_vbe_r7 vbe_r7 VSS 5f
cw_start_vbe start_vbe VSS 5f
cw_kick_vbe kick_vbe VSS 5f
cw_ibuf_m ibuf_m VSS 5f
cw_ilvl_m ilvl_m VSS 5f
cw_pcas pcas VSS 5f

.ends bias
