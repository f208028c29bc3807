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
XMsrc OUT PBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2 $ 5 uA source, 6 kohm out against the diffamp's 250 kohm
XMfol VSS IN OUT OUT sg13_lv_pmos w=32u l=1u ng=8 $ bulk on source, weak inversion for 7 kohm out, 32 um2 for 1 mV offset sigma
.ends peakdet_buffer

.subckt peakdet IN HELD BASE FREEZE HOLD CLEAR IBIAS VDD VSS

* bias
XMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA reference diode
XMpcopy PBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 2 uA into the PMOS diode
XMpdiode PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ PMOS reference, 2 uA

* low-pass in front of the follower
* Two 60 kohm and 1 pF sections put the poles near 2.7 MHz. The 20 MHz supply
* residue of the shaper is cut by 50 there.
XRa IN LP1 VSS rhigh w=1u l=40u $ 60 kohm
XCa LP1 VSS cap_cmim w=26u l=26u $ 1 pF
XRb LP1 LP2 VSS rhigh w=1u l=40u $ 60 kohm
XCb LP2 VSS cap_cmim w=26u l=26u $ 1 pF

* NMOS follower and sink
XMfol VDD LP2 FOL VSS sg13_lv_nmos w=1.5u l=1u ng=1 $ bulk at VSS, 0.17 V below a 0.65 V input at 10 uA
XMsink FOL IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 $ 10 uA, 5x reference, in saturation above 0.1 V

* control buffers
XIfreeze FREEZE FREEZEB VDD VSS peakdet_inverter
XIfreeze2 FREEZEB FREEZED VDD VSS peakdet_inverter
XIhold HOLD HOLDB VDD VSS peakdet_inverter
XIhold2 HOLDB HOLDD VDD VSS peakdet_inverter
XIclear CLEAR CLEARB VDD VSS peakdet_inverter
XIclear2 CLEARB CLEARD VDD VSS peakdet_inverter

* freeze and hold switches and capacitors
XSfreeze FOL CF FREEZEB FREEZED VSS peakdet_switch
XSbase CF VSS cap_cmim w=26u l=26u $ 1 pF, kT/C 64 uV
XShold FOL CH HOLDB HOLDD VSS peakdet_switch
XShelds CH VSS cap_cmim w=26u l=26u $ 1 pF, matched to the freeze capacitor

* clear switch joins the two capacitors
XSclear CH CF CLEARD CLEARB VSS peakdet_switch

* buffers
XBheld CH HELD PBIAS VDD VSS peakdet_buffer
XBbase CF BASE PBIAS VDD VSS peakdet_buffer

* estimated wire loads
Cw_fol FOL VSS 10f
Cw_ch CH VSS 3f
Cw_cf CF VSS 3f
Cw_held HELD VSS 5f
Cw_base BASE VSS 5f
.ends peakdet
