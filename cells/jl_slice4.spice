* jl_slice4 schematic
* One bit of four words: data buffer, four restored latches, a two-stage
* selector tree and an output inverter, so that Q equals the stored bit.

.subckt jl_slice4_buf1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ends jl_slice4_buf1

.subckt jl_slice4_buf2 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends jl_slice4_buf2

.subckt jl_slice4_out A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends jl_slice4_out

.subckt jl_slice4 WD WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3]
+ RS[0] RS[1] RSN[0] RSN[1] Q VDD VSS
xbuf1 WD wdn VDD VSS jl_slice4_buf1
xbuf2 wdn DL VDD VSS jl_slice4_buf2
xword0 DL WCK[0] WCKN[0] qn0 VDD VSS jl_tglatchr_1
xword1 DL WCK[1] WCKN[1] qn1 VDD VSS jl_tglatchr_1
xword2 DL WCK[2] WCKN[2] qn2 VDD VSS jl_tglatchr_1
xword3 DL WCK[3] WCKN[3] qn3 VDD VSS jl_tglatchr_1
xsel0_0 qn0 qn1 RS[0] RSN[0] s0_0 VDD VSS jl_tgsel_1
xsel0_1 qn2 qn3 RS[0] RSN[0] s0_1 VDD VSS jl_tgsel_1
xsel1_0 s0_0 s0_1 RS[1] RSN[1] s1_0 VDD VSS jl_tgsel_1
xout0 s1_0 Q VDD VSS jl_slice4_out
.ends jl_slice4
