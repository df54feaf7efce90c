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
* two units in series
XM11B2_1 B2 GN B2_1 VSS sg13_hv_nmos w=5u l=7.5u
XM11B2_2 B2_1 GN VSS VSS sg13_hv_nmos w=5u l=7.5u

* 2 lsb
* 3 mv drop at 2 ua
XM50 B1 TRIM1 XA VSS sg13_hv_nmos w=1u l=0.45u
* four units in series
XM11B1_1 B1 GN B1_1 VSS sg13_hv_nmos w=5u l=7.5u
XM11B1_2 B1_1 GN B1_2 VSS sg13_hv_nmos w=5u l=7.5u
XM11B1_3 B1_2 GN B1_3 VSS sg13_hv_nmos w=5u l=7.5u
XM11B1_4 B1_3 GN VSS VSS sg13_hv_nmos w=5u l=7.5u

* 1 lsb
* 1.5 mv drop at 1 ua
XM51 B0 TRIM0 XA VSS sg13_hv_nmos w=1u l=0.45u
* eight units in series
XM11B0_1 B0 GN B0_1 VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_2 B0_1 GN B0_2 VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_3 B0_2 GN B0_3 VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_4 B0_3 GN B0_4 VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_5 B0_4 GN B0_5 VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_6 B0_5 GN B0_6 VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_7 B0_6 GN B0_7 VSS sg13_hv_nmos w=5u l=7.5u
XM11B0_8 B0_7 GN VSS VSS sg13_hv_nmos w=5u l=7.5u

.ends trim
