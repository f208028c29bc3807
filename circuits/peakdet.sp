* Peak detector

* logic buffer inverter
.subckt peakdet_inverter A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends peakdet_inverter

* sampling switch with half-size dummy
* The dummy takes back half of the channel charge that the switch releases
* onto the capacitor when it opens.
.subckt peakdet_switch A B ON OFF VSS
XMS A ON B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 2 kohm at 0.2 V, settles 1 pF in 20 ns
XMD B OFF B VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 $ dummy, half the switch area
.ends peakdet_switch

* PMOS buffer of a held capacitor
.subckt peakdet_buffer IN OUT PBIAS VDD VSS
XMsrc OUT PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ 5 uA, low gm so that its mismatch hardly moves OUT, 0.2 V saturation
XMfol VSS IN OUT OUT sg13_lv_pmos w=64u l=1u ng=16 $ bulk on source, weak inversion for 7 kohm out, 64 um2 for 0.28 mV offset sigma
.ends peakdet_buffer

* clear switch with a dummy on each side
* The dummies keep the two capacitors' gate coupling to the control lines equal.
.subckt peakdet_clear A B ON OFF VSS
XMS A ON B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as the sampling switches
XMDa A OFF A VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 $ half-size dummy
XMDb B OFF B VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 $ half-size dummy
.ends peakdet_clear

.subckt peakdet IN HELD BASE FREEZE HOLD CLEAR IBIAS VDD VSS

* bias
XMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2 uA reference diode, same length as the sink
XMpcopy PBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2 uA into the PMOS diode
XMpdiode PBIAS PBIAS VDD VDD sg13_lv_pmos w=3.2u l=2u ng=1 $ PMOS reference, 2 uA, same length as the sources

* low-pass in front of the follower
* Taper the three sections by four in impedance so that each barely loads the
* one before it. Equal sections form a ladder whose slowest pole is 5 RC (200 ns
* at tt, 0.3 us at slow_cold), and the 0.5 us range then sampled the follower
* input up to 5 mV short of the shaper output. The tapered ladder has its
* slowest pole at 86 ns and still cuts the 20 MHz supply residue by about 140.
XRa IN LP1 VSS rhigh w=1u l=6.6u $ 10 kohm
XCa LP1 VSS cap_cmim w=52u l=52u $ 4 pF
XRb LP1 LP2 VSS rhigh w=1u l=26.5u $ 40 kohm
XCb LP2 VSS cap_cmim w=26u l=26u $ 1 pF
XRc LP2 LP3 VSS rhigh w=1u l=106u $ 160 kohm
XCc LP3 VSS cap_cmim w=12.9u l=12.9u $ 0.25 pF, with the follower's gate

* NMOS follower and sink
* The follower sits in an isolated p-well tied to its source, which removes the
* body effect. Tie the isolating n-well and buried layer to FOL as well, not to
* VDD, because their junction would otherwise couple VDD onto FOL.
XMfol VFOL LP3 FOL FOL sg13_lv_nmos w=10u l=1u ng=10 $ ten times the bias block's replica at ten times its current, moderate inversion for a low gate-source voltage
XRfol VDD VFOL VSS rhigh w=1u l=6.6u $ 10 kohm, 0.1 V drop at 10 uA
XCfol VFOL VSS cap_cmim w=45u l=45u $ 3 pF, 5 MHz corner for the drain junction's supply path
XMsink FOL IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=4 $ 10 uA, 5x reference, saturated above 0.1 V

* control buffers on a filtered supply
* The switch gates sit at the buffers' supply while the switches conduct and
* couple it onto the capacitors, so the buffers draw from an RC filter.
XRlogic VDD VLOGIC VSS rhigh w=1u l=13.2u $ 20 kohm, no DC current
XClogic VLOGIC VSS cap_cmim w=37u l=37u $ 2 pF, 4 MHz corner, 1000 times a switch gate
XIfreeze FREEZE FREEZEB VLOGIC VSS peakdet_inverter
XIfreeze2 FREEZEB FREEZED VLOGIC VSS peakdet_inverter
XIhold HOLD HOLDB VLOGIC VSS peakdet_inverter
XIhold2 HOLDB HOLDD VLOGIC VSS peakdet_inverter
XIclear CLEAR CLEARB VLOGIC VSS peakdet_inverter
XIclear2 CLEARB CLEARD VLOGIC VSS peakdet_inverter

* freeze and hold switches and capacitors
XSfreeze FOL CF FREEZEB FREEZED VSS peakdet_switch
XSbase CF VSS cap_cmim w=26u l=26u $ 1 pF, kT/C 64 uV
XShold FOL CH HOLDB HOLDD VSS peakdet_switch
XShelds CH VSS cap_cmim w=26u l=26u $ 1 pF, matched to the freeze capacitor

* clear switch joins the two capacitors
XSclear CH CF CLEARD CLEARB VSS peakdet_clear

* buffers
XBheld CH HELD PBIAS VDD VSS peakdet_buffer
XBbase CF BASE PBIAS VDD VSS peakdet_buffer

* estimated wire loads
Cw_lp1 LP1 VSS 5f
Cw_lp2 LP2 VSS 5f
Cw_lp LP3 VSS 5f
Cw_vfol VFOL VSS 5f
Cw_vlogic VLOGIC VSS 5f
Cw_fol FOL VSS 10f
Cw_ch CH VSS 3f
Cw_cf CF VSS 3f
Cw_held HELD VSS 5f
Cw_base BASE VSS 5f
.ends peakdet
