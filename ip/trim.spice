.subckt trim VSS XA GN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* 16 lsb
* 3 mv drop at 15.6 ua
XM47 B4 TRIM4 XA VSS sg13_hv_nmos w=8u l=0.45u
* two units in parallel
XM11B4_1 B4 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11B4_2 B4 GN VSS VSS sg13_hv_nmos w=5u l=7.5u

* 8 lsb
* 3 mv drop at 7.8 ua
XM48 B3 TRIM3 XA VSS sg13_hv_nmos w=4u l=0.45u
* one unit
XM11B3_1 B3 GN VSS VSS sg13_hv_nmos w=5u l=7.5u

* 4 lsb
* 3 mv drop at 3.9 ua
XM49 B2 TRIM2 XA VSS sg13_hv_nmos w=2u l=0.45u
* half a unit at the unit's length, so it keeps the unit's delay
* 2.58u rather than 2.5u makes up the narrow-width loss of current
XM11B2_1 B2 GN VSS VSS sg13_hv_nmos w=2.58u l=7.5u

* 2 lsb
* 3 mv drop at 2 ua
XM50 B1 TRIM1 XA VSS sg13_hv_nmos w=1u l=0.45u
* a quarter unit at the unit's length, 1.35u rather than 1.25u for the same loss
XM11B1_1 B1 GN VSS VSS sg13_hv_nmos w=1.35u l=7.5u

* 1 lsb
* 1.5 mv drop at 1 ua
XM51 B0 TRIM0 XA VSS sg13_hv_nmos w=1u l=0.45u
* an eighth of a unit at the unit's length, 0.7u rather than 0.625u for the same loss
XM11B0_1 B0 GN VSS VSS sg13_hv_nmos w=0.7u l=7.5u

.ends trim
