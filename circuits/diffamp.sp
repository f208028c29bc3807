* Difference amplifier

* two-stage op-amp, NMOS input
.subckt diffamp_opamp INP INN OUT NBIAS PBIAS VDD VSS
XMtail TAIL NBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=3 $ 6 uA, three times the reference, for a 4 MHz loop at slow_cold
XMinp D2 INP TAIL VSS sg13_lv_nmos w=80u l=2u ng=16 $ weak inversion, 160 um2 for 0.31 mV offset sigma
XMinn D1 INN TAIL VSS sg13_lv_nmos w=80u l=2u ng=16 $ matched to XMinp
XMload1 D1 D1 VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ mirror load, 16 um2, wide for a low Vsg so the pair stays saturated at full scale at slow_cold
XMload2 D2 D1 VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ matched to XMload1
XMdrive OUT D2 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 $ 7.5 times the load's W/L for the sink's current, 30 um2 of gate on D2 as before
XMsink OUT NBIAS VSS VSS sg13_lv_nmos w=24u l=1u ng=12 $ 24 uA, output pole against the 2 pF pin load above the common-mode crossover

* compensation
XCc CZ OUT cap_cmim w=37u l=37u $ 2 pF Miller capacitor, 60 degrees at fast_hot
XRz D2 CZ VSS rhigh w=1u l=6.6u $ 10 kohm, about three times 1/gm of XMdrive for a left-half-plane zero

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
* OUT - OUTREF = (1 + 2 R2/RG) (INP - INN) = 2.26 (INP - INN). The common
* mode passes at unity whatever the resistors, so their mismatch sets only
* the gain and not the offset.
* Each resistor is one long rhigh, because a chain of 94 short units left
* nodes of a few femtofarads between them, on which transients stopped with
* 'timestep too small' in some mismatch samples. The values are low because
* the input pair's gate load on NEG and REFFB adds a pole to each loop.
XR2p OUT NEG VSS rhigh w=1u l=15.0u $ 22.3 kohm at typical, 9 kohm at NEG against the gate load of the pair
XRG NEG REFFB VSS rhigh w=1u l=23.95u $ 35.6 kohm, gain 2.26
XR2n REFFB OUTREF VSS rhigh w=1u l=15.0u $ matched to XR2p

* amplifiers
* Both amplifiers, their networks and their pin loads are the same, so
* whatever VDD does to one it does to the other, and it cancels in OUT - OUTREF.
Xamp INP AMPNEG OUT IBIAS PBIAS VDD VSS diffamp_opamp
Xref INN REFNEG OUTREF IBIAS PBIAS VDD VSS diffamp_opamp

* estimated wire loads
Cw_neg NEG VSS 5f
Cw_reffb REFFB VSS 5f
.ends diffamp_core

* VOREF is not needed by the matched pair and is left unconnected.
.subckt diffamp INP INN OUT OUTREF VOREF IBIAS VDD VSS
Xcore INP INN OUT OUTREF IBIAS NEG NEG REFFB REFFB VDD VSS diffamp_core
.ends diffamp
