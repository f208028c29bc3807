* Charge-sensitive preamplifier

* two-stage amplifier core
.subckt preamp_core INN INP OUT IBIAS BYPASS VDD VSS
* bias current in, 2 uA
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=8u ng=2

* filter the sink gate line
* The rhigh with 4 pF puts the corner near 20 kHz, under the shaping band, so
* the bias block's current noise does not reach the sinks.
XRN IBIAS vbn VSS rhigh w=0.5u l=680u
XCN vbn VSS cap_cmim w=51u l=51u

* PMOS bias, 2 uA
XMB1 vbpd vbn VSS VSS sg13_lv_nmos w=16u l=8u ng=2
XMPB vbpd vbpd VDD VDD sg13_lv_pmos w=16u l=2u ng=2

* filter the tail gate line to VDD
* 8 pF holds vbp to VDD against the gate-drain overlap of the tail and of
* XMOP, which left 2.5 % of the ripple on the line with 2 pF.
XRP vbpd vbp VSS rhigh w=0.5u l=680u
XCP vbp VDD cap_cmim w=72u l=72u

* short both filters while the bias starts
* Unbypassed, the two lines took 112 to 197 us after the supply ramp to
* settle. The NMOS sees 0.8 V of gate drive on vbn at slow_cold (6 kohm), the
* PMOS only 0.62 V on vbp, so it is four times wider (20 kohm). Off, each
* switch has at most 1.6 mV across it and leaks under 20 fA. The release
* charge, under 2 fC, moves the 25 pF and 13 pF lines by under 0.15 mV.
Xinvb1 BYPASS bypass_n VDD VSS preamp_inverter
Xinvb2 bypass_n bypass_d VDD VSS preamp_inverter
XMBN IBIAS bypass_d vbn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP vbpd bypass_n vbp VDD sg13_lv_pmos w=2u l=0.13u ng=1

* NMOS cascode gate, about 1 uA into a long diode
* The 1 pF holds it against VDD coupled through its PMOS source.
XMB3 vcn2 vbp VDD VDD sg13_lv_pmos w=8u l=2u ng=1
* one resistor drop above vcn for the second cascode
XRCN vcn2 vcn VSS rhigh w=0.5u l=45u
XMNCB vcn vcn VSS VSS sg13_lv_nmos w=0.7u l=10u ng=1
XCV vcn VSS cap_cmim w=25.6u l=25.6u

* PMOS cascode gate, about 1 uA into a narrow diode
* Its source-gate voltage exceeds the cascode's by the headroom the mirror
* needs, and the capacitor ties it to VDD.
XMSGA vcp vbn VSS VSS sg13_lv_nmos w=4u l=8u ng=1
XMAA vcp vcp VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XCGA vcp VDD cap_cmim w=11.5u l=11.5u

* tail, 28 uA, wide for headroom at slow_cold, long for VDD rejection
XMT tail vbp VDD VDD sg13_lv_pmos w=192u l=2u ng=24

* Keep the input gate at 5 um2, so its tunnelling current into IN stays near
* 23 pA at fast_hot. At L = 0.5 um the pair needs less source-gate voltage
* than at L = 1 or 2 um, and draws less gate current for the same area.
* The inverting input drives the diode side, so the first stage does not invert.
XM1 fa INP tail tail sg13_lv_pmos w=10u l=0.5u ng=2
XM2 fb INN tail tail sg13_lv_pmos w=10u l=0.5u ng=2

* folding sinks, 20 uA each, long for output resistance and 1/f noise
XMSA fa vbn VSS VSS sg13_lv_nmos w=160u l=8u ng=20
XMSB fb vbn VSS VSS sg13_lv_nmos w=160u l=8u ng=20

* NMOS cascodes, 6 uA each, long for output resistance
XMCA first vcn fa VSS sg13_lv_nmos w=10u l=1u ng=2
XMCB dbm vcn fb VSS sg13_lv_nmos w=10u l=1u ng=2
* Second cascode on the diode side only. The mirror's diode node follows VDD,
* and one cascode passed 3 % of it to fb, where the sink turned it into an
* unbalanced current. The output side rests at first and needs none.
XMCB2 db vcn2 dbm VSS sg13_lv_nmos w=10u l=1u ng=2

* PMOS load, wide-swing cascode mirror
XMLA pa db VDD VDD sg13_lv_pmos w=4u l=3u ng=1
XMLB pb db VDD VDD sg13_lv_pmos w=4u l=3u ng=1
XMLCA first vcp pa VDD sg13_lv_pmos w=8u l=1u ng=2
XMLCB db vcp pb VDD sg13_lv_pmos w=8u l=1u ng=2

* output stage, 20 uA
* The drive NMOS runs near 10 uA per square, so the first stage rests near
* 0.5 V with headroom for both cascodes. The source's gate line is tied to
* VDD, so its current does not follow the supply.
XMO OUT first VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMOP OUT vbp VDD VDD sg13_lv_pmos w=136u l=2u ng=17

* Miller compensation with a nulling resistor
* About 60 kohm puts a zero near 17 MHz, whose lead holds the reset-mode
* margin where the 1.4 Mohm reset path lags against Cdet at fast_hot.
XCC OUT cz cap_cmim w=10u l=10u
XRZ cz first VSS rhigh w=0.5u l=20u
.ends preamp_core

* feedback transmission gate with its series resistor
.subckt preamp_gate IN OUT GN GP VDD VSS
* minimal NMOS, finger identical to one replica finger
* Its channel charge at the release sets the step left on Cf, so it is of
* minimal width.
XMN x GN IN VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
* minimal PMOS, off by the start of the NMOS ramp
XMP x GP IN VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* 1.4 Mohm keeps the reset path above 1 Mohm at fast_hot
XR x OUT VSS rhigh w=0.5u l=470u
.ends preamp_gate

* logic inverter
.subckt preamp_inverter A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends preamp_inverter

* gate drivers and VWEAK replica
.subckt preamp_driver RESET IWEAK VREFB IBIAS GN GP VDD VSS
* buffer and complement RESET
Xinv1 RESET rb VDD VSS preamp_inverter
Xinv2 rb rd VDD VSS preamp_inverter
Xinv3 rd GP VDD VSS preamp_inverter

* NMOS gate, VDD in reset, VWEAK between events
XMPU GN rb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPD GN rb vlow VSS sg13_lv_nmos w=0.3u l=1u ng=1
XCG GN VSS cap_cmim w=8.1u l=8.1u

* Release the gate through its own copy of VWEAK. The 100 fF on the gate
* lifts vlow off its follower, and the 125 nA sink then lowers both at about
* 1.2 V/us until the follower takes over at VWEAK. The replica node itself
* would be knocked low for microseconds, because its loop recovers at 10 nA.
XMF2 VDD IWEAK vlow VSS sg13_lv_nmos w=0.25u l=1u ng=1
XMS2 vlow IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* VWEAK replica, 400 fingers of the gate NMOS for I0 near 25 pA
XMR IWEAK VWEAK VREFB VSS sg13_lv_nmos w=60u l=0.5u ng=400
* Drive the replica gate from its drain through a follower, because at fast_hot the
* gate sits below VREFB and a plain diode connection would leave the replica in triode.
XMF VDD IWEAK VWEAK VSS sg13_lv_nmos w=1u l=1u ng=1
XMS VWEAK IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* dominant pole of the replica loop
XCD IWEAK VSS cap_cmim w=18u l=18u
.ends preamp_driver

.subckt preamp IN OUT VREF VREFB IWEAK IBIAS RESET BYPASS VDD VSS
Xcore IN VREF OUT IBIAS BYPASS VDD VSS preamp_core
Xgate IN OUT gn gp VDD VSS preamp_gate
Xdriver RESET IWEAK VREFB IBIAS gn gp VDD VSS preamp_driver
* feedback capacitor, 50 fF
XCF IN OUT cap_cmim w=5.72u l=5.72u
.ends preamp
