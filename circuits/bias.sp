* Channel bias and references

* two-stage reference buffer amplifier
.subckt bias_opamp INP INN OUT IB VDD VSS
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

* output stage
* twice the mirror density so that its gate rests where the mirror does
XM5 OUT o1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM6 OUT pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* compensation
XCC OUT cz cap_cmim w=20u l=20u
XRZ cz o1 VSS rhigh w=0.5u l=35u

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
* 10 Mohm in ten segments
* A pseudo-resistor can't carry the preamp input's gate current (15 pA at tt,
* 43 pA at fast_hot) without moving VREF by hundreds of millivolts, so the
* filter is rhigh. 10 Mohm with 10 pF meets R C^2 = 1e-15 ohm F^2 and drops
* under 0.5 mV.
XR1 VIN n1 VSS rhigh w=0.5u l=330u
XR2 n1 n2 VSS rhigh w=0.5u l=330u
XR3 n2 n3 VSS rhigh w=0.5u l=330u
XR4 n3 n4 VSS rhigh w=0.5u l=330u
XR5 n4 n5 VSS rhigh w=0.5u l=330u
XR6 n5 n6 VSS rhigh w=0.5u l=330u
XR7 n6 n7 VSS rhigh w=0.5u l=330u
XR8 n7 n8 VSS rhigh w=0.5u l=330u
XR9 n8 n9 VSS rhigh w=0.5u l=330u
XR10 n9 VOUT VSS rhigh w=0.5u l=330u
* 10 pF
XCF VOUT VSS cap_cmim w=80.5u l=80.5u
XINV1 BYPASS bypass_n VDD VSS bias_inverter
XINV2 bypass_n bypass_d VDD VSS bias_inverter
* narrow switch keeps the release injection under 0.2 mV on the filter
XMBYP VIN bypass_d bypass_s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 60 kohm in series isolates the buffer from the 10 pF above 270 kHz, so its phase margin holds in bypass
XRBYP bypass_s VOUT VSS rhigh w=0.5u l=20u
.ends bias_filter

* VX divider, 4:1 as in the gain stage
.subckt bias_divider TOP MID BOTTOM VSS
* 2 Mohm and 0.5 Mohm, high enough to load the follower replica by under 10%
XR2 TOP MID VSS rhigh w=0.5u l=169u b=3
XR1 MID BOTTOM VSS rhigh w=0.5u l=169u b=0
.ends bias_divider

.subckt bias IREF BYPASS VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS

* beta multiplier core, 0.5 uA a branch
* PMOS side, cascode gate one resistor drop below the mirror gate
XMP1 pa1 vpp VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPC1 vpp vcp pa1 VDD sg13_lv_pmos w=4u l=1u ng=1
XRCP vpp vcp VSS rhigh w=0.5u l=170u
XMNC2 vcp vcn na2 VSS sg13_lv_nmos w=32u l=1u ng=8
* 8:1 pair at 30 nA a square, deep enough in weak inversion for a PTAT drop
XMN2 na2 ng1 nrb VSS sg13_lv_nmos w=256u l=2u ng=64
XRB nrb VSS VSS rhigh w=1u l=92u

* NMOS side, cascode gate one resistor drop above the mirror gate
XMP2 pb1 vpp VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPC2 vcn vcp pb1 VDD sg13_lv_pmos w=4u l=1u ng=1
XRCN vcn ng1 VSS rhigh w=0.5u l=170u
XMNC1 ng1 vcn nb2 VSS sg13_lv_nmos w=32u l=1u ng=8
XMN1 nb2 ng1 VSS VSS sg13_lv_nmos w=32u l=2u ng=8

* start-up
* long pull-up keeps the idle current near 50 nA
XMSP su VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
XMSD su vcn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMSU vpp su vcn VSS sg13_lv_nmos w=1u l=1u ng=1

* gate-source voltage across a resistor, fed by the PTAT current
XMP3 cb vpp VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMA cb ca VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMB vcpm cb ca VSS sg13_lv_nmos w=4u l=1u ng=1
XRC ca VSS VSS rhigh w=0.5u l=95u
Ccb cb VSS 50f

* PTAT share of the level current, equal to the core branch
XMN3 n3 ng1 VSS VSS sg13_lv_nmos w=32u l=2u ng=8
XMNC3 vcpm vcn n3 VSS sg13_lv_nmos w=32u l=1u ng=8

* level current master, 1 uA
XMPM pm1 vpm VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPCM vpm vcpm pm1 VDD sg13_lv_pmos w=4u l=1u ng=1
XRCM vpm vcpm VSS rhigh w=0.5u l=51u

* block bias lines, 2 uA each
XMO1 o1 vpm VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC1 IBPRE vcpm o1 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO2 o2 vpm VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC2 IBGAIN vcpm o2 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO3 o3 vpm VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC3 IBSHAPER vcpm o3 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO4 o4 vpm VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC4 IBPEAK vcpm o4 VDD sg13_lv_pmos w=8u l=1u ng=2
XMO5 o5 vpm VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMOC5 IBDIFF vcpm o5 VDD sg13_lv_pmos w=8u l=1u ng=2

* amplifier bias, 1 uA each
XMO6 o6 vpm VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC6 ibref vcpm o6 VDD sg13_lv_pmos w=4u l=1u ng=1
XMO7 o7 vpm VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC7 ibvx vcpm o7 VDD sg13_lv_pmos w=4u l=1u ng=1

* VREF level, 1 uA into rhigh
XMO8 o8 vpm VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC8 vlevel vcpm o8 VDD sg13_lv_pmos w=4u l=1u ng=1
XRREF vlevel VSS VSS rhigh w=0.5u l=105u
XBUFREF vlevel VREFB VREFB ibref VDD VSS bias_opamp

* VREF filter
XFILTER VREFB VREF BYPASS VDD VSS bias_filter

* follower replica, a quarter of the peak detector follower at a quarter of its sink
XMO9 o9 vpm VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC9 vshape vcpm o9 VDD sg13_lv_pmos w=4u l=1u ng=1
XMRF vshape vshape vfollow VSS sg13_lv_nmos w=0.5u l=4u ng=1
XRS vfollow VSS VSS rhigh w=0.5u l=68u

* PMOS buffer replica, a quarter of one peak detector buffer at a quarter of its current
XMO10 o10 vpm VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMOC10 VOREF vcpm o10 VDD sg13_lv_pmos w=4u l=1u ng=1
XMRB VSS vfollow VOREF VOREF sg13_lv_pmos w=10u l=2u ng=2

* VX, the gain stage divider replica held at VREFB
XDIVIDER vshape vxmid VX VSS bias_divider
XBUFVX VREFB vxmid VX ibvx VDD VSS bias_opamp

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
.ends bias
