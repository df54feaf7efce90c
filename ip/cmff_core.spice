.include trim.spice

.subckt cmff_first VDD VSS DA DB OUTA OUTB GN HSB VNW VBPCA VBPCB

* side a diode leg
* 1 kohm section of 1530 um2, sized for the resistor share of the trim residual
XR17_1 VDD T17_1 VSS rppd w=20u l=76.68u
XR17_2 T17_1 T17_2 VSS rppd w=20u l=76.68u
XR17_3 T17_2 T17_3 VSS rppd w=20u l=76.68u
XR17_4 T17_3 S17 VSS rppd w=20u l=76.68u
* 8 x 20u gives 30 ohm at 27 c
XM23_1 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM23_2 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM23_3 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM23_4 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM23_5 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM23_6 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM23_7 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM23_8 T17_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
* vgt 0.3 v at 15.6 ua, 16 instances average the length spread
XM17_1 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_2 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_3 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_4 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_5 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_6 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_7 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_8 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_9 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_10 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_11 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_12 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_13 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_14 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_15 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
XM17_16 N17 DA S17 VNW sg13_hv_pmos w=4.5u l=0.5u
* the cascode leaves saturation below about 0.9 i_b at ss_125_3v0 and 0.6 i_b at ss_m40_3v0,
* where m17 takes back part of its old vds.
* copy of m19, so the m17 drain sits with the m3 drain
XM52 DA VBPCA N17 VDD sg13_hv_pmos w=200u l=0.5u ng=20

* side a output leg
* same section as the diode leg
XR3_1 VDD T3_1 VSS rppd w=20u l=76.68u
XR3_2 T3_1 T3_2 VSS rppd w=20u l=76.68u
XR3_3 T3_2 T3_3 VSS rppd w=20u l=76.68u
XR3_4 T3_3 S3 VSS rppd w=20u l=76.68u
* 8 x 20u gives 30 ohm at 27 c
XM25_1 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM25_2 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM25_3 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM25_4 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM25_5 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM25_6 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM25_7 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM25_8 T3_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
* alpha = 1, same unit as m17
XM3_1 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_2 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_3 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_4 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_5 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_6 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_7 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_8 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_9 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_10 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_11 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_12 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_13 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_14 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_15 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
XM3_16 D3 DA S3 VNW sg13_hv_pmos w=4.5u l=0.5u
* vdss 0.25 v at 1.45 ib, ss 125 c
XM19 OUTA VBPCA D3 VDD sg13_hv_pmos w=200u l=0.5u ng=20

* side a half leg
* 2 kohm section for the same drop at half current, l trimmed for an exact 2:1
XR5_1 VDD T5_1 VSS rppd w=4u l=30.58u
XR5_2 T5_1 T5_2 VSS rppd w=4u l=30.58u
XR5_3 T5_2 T5_3 VSS rppd w=4u l=30.58u
XR5_4 T5_3 S5 VSS rppd w=4u l=30.58u
* 8 x 10u gives 60 ohm at 27 c
XM27_1 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM27_2 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM27_3 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM27_4 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM27_5 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM27_6 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM27_7 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM27_8 T5_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
* alpha/2, eight units of m17
XM5_1 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
XM5_2 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
XM5_3 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
XM5_4 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
XM5_5 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
XM5_6 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
XM5_7 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
XM5_8 N5 DA S5 VNW sg13_hv_pmos w=4.5u l=0.5u
* half of m19 at half the current
XM54 GN VBPCA N5 VDD sg13_hv_pmos w=100u l=0.5u ng=10

* side b diode leg
* 1 kohm section of 1530 um2, sized for the resistor share of the trim residual
XR18_1 VDD T18_1 VSS rppd w=20u l=76.68u
XR18_2 T18_1 T18_2 VSS rppd w=20u l=76.68u
XR18_3 T18_2 T18_3 VSS rppd w=20u l=76.68u
XR18_4 T18_3 S18 VSS rppd w=20u l=76.68u
* 8 x 20u gives 30 ohm at 27 c
XM24_1 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM24_2 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM24_3 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM24_4 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM24_5 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM24_6 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM24_7 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM24_8 T18_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
* vgt 0.3 v at 15.6 ua, 16 instances average the length spread
XM18_1 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_2 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_3 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_4 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_5 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_6 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_7 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_8 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_9 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_10 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_11 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_12 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_13 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_14 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_15 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
XM18_16 N18 DB S18 VNW sg13_hv_pmos w=4.5u l=0.5u
* copy of m20, so the m18 drain sits with the m4 drain
XM53 DB VBPCB N18 VDD sg13_hv_pmos w=200u l=0.5u ng=20

* side b output leg
* same section as the diode leg
XR4_1 VDD T4_1 VSS rppd w=20u l=76.68u
XR4_2 T4_1 T4_2 VSS rppd w=20u l=76.68u
XR4_3 T4_2 T4_3 VSS rppd w=20u l=76.68u
XR4_4 T4_3 S4 VSS rppd w=20u l=76.68u
* 8 x 20u gives 30 ohm at 27 c
XM26_1 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM26_2 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM26_3 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM26_4 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM26_5 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM26_6 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM26_7 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
XM26_8 T4_3 HSB VDD VDD sg13_hv_pmos w=20u l=0.4u
* alpha = 1, same unit as m18
XM4_1 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_2 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_3 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_4 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_5 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_6 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_7 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_8 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_9 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_10 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_11 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_12 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_13 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_14 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_15 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
XM4_16 D4 DB S4 VNW sg13_hv_pmos w=4.5u l=0.5u
* vdss 0.25 v at 1.45 ib, ss 125 c
XM20 OUTB VBPCB D4 VDD sg13_hv_pmos w=200u l=0.5u ng=20

* side b half leg
* 2 kohm section for the same drop at half current, l trimmed for an exact 2:1
XR6_1 VDD T6_1 VSS rppd w=4u l=30.58u
XR6_2 T6_1 T6_2 VSS rppd w=4u l=30.58u
XR6_3 T6_2 T6_3 VSS rppd w=4u l=30.58u
XR6_4 T6_3 S6 VSS rppd w=4u l=30.58u
* 8 x 10u gives 60 ohm at 27 c
XM28_1 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM28_2 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM28_3 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM28_4 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM28_5 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM28_6 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM28_7 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
XM28_8 T6_3 HSB VDD VDD sg13_hv_pmos w=10u l=0.4u
* alpha/2, eight units of m18
XM6_1 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
XM6_2 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
XM6_3 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
XM6_4 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
XM6_5 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
XM6_6 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
XM6_7 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
XM6_8 N6 DB S6 VNW sg13_hv_pmos w=4.5u l=0.5u
* half of m20 at half the current
XM55 GN VBPCB N6 VDD sg13_hv_pmos w=100u l=0.5u ng=10
.ends cmff_first

.subckt cmff_second VSS GN OUTA OUTB HS VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* second group diode
* m13 drain level shift
* the diode current drops 0.35 v at high speed and 0.26 v at low power, which puts
* the m13 drain near xa, so that m11 and m12 see the same vds as their diode.
* 1.4 kohm sections, switched like the first group
XR13_1 GN T13_1 VSS rppd w=4u l=21.5u
XR13_2 T13_1 T13_2 VSS rppd w=4u l=21.5u
XR13_3 T13_2 D13 VSS rppd w=4u l=21.5u
* 40u for about 45 ohm, 11 mv at i_b
XM56 T13_1 HS D13 VSS sg13_hv_nmos w=40u l=0.45u ng=4

* 8 lsb unit of 37.5 um2, vgt 0.5 v at 7.8 ua
XM13_1 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_2 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_3 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_4 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_5 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_6 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_7 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_8 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_9 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_10 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_11 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_12 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_13 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_14 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_15 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_16 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_17 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_18 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_19 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_20 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_21 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_22 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_23 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_24 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_25 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_26 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_27 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_28 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_29 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_30 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_31 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM13_32 D13 GN VSS VSS sg13_hv_nmos w=5u l=7.5u

* side b subtracting copy
* beta = 1, 32 units
XM12_1 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_2 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_3 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_4 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_5 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_6 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_7 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_8 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_9 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_10 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_11 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_12 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_13 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_14 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_15 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_16 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_17 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_18 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_19 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_20 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_21 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_22 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_23 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_24 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_25 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_26 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_27 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_28 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_29 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_30 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_31 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM12_32 XB GN VSS VSS sg13_hv_nmos w=5u l=7.5u

* side a subtracting copy, fixed part
* 240/256 of m13, 30 units
XM11_1 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_2 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_3 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_4 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_5 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_6 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_7 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_8 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_9 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_10 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_11 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_12 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_13 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_14 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_15 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_16 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_17 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_18 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_19 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_20 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_21 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_22 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_23 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_24 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_25 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_26 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_27 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_28 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_29 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u
XM11_30 XA GN VSS VSS sg13_hv_nmos w=5u l=7.5u

* output cascodes, nmos
* vdss 0.24 v at 1.45 ib, ss 125 c
XM21 OUTA VBNC2 XA VSS sg13_hv_nmos w=80u l=0.5u ng=8
XM22 OUTB VBNC2 XB VSS sg13_hv_nmos w=80u l=0.5u ng=8

* trim segments on side a
XTRIM VSS XA GN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim
.ends cmff_second

.subckt cmff_core VDD VSS DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XFIRST VDD VSS DA DB OUTA OUTB GN HSB VNW VBPCA VBPCB cmff_first
XSECOND VSS GN OUTA OUTB HS VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_second
.ends cmff_core
