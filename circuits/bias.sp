* Channel bias and references

* two-stage reference buffer amplifier
.subckt bias_opamp INP INN OUT IB VDD VSS drive=4
* bias current in, PMOS gate out
XMB IB IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMB2 pbias IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMPB pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* input stage
XMT tail pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1
* pair area for 1.2 mV offset sigma, bulk on tail for headroom at 0.35 V
XM1 o1 INP tail tail sg13_lv_pmos w=8u l=2u ng=2
XM2 d1 INN tail tail sg13_lv_pmos w=8u l=2u ng=2
XM3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XM4 o1 d1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* output stage, drive times 1 uA
* the mirror's current density, so that its gate rests where the mirror does
XM5 OUT o1 VSS VSS sg13_lv_nmos w={2u*drive} l=2u ng={drive}
XM6 OUT pbias VDD VDD sg13_lv_pmos w={4u*drive} l=1u ng={drive}

* compensation
* The nulling resistor stays well under 1/gm of the input pair. Above its zero
* the gain flattens at gm1 Rz, and at 95 kohm that shelf stayed above unity
* to 40 MHz at ss, -20 C. At 9 um the noise bench's operating point did not
* converge at tt, so the resistor is 10 um.
XCC OUT cz cap_cmim w=20u l=20u
XRZ cz o1 VSS rhigh w=0.5u l=10u

* estimated wire loads
Cw_o1 o1 VSS 2f
Cw_out OUT VSS 5f
.ends bias_opamp

* logic buffer inverter
.subckt bias_inverter A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bias_inverter

* VREF filter and bypass
.subckt bias_filter VIN VOUT BYPASS VDD VSS
* 20 Mohm in ten segments
* A pseudo-resistor can't carry the preamp input's gate current (15 pA at tt,
* 43 pA at fast_hot) without moving VREF by hundreds of millivolts, so the
* filter is rhigh. 20 Mohm with 15 pF gives R C^2 = 4.5e-15 ohm F^2, 17 e- of
* the ENC, and drops under 1 mV.
XR1 VIN n1 VSS rhigh w=0.5u l=660u
XR2 n1 n2 VSS rhigh w=0.5u l=660u
XR3 n2 n3 VSS rhigh w=0.5u l=660u
XR4 n3 n4 VSS rhigh w=0.5u l=660u
XR5 n4 n5 VSS rhigh w=0.5u l=660u
XR6 n5 n6 VSS rhigh w=0.5u l=660u
XR7 n6 n7 VSS rhigh w=0.5u l=660u
XR8 n7 n8 VSS rhigh w=0.5u l=660u
XR9 n8 n9 VSS rhigh w=0.5u l=660u
XR10 n9 VOUT VSS rhigh w=0.5u l=660u
* 15 pF
XCF VOUT VSS cap_cmim w=98.5u l=98.5u
XINV1 BYPASS bypass_n VDD VSS bias_inverter
XINV2 bypass_n bypass_d VDD VSS bias_inverter
* The switch sees only 0.7 V of gate drive above a 0.4 V source at ss, 1.08 V,
* -20 C, so it is wide. Its release charge moves the 15 pF by about 0.1 mV.
XMBYP VIN bypass_d bypass_s VSS sg13_lv_nmos w=2u l=0.13u ng=1
* 18 kohm in series isolates the buffer from the 15 pF, so its phase margin holds in bypass
XRBYP bypass_s VOUT VSS rhigh w=0.5u l=6.6u
.ends bias_filter

* VX divider, 4:1 as in the gain stage
.subckt bias_divider TOP MID BOTTOM VSS
* 2 Mohm and 0.5 Mohm, high enough to load the follower replica by under 10%
XR2 TOP MID VSS rhigh w=0.5u l=169u b=3
XR1 MID BOTTOM VSS rhigh w=0.5u l=169u b=0
* 4 pF across R1 shunts the divider noise above 80 kHz
XC1 MID BOTTOM cap_cmim w=52u l=52u
.ends bias_divider

* mirror gate line filter with power-up bypass
.subckt bias_line_filter IN OUT ON ON_N VSS VDD
* 10 Mohm in two segments
* The resistors sit in an N-well tied to VDD, so that their body capacitance
* pulls the line towards VDD and not towards VSS.
XR1 IN n1 VDD rhigh w=0.5u l=1650u
XR2 n1 OUT VDD rhigh w=0.5u l=1650u
XMN IN ON OUT VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP IN ON_N OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bias_line_filter

.subckt bias IREF BYPASS VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS

* beta multiplier core, 0.5 uA a branch
* PMOS side, cascode gate one resistor drop below the mirror gate
XMP1 pa1 vpp VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPC1 vpp vcp pa1 VDD sg13_lv_pmos w=4u l=3u ng=1
XRCP vpp vcp VDD rhigh w=0.5u l=170u
XMNC2 nc2 vcn na2 VSS sg13_lv_nmos w=32u l=3u ng=8
XMND2 vcp vcn2 nc2 VSS sg13_lv_nmos w=32u l=3u ng=8
* 8:1 pair at 30 nA a square, deep enough in weak inversion for a PTAT drop
XMN2 na2 ng1 nrb VSS sg13_lv_nmos w=512u l=4u ng=128
XRB nrb VSS VSS rhigh w=1u l=92u

* NMOS side, cascode gates one and two resistor drops above the mirror gate
XMP2 pb1 vpp VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPC2 vcn2 vcp pb1 VDD sg13_lv_pmos w=4u l=3u ng=1
XRCN2 vcn2 vcn VSS rhigh w=0.5u l=140u
XRCN vcn ng1 VSS rhigh w=0.5u l=170u
XMNC1 ng1 vcn nb2 VSS sg13_lv_nmos w=32u l=3u ng=8
XMN1 nb2 ng1 VSS VSS sg13_lv_nmos w=64u l=4u ng=16

* start-up
* long pull-up keeps the idle current near 50 nA
XMSP su VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
XMSD su vcn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMSU vpp su vcn VSS sg13_lv_nmos w=1u l=1u ng=1

* gate-source voltage across a resistor, fed by the PTAT current
XMP3 pc3 vpp VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPC3 cb vcp pc3 VDD sg13_lv_pmos w=4u l=3u ng=1
XMA cb ca VSS VSS sg13_lv_nmos w=8u l=1u ng=2
* no cascode: the loop through XMA holds ca, so XMB's drain current does not
* follow vcpm, which has no room for a cascode at slow_cold
XMB vcpm cb ca VSS sg13_lv_nmos w=16u l=4u ng=1
XRC ca VSS VSS rhigh w=0.5u l=95u
* 50 fF. With about 120 fF of XMB's gate it sets the loop's dominant pole:
* crossover 7 to 12 MHz at 90 to 91 degrees at tt, slow_cold and fast_hot,
* against 11 to 16 MHz at 88 to 90 degrees without it.
XCcb cb VSS cap_cmim w=5.72u l=5.72u

* PTAT share of the level current, equal to the core branch
XMN3 n3 ng1 VSS VSS sg13_lv_nmos w=64u l=4u ng=16
XMNC3 nc3 vcn n3 VSS sg13_lv_nmos w=32u l=3u ng=8
XMND3 vcpm vcn2 nc3 VSS sg13_lv_nmos w=8u l=3u ng=2

* level current master, 1 uA
XMPM pm1 vpm VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPCM vpm vcpm pm1 VDD sg13_lv_pmos w=4u l=1u ng=1
* three quarters of the first drop, so vcpm leaves XMB saturated at slow_cold
XRCM vpm vcpm VDD rhigh w=0.5u l=38u

* mirror gate lines, filtered against VDD
* The filter capacitors return to VDD so that the output gates follow the
* supply above the 1.6 kHz corner. A line that held part of the ripple against
* VDD would modulate every output current. BYPASS shorts the resistors while
* the block starts.
XINVB1 BYPASS bypass_n VDD VSS bias_inverter
XINVB2 bypass_n bypass_d VDD VSS bias_inverter
XLINEP vpm vpmf bypass_d bypass_n VSS VDD bias_line_filter
* 10 pF
XCLINEP vpmf VDD cap_cmim w=80.5u l=80.5u
XLINEC vcpm vcpmf bypass_d bypass_n VSS VDD bias_line_filter
* 2 pF, the cascode gate barely reaches the output current
XCLINEC vcpmf VDD cap_cmim w=36u l=36u

* block bias lines, 2 uA each
XMO1 o1 vpmf VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC1 IBPRE vcpmf o1 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO2 o2 vpmf VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC2 IBGAIN vcpmf o2 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO3 o3 vpmf VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC3 IBSHAPER vcpmf o3 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO4 o4 vpmf VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC4 IBPEAK vcpmf o4 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO5 o5 vpmf VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC5 IBDIFF vcpmf o5 VDD sg13_lv_pmos w=8u l=1u ng=2

* amplifier bias, 1 uA each
XMO6 o6 vpmf VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC6 ibref vcpmf o6 VDD sg13_lv_pmos w=4u l=1u ng=1
XMO7 o7 vpmf VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC7 ibvx vcpmf o7 VDD sg13_lv_pmos w=4u l=1u ng=1

* VREF level, 1 uA into rhigh
* four times the unit area, its 1/f noise reaches the preamp through VREF
XMO8 o8 vpmf VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XMOC8 vlevel vcpmf o8 VDD sg13_lv_pmos w=4u l=1u ng=1
XRREF vlevel VSS VSS rhigh w=0.5u l=105u
* The buffer sources 4 uA, because it charges both 15 pF filters through the
* power-up bypass and so sets how soon VREF follows the level after the bias starts.
XBUFREF vlevel VREFB VREFB ibref VDD VSS bias_opamp drive=4

* VREF filter
XFILTER VREFB VREF BYPASS VDD VSS bias_filter

* follower replica, a tenth of the peak detector follower at a tenth of its sink
XMO9 o9 vpmf VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC9 vshape vcpmf o9 VDD sg13_lv_pmos w=4u l=1u ng=1
XMRF vshape vshape vfollow vfollow sg13_lv_nmos w=1u l=1u ng=1 $ moderate inversion, so the shaper rests near 0.5 V
XRS vfollow VSS VSS rhigh w=0.5u l=40u $ about 110 kohm, the follower source near 0.2 V

* PTAT share of the replica source drop, two core branches into the source resistor
* The follower's own gate-source voltage falls with temperature and process
* faster than VSHAPE does, so the replica source rises about 0.3 mV/K. This
* keeps the follower's sink saturated when hot, and the held level's top inside
* the difference amplifier's input range at 1.08 V when cold.
XLINET vpp vppf bypass_d bypass_n VSS VDD bias_line_filter
* 5 pF
XCLINET vppf VDD cap_cmim w=57u l=57u
XMT1 t1 vppf VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMTC1 vfollow vcp t1 VDD sg13_lv_pmos w=4u l=3u ng=1
XMT2 t2 vppf VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMTC2 vfollow vcp t2 VDD sg13_lv_pmos w=4u l=3u ng=1

* PMOS buffer replica, a quarter of one peak detector buffer at a quarter of its current
XMO10 o10 vpmf VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC10 VOREF vcpmf o10 VDD sg13_lv_pmos w=4u l=1u ng=1
XMRB VSS vfollow VOREF VOREF sg13_lv_pmos w=10u l=2u ng=2

* VX, the gain stage divider replica held at the filtered VREFB
XFILTERVX VREFB vxin BYPASS VDD VSS bias_filter
XDIVIDER vshape vxmid VX VSS bias_divider
* 1 uA, at which its systematic offset leaves the gain stage's rest as designed
XBUFVX vxin vxmid VX ibvx VDD VSS bias_opamp drive=1

* weak current for the feedback gate replica, IREF/100
XMI1 IREF IREF VSS VSS sg13_lv_nmos w=20u l=2u ng=10
XMI2 ni2 IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMIC pw vcn ni2 VSS sg13_lv_nmos w=2u l=1u ng=1
* long channel holds the 10:1 ratio without a cascode at 10 nA
XMW1 pw pw VDD VDD sg13_lv_pmos w=10u l=10u ng=10
XMW2 IWEAK pw VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* estimated wire loads
Cw_vref VREF VSS 5f
Cw_vrefb VREFB VSS 10f
Cw_vx VX VSS 10f
Cw_voref VOREF VSS 10f
Cw_vpmf vpmf VSS 2f
Cw_vcpmf vcpmf VSS 2f
Cw_vxin vxin VSS 2f
Cw_vppf vppf VSS 2f
.ends bias
