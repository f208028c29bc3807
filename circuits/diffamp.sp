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
XCc CZ OUT cap_cmim w=42.5u l=42.5u $ 2.7 pF Miller capacitor, 60 degrees as a unity follower at fast_hot
XRz D2 CZ VSS rhigh w=1u l=6.6u $ 10 kohm, twice 1/gm of XMdrive for a left-half-plane zero

* estimated wire loads
Cw_d2 D2 VSS 2f
Cw_out OUT VSS 10f
.ends diffamp_opamp

* two matched followers with gain, loop inputs brought out
.subckt diffamp_core INP INN OUT OUTREF IBIAS AMPNEG NEG REFNEG REFFB VDD VSS

* bias
XMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA reference diode
XMpcopy PBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA into the PMOS diode
XMpdiode PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ PMOS reference

* resistors
* Units of 10 kohm. R2 is 27 units on each side and RG 40 units split at MID,
* so OUT - OUTREF = (1 + 2 R2/RG) (INP - INN) = 2.35 (INP - INN). The common
* mode passes at unity whatever the resistors, so their mismatch sets only
* the gain and not the offset.
XR2p1 OUT PB1 VSS rhigh w=1u l=6.6u
XR2p2 PB1 PB2 VSS rhigh w=1u l=6.6u
XR2p3 PB2 PB3 VSS rhigh w=1u l=6.6u
XR2p4 PB3 PB4 VSS rhigh w=1u l=6.6u
XR2p5 PB4 PB5 VSS rhigh w=1u l=6.6u
XR2p6 PB5 PB6 VSS rhigh w=1u l=6.6u
XR2p7 PB6 PB7 VSS rhigh w=1u l=6.6u
XR2p8 PB7 PB8 VSS rhigh w=1u l=6.6u
XR2p9 PB8 PB9 VSS rhigh w=1u l=6.6u
XR2p10 PB9 PB10 VSS rhigh w=1u l=6.6u
XR2p11 PB10 PB11 VSS rhigh w=1u l=6.6u
XR2p12 PB11 PB12 VSS rhigh w=1u l=6.6u
XR2p13 PB12 PB13 VSS rhigh w=1u l=6.6u
XR2p14 PB13 PB14 VSS rhigh w=1u l=6.6u
XR2p15 PB14 PB15 VSS rhigh w=1u l=6.6u
XR2p16 PB15 PB16 VSS rhigh w=1u l=6.6u
XR2p17 PB16 PB17 VSS rhigh w=1u l=6.6u
XR2p18 PB17 PB18 VSS rhigh w=1u l=6.6u
XR2p19 PB18 PB19 VSS rhigh w=1u l=6.6u
XR2p20 PB19 PB20 VSS rhigh w=1u l=6.6u
XR2p21 PB20 PB21 VSS rhigh w=1u l=6.6u
XR2p22 PB21 PB22 VSS rhigh w=1u l=6.6u
XR2p23 PB22 PB23 VSS rhigh w=1u l=6.6u
XR2p24 PB23 PB24 VSS rhigh w=1u l=6.6u
XR2p25 PB24 PB25 VSS rhigh w=1u l=6.6u
XR2p26 PB25 PB26 VSS rhigh w=1u l=6.6u
XR2p27 PB26 NEG VSS rhigh w=1u l=6.6u
XRGp1 NEG PG1 VSS rhigh w=1u l=6.6u
XRGp2 PG1 PG2 VSS rhigh w=1u l=6.6u
XRGp3 PG2 PG3 VSS rhigh w=1u l=6.6u
XRGp4 PG3 PG4 VSS rhigh w=1u l=6.6u
XRGp5 PG4 PG5 VSS rhigh w=1u l=6.6u
XRGp6 PG5 PG6 VSS rhigh w=1u l=6.6u
XRGp7 PG6 PG7 VSS rhigh w=1u l=6.6u
XRGp8 PG7 PG8 VSS rhigh w=1u l=6.6u
XRGp9 PG8 PG9 VSS rhigh w=1u l=6.6u
XRGp10 PG9 PG10 VSS rhigh w=1u l=6.6u
XRGp11 PG10 PG11 VSS rhigh w=1u l=6.6u
XRGp12 PG11 PG12 VSS rhigh w=1u l=6.6u
XRGp13 PG12 PG13 VSS rhigh w=1u l=6.6u
XRGp14 PG13 PG14 VSS rhigh w=1u l=6.6u
XRGp15 PG14 PG15 VSS rhigh w=1u l=6.6u
XRGp16 PG15 PG16 VSS rhigh w=1u l=6.6u
XRGp17 PG16 PG17 VSS rhigh w=1u l=6.6u
XRGp18 PG17 PG18 VSS rhigh w=1u l=6.6u
XRGp19 PG18 PG19 VSS rhigh w=1u l=6.6u
XRGp20 PG19 MID VSS rhigh w=1u l=6.6u
XRGn1 MID NG1 VSS rhigh w=1u l=6.6u
XRGn2 NG1 NG2 VSS rhigh w=1u l=6.6u
XRGn3 NG2 NG3 VSS rhigh w=1u l=6.6u
XRGn4 NG3 NG4 VSS rhigh w=1u l=6.6u
XRGn5 NG4 NG5 VSS rhigh w=1u l=6.6u
XRGn6 NG5 NG6 VSS rhigh w=1u l=6.6u
XRGn7 NG6 NG7 VSS rhigh w=1u l=6.6u
XRGn8 NG7 NG8 VSS rhigh w=1u l=6.6u
XRGn9 NG8 NG9 VSS rhigh w=1u l=6.6u
XRGn10 NG9 NG10 VSS rhigh w=1u l=6.6u
XRGn11 NG10 NG11 VSS rhigh w=1u l=6.6u
XRGn12 NG11 NG12 VSS rhigh w=1u l=6.6u
XRGn13 NG12 NG13 VSS rhigh w=1u l=6.6u
XRGn14 NG13 NG14 VSS rhigh w=1u l=6.6u
XRGn15 NG14 NG15 VSS rhigh w=1u l=6.6u
XRGn16 NG15 NG16 VSS rhigh w=1u l=6.6u
XRGn17 NG16 NG17 VSS rhigh w=1u l=6.6u
XRGn18 NG17 NG18 VSS rhigh w=1u l=6.6u
XRGn19 NG18 NG19 VSS rhigh w=1u l=6.6u
XRGn20 NG19 REFFB VSS rhigh w=1u l=6.6u
XR2n1 REFFB NB1 VSS rhigh w=1u l=6.6u
XR2n2 NB1 NB2 VSS rhigh w=1u l=6.6u
XR2n3 NB2 NB3 VSS rhigh w=1u l=6.6u
XR2n4 NB3 NB4 VSS rhigh w=1u l=6.6u
XR2n5 NB4 NB5 VSS rhigh w=1u l=6.6u
XR2n6 NB5 NB6 VSS rhigh w=1u l=6.6u
XR2n7 NB6 NB7 VSS rhigh w=1u l=6.6u
XR2n8 NB7 NB8 VSS rhigh w=1u l=6.6u
XR2n9 NB8 NB9 VSS rhigh w=1u l=6.6u
XR2n10 NB9 NB10 VSS rhigh w=1u l=6.6u
XR2n11 NB10 NB11 VSS rhigh w=1u l=6.6u
XR2n12 NB11 NB12 VSS rhigh w=1u l=6.6u
XR2n13 NB12 NB13 VSS rhigh w=1u l=6.6u
XR2n14 NB13 NB14 VSS rhigh w=1u l=6.6u
XR2n15 NB14 NB15 VSS rhigh w=1u l=6.6u
XR2n16 NB15 NB16 VSS rhigh w=1u l=6.6u
XR2n17 NB16 NB17 VSS rhigh w=1u l=6.6u
XR2n18 NB17 NB18 VSS rhigh w=1u l=6.6u
XR2n19 NB18 NB19 VSS rhigh w=1u l=6.6u
XR2n20 NB19 NB20 VSS rhigh w=1u l=6.6u
XR2n21 NB20 NB21 VSS rhigh w=1u l=6.6u
XR2n22 NB21 NB22 VSS rhigh w=1u l=6.6u
XR2n23 NB22 NB23 VSS rhigh w=1u l=6.6u
XR2n24 NB23 NB24 VSS rhigh w=1u l=6.6u
XR2n25 NB24 NB25 VSS rhigh w=1u l=6.6u
XR2n26 NB25 NB26 VSS rhigh w=1u l=6.6u
XR2n27 NB26 OUTREF VSS rhigh w=1u l=6.6u

* amplifiers
* Both amplifiers, their networks and their pin loads are the same, so
* whatever VDD does to one it does to the other, and it cancels in OUT - OUTREF.
Xamp INP AMPNEG OUT IBIAS PBIAS VDD VSS diffamp_opamp
Xref INN REFNEG OUTREF IBIAS PBIAS VDD VSS diffamp_opamp

* estimated wire loads
Cw_neg NEG VSS 5f
Cw_reffb REFFB VSS 5f
Cw_mid MID VSS 5f
.ends diffamp_core

* VOREF is not needed by the matched pair and is left unconnected.
.subckt diffamp INP INN OUT OUTREF VOREF IBIAS VDD VSS
Xcore INP INN OUT OUTREF IBIAS NEG NEG REFFB REFFB VDD VSS diffamp_core
.ends diffamp
