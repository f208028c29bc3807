* Difference amplifier

* two-stage op-amp, NMOS input
.subckt diffamp_opamp INP INN OUT NBIAS PBIAS VDD VSS
XMtail TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 4 uA, twice the reference
XMinp D2 INP TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 $ weak inversion, 0.6 V common mode at slow_cold
XMinn D1 INN TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 $ matched to XMinp
XMload1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ mirror load
XMload2 D2 D1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ matched to XMload1
XMdrive OUT D2 VDD VDD sg13_lv_pmos w=20u l=2u ng=5 $ 5x load density, 10 uA with no systematic offset
XMsink OUT NBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=5 $ 10 uA, second pole near 16 MHz on 2 pF

* compensation
XCc CZ OUT cap_cmim w=46u l=46u $ 3.2 pF Miller capacitor, 60 degrees for the follower loop at fast_hot
XRz D2 CZ VSS rhigh w=1u l=6.6u $ 10 kohm, twice 1/gm of XMdrive for a left-half-plane zero

* estimated wire loads
Cw_d2 D2 VSS 2f
Cw_out OUT VSS 10f
.ends diffamp_opamp

* resistors and amplifiers, loop inputs brought out
.subckt diffamp_core INP INN OUT OUTREF VOREF IBIAS AMPNEG NEG REFNEG VDD VSS

* bias
XMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA reference diode
XMpcopy PBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA into the PMOS diode
XMpdiode PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ PMOS reference

* resistors
* Units of 50 kohm on 33 um2 each, 0.8% mismatch sigma a unit. R1 is five
* units and R2 fourteen, so OUT = OUTREF + 2.8 (INP - INN), which makes up
* for the follower's body effect. R1 of 250 kohm keeps the load on the peak
* detector's buffers small. The units of the two sides alternate in the layout.
XR1n1 INN NA1 VSS rhigh w=1u l=33u
XR1n2 NA1 NA2 VSS rhigh w=1u l=33u
XR1n3 NA2 NA3 VSS rhigh w=1u l=33u
XR1n4 NA3 NA4 VSS rhigh w=1u l=33u
XR1n5 NA4 NEG VSS rhigh w=1u l=33u
XR2n1 NEG NB1 VSS rhigh w=1u l=33u
XR2n2 NB1 NB2 VSS rhigh w=1u l=33u
XR2n3 NB2 NB3 VSS rhigh w=1u l=33u
XR2n4 NB3 NB4 VSS rhigh w=1u l=33u
XR2n5 NB4 NB5 VSS rhigh w=1u l=33u
XR2n6 NB5 NB6 VSS rhigh w=1u l=33u
XR2n7 NB6 NB7 VSS rhigh w=1u l=33u
XR2n8 NB7 NB8 VSS rhigh w=1u l=33u
XR2n9 NB8 NB9 VSS rhigh w=1u l=33u
XR2n10 NB9 NB10 VSS rhigh w=1u l=33u
XR2n11 NB10 NB11 VSS rhigh w=1u l=33u
XR2n12 NB11 NB12 VSS rhigh w=1u l=33u
XR2n13 NB12 NB13 VSS rhigh w=1u l=33u
XR2n14 NB13 OUT VSS rhigh w=1u l=33u
XR1p1 INP PA1 VSS rhigh w=1u l=33u
XR1p2 PA1 PA2 VSS rhigh w=1u l=33u
XR1p3 PA2 PA3 VSS rhigh w=1u l=33u
XR1p4 PA3 PA4 VSS rhigh w=1u l=33u
XR1p5 PA4 POS VSS rhigh w=1u l=33u
XR2p1 POS PB1 VSS rhigh w=1u l=33u
XR2p2 PB1 PB2 VSS rhigh w=1u l=33u
XR2p3 PB2 PB3 VSS rhigh w=1u l=33u
XR2p4 PB3 PB4 VSS rhigh w=1u l=33u
XR2p5 PB4 PB5 VSS rhigh w=1u l=33u
XR2p6 PB5 PB6 VSS rhigh w=1u l=33u
XR2p7 PB6 PB7 VSS rhigh w=1u l=33u
XR2p8 PB7 PB8 VSS rhigh w=1u l=33u
XR2p9 PB8 PB9 VSS rhigh w=1u l=33u
XR2p10 PB9 PB10 VSS rhigh w=1u l=33u
XR2p11 PB10 PB11 VSS rhigh w=1u l=33u
XR2p12 PB11 PB12 VSS rhigh w=1u l=33u
XR2p13 PB12 PB13 VSS rhigh w=1u l=33u
XR2p14 PB13 OUTREF VSS rhigh w=1u l=33u

* amplifiers
Xamp POS AMPNEG OUT IBIAS PBIAS VDD VSS diffamp_opamp
Xref VOREF REFNEG OUTREF IBIAS PBIAS VDD VSS diffamp_opamp

* estimated wire loads
Cw_pos POS VSS 5f
Cw_neg NEG VSS 5f
Cw_outref OUTREF VSS 10f
.ends diffamp_core

.subckt diffamp INP INN OUT OUTREF VOREF IBIAS VDD VSS
Xcore INP INN OUT OUTREF VOREF IBIAS NEG NEG OUTREF VDD VSS diffamp_core
.ends diffamp
