* jl_latch4t_1 schematic
* 4T latch with level restoration: NMOS pass gate, skewed inverter, PMOS restorer.
* Transparent while CLK is high; QN is the inverse of the stored node X.
.subckt jl_latch4t_1 D CLK QN VDD VSS
XMPASS X CLK D VSS sg13_lv_nmos w=0.78u l=0.50u ng=1 m=1
XMN QN X VSS VSS sg13_lv_nmos w=0.78u l=0.50u ng=1 m=1
XMP QN X VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMREST X QN VDD VDD sg13_lv_pmos w=0.30u l=1.00u ng=1 m=1
.ends jl_latch4t_1
