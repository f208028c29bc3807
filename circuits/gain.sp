* Gain stage

* two-stage op-amp, PMOS input
.subckt gain_opamp INP INN OUT IBIAS VDD VSS
* bias
XMbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA reference diode, moderate inversion
XMpull PBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 1:1 copy feeds the PMOS diode
XMpdiode PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ PMOS reference, 2 uA

* input stage
XMtail TAIL PBIAS VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 4 uA tail, two reference fingers
XMinp D2 INP TAIL TAIL sg13_lv_pmos w=10u l=1u ng=2 $ wide and long for gm and 1/f noise
XMinn D1 INN TAIL TAIL sg13_lv_pmos w=10u l=1u ng=2 $ matched to XMinp
XMload1 D1 D1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ low-gm mirror load for noise
XMload2 D2 D1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ matched to XMload1

* output stage
XMdrive OUT D2 VSS VSS sg13_lv_nmos w=3.25u l=4u ng=1 $ 3.25x load density for 6.5 uA with no systematic offset
XMsource OUT PBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ 8 uA, four reference fingers

* compensation
XCc CZ OUT cap_cmim w=14u l=14u $ 0.3 pF Miller capacitor, loop crossover near 5 MHz
XRz D2 CZ VSS rhigh w=1u l=16.5u $ about 25 kohm, over 1/gm of XMdrive for a left-half-plane zero

* estimated wire loads
Cw_out OUT VSS 10f
Cw_d2 D2 VSS 2f
.ends gain_opamp

* feedback divider, gain 1 + R2/R1 = 5
.subckt gain_divider OUT FB VX VSS
XR1 FB VX VSS rhigh w=1u l=33u $ 50 kohm unit
XR2a OUT N1 VSS rhigh w=1u l=33u $ R2 is four units in series for an exact ratio
XR2b N1 N2 VSS rhigh w=1u l=33u
XR2c N2 N3 VSS rhigh w=1u l=33u
XR2d N3 FB VSS rhigh w=1u l=33u

* estimated wire loads
Cw_fb FB VSS 5f
.ends gain_divider

.subckt gain IN OUT VX IBIAS VDD VSS
Xamp IN FB OUT IBIAS VDD VSS gain_opamp
Xdivider OUT FB VX VSS gain_divider

* estimated wire loads
Cw_in IN VSS 5f
.ends gain
