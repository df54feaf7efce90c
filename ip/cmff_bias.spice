.subckt cmff_bias_open VDD VSS DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 F30 G31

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
* half of m29, so vnw settles above the sources by its extra vsg. the body effect raises
* the diode's vsg, which the m17 and m52 margins share, by more than it costs elsewhere.
XM30 F30 G29 VNW VNW sg13_hv_pmos w=1.8u l=0.5u
* unit nc
XM35 F30 VBNC N35 VSS sg13_hv_nmos w=10u l=1u
* unit n
XM36 N35 VBN VSS VSS sg13_hv_nmos w=10u l=2u
* the shunt sits in triode with only the 0.25 v drop across it. with c1, its low gm holds the
* loop above 65 degrees of phase margin against c2 and the well capacitance.
* w/l of 2 for a low gm in triode
XM31 VNW G31 VDD VDD sg13_hv_pmos w=4u l=2u
* 1.35 pf
XC1 F30 VDD cap_cmim w=30u l=30u
* 0.6 pf
XC2 VNW VDD cap_cmim w=20u l=20u

* side a cascode bias
* copy of the side a current at 1/20, through sections like the legs', so s57a follows s17
XR57A_1 VDD T57A_1 VSS rppd w=1u l=76.7u
XR57A_2 T57A_1 T57A_2 VSS rppd w=1u l=76.7u
XR57A_3 T57A_2 T57A_3 VSS rppd w=1u l=76.7u
XR57A_4 T57A_3 S57A VSS rppd w=1u l=76.7u
* 600 ohm, as m32
XM58A T57A_3 HSB VDD VDD sg13_hv_pmos w=8u l=0.4u
* one twentieth of the diode leg
XM57A D57A DA S57A VNW sg13_hv_pmos w=3.6u l=0.5u
XM59A D57A D57A VSS VSS sg13_hv_nmos w=4u l=2u
XM60A VBPCA D57A VSS VSS sg13_hv_nmos w=4u l=2u
* bias leg on the same sections, so vbpca moves with s17 and the m17 drain keeps its vsd.
* the fifth section adds one leg drop at low power only, where the overdrives are smallest.
XR37A_1 VDD T37A_1 VSS rppd w=1u l=76.7u
XR37A_2 T37A_1 T37A_2 VSS rppd w=1u l=76.7u
XR37A_3 T37A_2 T37A_3 VSS rppd w=1u l=76.7u
XR37A_4 T37A_3 T37A_4 VSS rppd w=1u l=76.7u
XR37A_5 T37A_4 S37A VSS rppd w=1u l=76.7u
XM39A T37A_4 HSB VDD VDD sg13_hv_pmos w=8u l=0.4u
* in triode, its vsd is part of the m17 margin
XM37A D37A VBPCA S37A VNW sg13_hv_pmos w=2u l=0.5u
* a tenth of the m52 density, so the extra overdrive over m52 grows with the current like vdsat17
XM38A VBPCA VBPCA D37A VDD sg13_hv_pmos w=1u l=0.5u

* side b cascode bias
XR57B_1 VDD T57B_1 VSS rppd w=1u l=76.7u
XR57B_2 T57B_1 T57B_2 VSS rppd w=1u l=76.7u
XR57B_3 T57B_2 T57B_3 VSS rppd w=1u l=76.7u
XR57B_4 T57B_3 S57B VSS rppd w=1u l=76.7u
XM58B T57B_3 HSB VDD VDD sg13_hv_pmos w=8u l=0.4u
XM57B D57B DB S57B VNW sg13_hv_pmos w=3.6u l=0.5u
XM59B D57B D57B VSS VSS sg13_hv_nmos w=4u l=2u
XM60B VBPCB D57B VSS VSS sg13_hv_nmos w=4u l=2u
XR37B_1 VDD T37B_1 VSS rppd w=1u l=76.7u
XR37B_2 T37B_1 T37B_2 VSS rppd w=1u l=76.7u
XR37B_3 T37B_2 T37B_3 VSS rppd w=1u l=76.7u
XR37B_4 T37B_3 T37B_4 VSS rppd w=1u l=76.7u
XR37B_5 T37B_4 S37B VSS rppd w=1u l=76.7u
XM39B T37B_4 HSB VDD VDD sg13_hv_pmos w=8u l=0.4u
* in triode, as m37a
XM37B D37B VBPCB S37B VNW sg13_hv_pmos w=2u l=0.5u
XM38B VBPCB VBPCB D37B VDD sg13_hv_pmos w=1u l=0.5u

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
.ends cmff_bias_open

.subckt cmff_bias VDD VSS DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2
XOPEN VDD VSS DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 F30 F30 cmff_bias_open
.ends cmff_bias
