.subckt block VDD VSS IN OUT HS
* mirror output
xm1 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u
* range switch
xsw OUT HS mid VSS sg13_hv_nmos w=1u l=0.45u
* in triode, used as a resistor
xres mid VDD VDD VDD sg13_hv_pmos w=1u l=4u
xr1 mid VSS VSS rppd w=1u l=10u
.ends block
