* Charge-sensitive preamplifier

* folded-cascode amplifier core
.subckt preamp_core INN INP OUT IBIAS VDD VSS
* bias current in, 2 uA
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1
XMB1 vbp IBIAS VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1
XMPB vbp vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=2

* cascode gates
XMB2 vcp IBIAS VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1
* long diode puts the mirror drain about 0.25 V under VDD
XMPCB vcp vcp VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1
XMB3 vcn vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* long diode puts the folding nodes near 0.2 V
XMNCB vcn vcn VSS VSS sg13_lv_nmos w=1u l=3u ng=1

* tail, 60 uA, wide for 0.2 V of headroom at slow_cold
XMT tail vbp VDD VDD sg13_lv_pmos w=100u l=1u ng=50

* Keep the input gate short and small, because its tunnelling current flows into IN
* and the feedback gate must carry it. 24 um2 of gate drew 15 pA at tt and 43 pA
* at fast_hot, more than I0, and pulled the output 40 mV under VREF there.
XM1 fa INN tail tail sg13_lv_pmos w=16u l=0.18u ng=8
XM2 fb INP tail tail sg13_lv_pmos w=16u l=0.18u ng=8

* folding sinks, 40 uA each, long for low noise, wide for 0.15 V of headroom
XMSA fa IBIAS VSS VSS sg13_lv_nmos w=48u l=2u ng=20
XMSB fb IBIAS VSS VSS sg13_lv_nmos w=48u l=2u ng=20

* NMOS cascodes, 8 uA each, wide for a low saturation voltage
XMCA OUT vcn fa VSS sg13_lv_nmos w=32u l=0.5u ng=8
XMCB db vcn fb VSS sg13_lv_nmos w=32u l=0.5u ng=8

* PMOS cascode load, low-voltage cascode mirror
XMLA pa db VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMLB pb db VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMLCA OUT vcp pa VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMLCB db vcp pb VDD sg13_lv_pmos w=8u l=0.5u ng=2

* compensation at the output
XCC OUT VSS cap_cmim w=14u l=14u

* estimated wire loads
Cw_fa fa VSS 5f
Cw_fb fb VSS 5f
Cw_db db VSS 3f
Cw_tail tail VSS 5f
.ends preamp_core

* feedback transmission gate with its series resistor
.subckt preamp_gate IN OUT GN GP VDD VSS
* weak-inversion NMOS, finger identical to one replica finger
XMN x GN IN VSS sg13_lv_nmos w=0.5u l=1u ng=1
* PMOS sized against the NMOS feedthrough
XMP x GP IN VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
* 1.4 Mohm keeps the reset path above 1 Mohm at fast_hot
XR x OUT VSS rhigh w=0.5u l=470u

* estimated wire loads
Cw_x x VSS 2f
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
* long pull-down makes the slow release edge
XMPD GN rb VWEAK VSS sg13_lv_nmos w=0.15u l=8u ng=1

* VWEAK replica, 500 fingers of the gate NMOS for I0 near 20 pA
XMR IWEAK VWEAK VREFB VSS sg13_lv_nmos w=250u l=1u ng=500
* Drive the replica gate from its drain through a follower, because at fast_hot the
* gate sits below VREFB and a plain diode connection would leave the replica in triode.
XMF VDD IWEAK VWEAK VSS sg13_lv_nmos w=1u l=1u ng=1
XMS VWEAK IBIAS VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
* dominant pole of the replica loop
XCD IWEAK VSS cap_cmim w=18u l=18u
.ends preamp_driver

.subckt preamp IN OUT VREF VREFB IWEAK IBIAS RESET VDD VSS
Xcore IN VREF OUT IBIAS VDD VSS preamp_core
Xgate IN OUT gn gp VDD VSS preamp_gate
Xdriver RESET IWEAK VREFB IBIAS gn gp VDD VSS preamp_driver
* feedback capacitor, 50 fF
XCF IN OUT cap_cmim w=5.72u l=5.72u

* estimated wire loads
Cw_in IN VSS 5f
Cw_out OUT VSS 5f
Cw_gn gn VSS 1f
.ends preamp
