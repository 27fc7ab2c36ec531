* jl_tgsel_1 schematic
* Two transmission gates with a common output: Y = S ? A1 : A0.
.subckt jl_tgsel_1 A0 A1 S SN Y VDD VSS
XMN1 Y S A1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP1 Y SN A1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMN0 Y SN A0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP0 Y S A0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ends jl_tgsel_1
