* jl_clkbuf_2 schematic
* Complementary clock buffer: an inverter path and a transmission-gate delay path,
* each ending in an output inverter, with a cross-coupled pair on CKP and CKN.
.subckt jl_clkbuf_2 CK CKP CKN VDD VSS
XM1N A CK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XM1P A CK VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1
XMTN B VDD CK VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XMTP B VSS CK VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XM2N CKP A VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XM2P CKP A VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=1 m=1
XM3N CKN B VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XM3P CKN B VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=1 m=1
XM4N CKN CKP VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XM4P CKN CKP VDD VDD sg13_lv_pmos w=2.85u l=0.13u ng=1 m=1
XM5N CKP CKN VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XM5P CKP CKN VDD VDD sg13_lv_pmos w=2.85u l=0.13u ng=1 m=1
.ends jl_clkbuf_2
