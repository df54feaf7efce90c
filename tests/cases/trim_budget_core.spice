.include trim_budget_leaf.spice

.subckt core VDD VSS A B
XLEAF VDD VSS A leaf
XM17_1 A A S17 VDD sg13_hv_pmos w=4.5u l=0.5u
XM17_2 A A S17 VDD sg13_hv_pmos
+ w=4.5u l=0.5u
XR17_1 VDD S17 VSS rppd w=16u l=61.3u
XM23_1 S17 VSS VDD VDD sg13_hv_pmos w=20u l=0.4u mm_ok=1
XC1 A VDD cap_cmim w=30u l=30u
.ends core
