* Shaper

* inverter
.subckt shaper_inverter A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static control, minimum size
XMp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x for a mid-supply threshold
.ends shaper_inverter

* two-stage Miller OTA, NMOS input
.subckt shaper_ota INP INN OUT VBN VDD VSS params: rzlength=13.5u
* input stage
XMtail TAIL VBN VSS VSS sg13_lv_nmos w=6u l=2u ng=3 $ 6 uA tail, three reference fingers
XMinp D2 INP TAIL VSS sg13_lv_nmos w=8u l=1u ng=2 $ gm for 30 MHz unity gain with Cc
XMinn D1 INN TAIL VSS sg13_lv_nmos w=8u l=1u ng=2 $ matched to XMinp
XMload1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror load, short for a high mirror pole
XMload2 D2 D1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ matched to XMload1

* output stage
XMdrive OUT D2 VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ eight load fingers at 24 uA, no systematic offset, gm for the 2 pF load
XMsink OUT VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=12 $ 24 uA, twelve reference fingers

* compensation
XCc CZ OUT cap_cmim w=15.2u l=15.2u $ 0.35 pF Miller capacitor, 32 MHz unity gain
XRz D2 CZ VSS rhigh w=1u l={rzlength} $ zero resistor, set by the load of each stage

* estimated wire loads
Cw_d2 D2 VSS 2f
.ends shaper_ota

* resistor bank, 0.15 Mohm on the 0.5 us range, 0.6 Mohm on the 2 us range
.subckt shaper_bank A B SHORT SHORTB VDD VSS
XRfirst A M VSS rhigh w=0.5u l=41.6u $ 135 kohm, minimum width for the least parasitic capacitance
XRextra1 M N1 VSS rhigh w=0.5u l=47.7u $ 155 kohm, short by 4x the switch and parasitic loss of the first segment
XRextra2 N1 N2 VSS rhigh w=0.5u l=47.7u
XRextra3 N2 B VSS rhigh w=0.5u l=47.7u
XMswn M SHORT B VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ the PMOS carries most of the conduction at a 0.6 to 0.9 V level
XMswp M SHORTB B VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ about 1 kohm on, under 1% of the unit
.ends shaper_bank

* unity-gain Sallen-Key biquad
.subckt shaper_biquad IN OUT DRIVE SHORT SHORTB VBN VDD VSS params: c1side=18.26u c2side=17.68u rzlength=13.5u
Xbank1 IN X SHORT SHORTB VDD VSS shaper_bank
Xbank2 X Y SHORT SHORTB VDD VSS shaper_bank
XC1 X OUT cap_cmim w={c1side} l={c1side}
XC2 Y VSS cap_cmim w={c2side} l={c2side}
Xota Y OUT DRIVE VBN VDD VSS shaper_ota rzlength={rzlength}

* estimated wire loads
Cw_x X VSS 5f
Cw_y Y VSS 5f
Cw_out OUT VSS 10f
Cw_drive DRIVE VSS 5f
.ends shaper_biquad

* bias and range controls
.subckt shaper_control VBN RANGE SHORT SHORTB VDD VSS
XMbias VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ 2 uA reference diode
Xinv1 RANGE SHORT VDD VSS shaper_inverter
Xinv2 SHORT SHORTB VDD VSS shaper_inverter
.ends shaper_control

.subckt shaper IN OUT RANGE IBIAS VDD VSS
Xcontrol IBIAS RANGE SHORT SHORTB VDD VSS shaper_control

* low-Q stage first
Xlow IN MID MID SHORT SHORTB IBIAS VDD VSS shaper_biquad c1side=18.41u c2side=17.97u rzlength=4u
Xhigh MID OUT OUT SHORT SHORTB IBIAS VDD VSS shaper_biquad c1side=24.68u c2side=12.31u rzlength=13.5u

* estimated wire loads
Cw_in IN VSS 5f
Cw_bias IBIAS VSS 10f
.ends shaper
