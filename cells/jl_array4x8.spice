* jl_array4x8 schematic
* Eight jl_slice4 bit slices; a write row makes WCK[w] and WCKN[w] from WPH and WSEL[w]
* through a kit NAND2 and a jl_clkbuf_2, and a read row makes RS[k] and RSN[k] from RA[k]
* through a jl_clkbuf_4 (RS[0]) and a jl_clkbuf_2 (RS[1]).
.subckt jl_array4x8 WD[0] WD[1] WD[2] WD[3] WD[4] WD[5] WD[6] WD[7]
+ WSEL[0] WSEL[1] WSEL[2] WSEL[3] WPH RA[0] RA[1]
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS
xgate0 g0 WPH WSEL[0] VDD VSS sg13g2_nand2_1
xwck0 g0 WCKN[0] WCK[0] VDD VSS jl_clkbuf_2
xgate1 g1 WPH WSEL[1] VDD VSS sg13g2_nand2_1
xwck1 g1 WCKN[1] WCK[1] VDD VSS jl_clkbuf_2
xgate2 g2 WPH WSEL[2] VDD VSS sg13g2_nand2_1
xwck2 g2 WCKN[2] WCK[2] VDD VSS jl_clkbuf_2
xgate3 g3 WPH WSEL[3] VDD VSS sg13g2_nand2_1
xwck3 g3 WCKN[3] WCK[3] VDD VSS jl_clkbuf_2
xrs0 RA[0] RS[0] RSN[0] VDD VSS jl_clkbuf_4
xrs1 RA[1] RS[1] RSN[1] VDD VSS jl_clkbuf_2
xbit0 WD[0] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[0] VDD VSS jl_slice4
xbit1 WD[1] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[1] VDD VSS jl_slice4
xbit2 WD[2] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[2] VDD VSS jl_slice4
xbit3 WD[3] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[3] VDD VSS jl_slice4
xbit4 WD[4] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[4] VDD VSS jl_slice4
xbit5 WD[5] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[5] VDD VSS jl_slice4
xbit6 WD[6] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[6] VDD VSS jl_slice4
xbit7 WD[7] WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q[7] VDD VSS jl_slice4
.ends jl_array4x8
