* jl_tglatchr_1 schematic
* Transmission-gate latch with a weak feedback inverter from QN back to X,
* which restores both levels while the gate is off.
.subckt jl_tglatchr_1 D CLK CLKN QN VDD VSS
XMTN X CLK D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMTP X CLKN D VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMN QN X VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP QN X VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMFN X QN VSS VSS sg13_lv_nmos w=0.30u l=1.00u ng=1 m=1
XMFP X QN VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
.ends jl_tglatchr_1
