.subckt cmff_bias VDD VSS HS HSB VBN VBNC VNW VBPC VBNC2

* well replica
* 20 kohm section, the same drop at i_u
XR29_1 VDD T29_1 VSS rppd w=1u l=76.7u
XR29_2 T29_1 T29_2 VSS rppd w=1u l=76.7u
XR29_3 T29_2 T29_3 VSS rppd w=1u l=76.7u
XR29_4 T29_3 S29 VSS rppd w=1u l=76.7u
* 600 ohm, the same share of one section as the main switches
XM32 T29_3 HSB VDD VDD sg13_hv_pmos w=8u l=0.4u
* first-group density at i_u
XM29 G29 G29 S29 VNW sg13_hv_pmos w=3.6u l=0.5u
* unit nc
XM33 G29 VBNC N33 VSS sg13_hv_nmos w=10u l=1u
* unit n
XM34 N33 VBN VSS VSS sg13_hv_nmos w=10u l=2u

* well buffer
* matched to m29, so vnw settles on the source potential
XM30 F30 G29 VNW VNW sg13_hv_pmos w=3.6u l=0.5u
* unit nc
XM35 F30 VBNC N35 VSS sg13_hv_nmos w=10u l=1u
* unit n
XM36 N35 VBN VSS VSS sg13_hv_nmos w=10u l=2u
* the shunt sits in triode with only the 0.25 v drop across it. with c1, its low gm holds the
* loop above 65 degrees of phase margin against c2 and the well capacitance.
* w/l of 2 for a low gm in triode
XM31 VNW F30 VDD VDD sg13_hv_pmos w=4u l=2u
* 1.35 pf
XC1 F30 VDD cap_cmim w=30u l=30u
* 0.6 pf
XC2 VNW VDD cap_cmim w=20u l=20u

* pmos cascode bias
* three 20 kohm units at high speed, so m3 keeps one extra drop of headroom. eleven at low
* power, where the smaller vdsat of m3 leaves room to lift the m52 and m53 drains.
XR37_1 VDD T37_1 VSS rppd w=1u l=76.7u
XR37_2 T37_1 T37_2 VSS rppd w=1u l=76.7u
XR37_3 T37_2 T37_3 VSS rppd w=1u l=76.7u
XR37_4 T37_3 T37_4 VSS rppd w=1u l=76.7u
XR37_5 T37_4 T37_5 VSS rppd w=1u l=76.7u
XR37_6 T37_5 T37_6 VSS rppd w=1u l=76.7u
XR37_7 T37_6 T37_7 VSS rppd w=1u l=76.7u
XR37_8 T37_7 T37_8 VSS rppd w=1u l=76.7u
XR37_9 T37_8 T37_9 VSS rppd w=1u l=76.7u
XR37_10 T37_9 T37_10 VSS rppd w=1u l=76.7u
XR37_11 T37_10 S37 VSS rppd w=1u l=76.7u
* 1.8 kohm against the 60 kohm section
XM39 T37_8 HSB VDD VDD sg13_hv_pmos w=2.7u l=0.4u
* twice the m29 width, deep in triode under m38
XM37 D37 VBPC S37 VNW sg13_hv_pmos w=7.2u l=0.5u
* m19 density at i_u, so its vgs tracks m19 and m52
XM38 VBPC VBPC D37 VDD sg13_hv_pmos w=10u l=0.5u
* unit nc
XM40 VBPC VBNC N40 VSS sg13_hv_nmos w=10u l=1u
* unit n
XM41 N40 VBN VSS VSS sg13_hv_nmos w=10u l=2u

* nmos cascode bias
* copy of m29 with its own replica leg
XR42_1 VDD T42_1 VSS rppd w=1u l=76.7u
XR42_2 T42_1 T42_2 VSS rppd w=1u l=76.7u
XR42_3 T42_2 T42_3 VSS rppd w=1u l=76.7u
XR42_4 T42_3 S42 VSS rppd w=1u l=76.7u
* 600 ohm, as m32
XM43 T42_3 HSB VDD VDD sg13_hv_pmos w=8u l=0.4u
* first-group density at i_u
XM42 VBNC2 G29 S42 VNW sg13_hv_pmos w=3.6u l=0.5u
* m21 density at i_u
XM44 VBNC2 VBNC2 S44 VSS sg13_hv_nmos w=4u l=0.5u
* in triode, sets xa near vdsat + 0.3 v at tt
XM45 S44 VBNC2 S45 VSS sg13_hv_nmos w=4u l=7.5u
* 20 kohm units switched like the first group, adding a drop that does not change with range
XR45_1 S45 T45_1 VSS rppd w=1u l=76.7u
XR45_2 T45_1 T45_2 VSS rppd w=1u l=76.7u
XR45_3 T45_2 T45_3 VSS rppd w=1u l=76.7u
XR45_4 T45_3 VSS VSS rppd w=1u l=76.7u
* source on vss for full gate drive, 0.7 kohm against the 60 kohm it bypasses
XM46 T45_1 HS VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends cmff_bias
