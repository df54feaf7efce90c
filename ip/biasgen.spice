.subckt biasgen VDD VSS IREF HS VBN VBNC VBP HSB

* reference diode
* eight 1.25 uA units, l=4u for matching and low lambda
XREF1 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XREF2 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XREF3 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XREF4 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XREF5 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XREF6 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XREF7 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XREF8 IREF IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* cascode biases
* both stacks are fed from the reference diode and not from the mirrors that they
* bias, so there is no loop and no zero-current state to start out of.
* two reference units, 2.5 uA into the pmos stack
XPBIASN1 pcascode IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XPBIASN2 pcascode IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* unit p density at the high-speed current
XPBIAS pmirror pmirror VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* density of the 10u/1u pmos cascodes at 12.5 uA
XPBIASC pcascode pcascode pmirror VDD sg13_hv_pmos w=2u l=1u ng=1
* copy of the stack diode, 2.5 uA into the nmos stack
XNBIASP ncascode pmirror VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* density of the leg cascodes
XNBIASC ncascode ncascode nmirror VSS sg13_hv_nmos w=4u l=1u ng=1
* two reference units at the diode's density
XNBIAS1 nmirror nmirror VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XNBIAS2 nmirror nmirror VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* range legs
* each leg copies 5/8 of iref. the switches sit above the leg cascodes, where
* their drop only takes cascode headroom, so the range ratio is the leg count alone.
* five reference units, 6.25 uA
XLEG1A leg1 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG1B leg1 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG1C leg1 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG1D leg1 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG1E leg1 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* low overdrive, holds the leg at one vgs of the diode
XLEG1CAS VBP ncascode leg1 VSS sg13_hv_nmos w=10u l=1u ng=1

* five reference units, 6.25 uA
XLEG2A leg2 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG2B leg2 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG2C leg2 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG2D leg2 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG2E leg2 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* low overdrive, holds the leg at one vgs of the diode
XLEG2CAS top2 ncascode leg2 VSS sg13_hv_nmos w=10u l=1u ng=1
* about 20 mV at 6.25 uA with 1.9 V of gate drive
XLEG2SW top2 HSB VBP VDD sg13_hv_pmos w=4u l=0.5u ng=1

* five reference units, 6.25 uA
XLEG3A leg3 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG3B leg3 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG3C leg3 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG3D leg3 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG3E leg3 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* low overdrive, holds the leg at one vgs of the diode
XLEG3CAS top3 ncascode leg3 VSS sg13_hv_nmos w=10u l=1u ng=1
* about 20 mV at 6.25 uA with 1.9 V of gate drive
XLEG3SW top3 HSB VBP VDD sg13_hv_pmos w=4u l=0.5u ng=1

* five reference units, 6.25 uA
XLEG4A leg4 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG4B leg4 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG4C leg4 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG4D leg4 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XLEG4E leg4 IREF VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* low overdrive, holds the leg at one vgs of the diode
XLEG4CAS top4 ncascode leg4 VSS sg13_hv_nmos w=10u l=1u ng=1
* about 20 mV at 6.25 uA with 1.9 V of gate drive
XLEG4SW top4 HSB VBP VDD sg13_hv_pmos w=4u l=0.5u ng=1

* vbp diode
* two unit p at 2 i_u
XVBP1 VBP VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XVBP2 VBP VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* vbn stack
* unit p, one i_u
XSTACKP stackp VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* 10u/1u cascode, keeps the copy near the diode's vsd
XSTACKPC VBN pcascode stackp VDD sg13_hv_pmos w=10u l=1u ng=1
* unit nc
XSTACKNC VBN VBNC stack VSS sg13_hv_nmos w=10u l=1u ng=1
* unit n
XSTACKN stack VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1

* vbnc diode
* the diode runs at 3/4 i_u plus a fixed 2.8 uA. a feed that scales with the range
* leaves the unit n drain only 40 mV above vdsat in the low-power range.
* the diode sits near weak inversion so that vbnc falls with temperature. the input
* node is lowest at 125 C, where the stack and sink cascodes need the room, and the
* unit n drains need it when cold.
* three quarters of a unit p
XCASP casp VBP VDD VDD sg13_hv_pmos w=7.5u l=2u ng=1
* 10u/1u cascode, keeps the copy near the diode's vsd
XCASPC VBNC pcascode casp VDD sg13_hv_pmos w=10u l=1u ng=1
* 1.125 times the stack diode, 2.8 uA fixed
XCASFIX VBNC pmirror VDD VDD sg13_hv_pmos w=2.25u l=2u ng=1
* unit n drains and sink cascodes at least 100 mV above vdsat at every corner, the
* cold corners and 125 C bound it from either side within a few mV
XCASDIODE VBNC VBNC VSS VSS sg13_hv_nmos w=3.5u l=5u ng=1

* range inverter
* 2 pF of switch gates in about 1 ns
XINVP HSB HS VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8
* 2 pF of switch gates in about 1 ns
XINVN HSB HS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4

.ends
