* jl_tglatch_1 schematic
* Dynamic transmission-gate latch: the gate stores D on the inverter's input X.
* Transparent while CLK is high and CLKN low; QN is the inverse of X.
.subckt jl_tglatch_1 D CLK CLKN QN VDD VSS
XMTN X CLK D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMTP X CLKN D VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMN QN X VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP QN X VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ends jl_tglatch_1
