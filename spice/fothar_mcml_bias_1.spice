.subckt fothar_mcml_bias_1 IREF ITAIL VBN VBP VDD VSS
* TAIL MIRROR
* ITAIL is constant, so the tails do not follow the resistor corners.
XP5 ITAIL ITAIL VDD VDD sg13_lv_pmos w=1u l=2u m=2
XP2 VBN ITAIL VDD VDD sg13_lv_pmos w=1.325u l=2u m=2

* SWING REFERENCE MIRROR
XP1 IREF IREF VDD VDD sg13_lv_pmos w=1u l=2u m=2
XP3 VBO IREF VDD VDD sg13_lv_pmos w=1u l=2u m=2
XP4 VCAS IREF VDD VDD sg13_lv_pmos w=0.5u l=2u
XN2 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u
XN3C VBO VCAS N3D VSS sg13_lv_nmos w=1.6u l=0.13u
XN3 N3D VBO VSS VSS sg13_lv_nmos w=1.6u l=1u
XNC VCAS VCAS VSS VSS sg13_lv_nmos w=0.2u l=3u

* RESISTOR REFERENCE
* A cascoded copy of the VBO mirror sinks 20 uA at the same drain voltage as
* its input, so VREF = VDD - 20 uA * R whatever VDD and VREF are.
XRR VDD VREF VSS rppd w=0.5u l=49u
XRC VREF VCAS RC VSS sg13_lv_nmos w=1.6u l=0.13u m=2
XRT RC VBO VSS VSS sg13_lv_nmos w=1.6u l=1u m=2

* LOAD REPLICA
* Half a gate: two tail fingers and half-width loads and pair. XQX stands
* for the receiver's pair device and clamp, each gated high in the on branch.
XQP VR VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQD VR VR VDD VDD sg13_lv_pmos w=1u l=0.2u
XQX VR VDD QX VSS sg13_lv_nmos w=1.75u l=0.13u
XQU QX VDD QS1 VSS sg13_lv_nmos w=1u l=0.13u
XQL QS1 VDD QT VSS sg13_lv_nmos w=1u l=0.13u
XQT QT VBN VSS VSS sg13_lv_nmos w=2u l=1u m=2

* LOAD AMPLIFIER
XOA OM1 VREF OS VSS sg13_lv_nmos w=2u l=0.5u
XOB OM2 VR OS VSS sg13_lv_nmos w=2u l=0.5u
XOT OS VBO VSS VSS sg13_lv_nmos w=0.8u l=1u
XOC OM1 OM1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XOD NM OM1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XOE OM2 OM2 VDD VDD sg13_lv_pmos w=1u l=0.5u
XOF VBP OM2 VDD VDD sg13_lv_pmos w=1u l=0.5u
XOG NM NM VSS VSS sg13_lv_nmos w=1u l=0.5u
XOH VBP NM VSS VSS sg13_lv_nmos w=1u l=0.5u

* COMPENSATION
* The loop is unstable with one gate on VBP; 0.1 pF to VDD makes VBP its dominant pole.
XCP VDD VBP VDD VDD sg13_lv_pmos w=1.6u l=4u
.ends
