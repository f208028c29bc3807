* Difference amplifier

* two-stage op-amp, NMOS input
.subckt diffamp_opamp INP INN OUT NBIAS PBIAS VDD VSS
XMtail TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 4 uA, twice the reference
XMinp D2 INP TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 $ weak inversion, 0.6 V common mode at slow_cold
XMinn D1 INN TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 $ matched to XMinp
XMload1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ mirror load
XMload2 D2 D1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ matched to XMload1
XMdrive OUT D2 VDD VDD sg13_lv_pmos w=12u l=2u ng=3 $ 3x load density, 6 uA with no systematic offset
XMsink OUT NBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=3 $ 6 uA

* compensation
XCc CZ OUT cap_cmim w=16u l=16u $ 0.4 pF Miller capacitor
XRz D2 CZ VSS rhigh w=1u l=20u $ 30 kohm, left-half-plane zero

* estimated wire loads
Cw_d2 D2 VSS 2f
Cw_out OUT VSS 10f
.ends diffamp_opamp

.subckt diffamp INP INN OUT OUTREF VOREF IBIAS VDD VSS

* bias
XMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA reference diode
XMpcopy PBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA into the PMOS diode
XMpdiode PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ PMOS reference

* resistors
* Units of 125 kohm on 82 um2 each, 0.5% mismatch sigma a unit. R1 is two
* units and R2 five, so OUT = OUTREF + 2.5 (INP - INN). R1 of 250 kohm keeps
* the load on the peak detector's buffers small. The units of the two sides
* alternate in the layout.
XR1n1 INN N1 VSS rhigh w=1u l=82u
XR1n2 N1 NEG VSS rhigh w=1u l=82u
XR2n1 NEG N2 VSS rhigh w=1u l=82u
XR2n2 N2 N3 VSS rhigh w=1u l=82u
XR2n3 N3 N4 VSS rhigh w=1u l=82u
XR2n4 N4 N5 VSS rhigh w=1u l=82u
XR2n5 N5 OUT VSS rhigh w=1u l=82u
XR1p1 INP P1 VSS rhigh w=1u l=82u
XR1p2 P1 POS VSS rhigh w=1u l=82u
XR2p1 POS P2 VSS rhigh w=1u l=82u
XR2p2 P2 P3 VSS rhigh w=1u l=82u
XR2p3 P3 P4 VSS rhigh w=1u l=82u
XR2p4 P4 P5 VSS rhigh w=1u l=82u
XR2p5 P5 OUTREF VSS rhigh w=1u l=82u

* amplifiers
Xamp POS NEG OUT IBIAS PBIAS VDD VSS diffamp_opamp
Xref VOREF OUTREF OUTREF IBIAS PBIAS VDD VSS diffamp_opamp

* estimated wire loads
Cw_pos POS VSS 5f
Cw_neg NEG VSS 5f
Cw_outref OUTREF VSS 10f
.ends diffamp
