.subckt leaf VDD VSS A
XM13_1 A A VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_1 B0 A VSS VSS sg13_hv_nmos w=5u l=7.5u
XM51 B0 VDD A VSS sg13_hv_nmos w=1u l=0.45u
XM19 A VSS VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20
.ends leaf
