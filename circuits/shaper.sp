* Shaper

* inverter
.subckt shaper_inverter A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static control, minimum size
XMp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x for a mid-supply threshold
.ends shaper_inverter

* two-stage OTA, NMOS input, compensated through the input pair
.subckt shaper_ota INP INN OUT VBN VDD VSS
* input stage
* Each input device is split into two halves of equal length, and the
* compensation capacitor returns to the node between them on the INP side.
* A Miller capacitor on D2 held the drive's gate to OUT above the dominant
* pole, so the drive's source-gate voltage took the VDD ripple. With the
* capacitor on S2, D2 follows VDD through the load mirror.
XMtail TAIL VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 $ 4 uA tail, two reference fingers
XMinpa S2 INP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ source half, in triode, the two halves acting as one 1 um device
XMinpb D2 INP S2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ drain half, carries the pair current and the split sink's
XMinna S1 INN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ matched to XMinpa
XMinnb D1 INN S1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ matched to XMinpb

* split sinks
* 6 uA under each drain half, three times the pair's share, raise the drain
* half's gm and put the split node's zero near 60 MHz, twice the crossover.
XMsplita S1 VBN VSS VSS sg13_lv_nmos w=6u l=2u ng=3 $ three reference fingers
XMsplitb S2 VBN VSS VSS sg13_lv_nmos w=6u l=2u ng=3 $ matched to XMsplita

* load mirror
XMload1 D1 D1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ mirror load, 8 uA, short for a high mirror pole
XMload2 D2 D1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ matched to XMload1

* output stage
XMdrive OUT D2 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6 $ six load fingers at 24 uA, no systematic offset, the load's current density for headroom at slow_cold
XMsink OUT VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=12 $ 24 uA, twelve reference fingers

* compensation
XCc S2 OUT cap_cmim w=23u l=23u $ 0.8 pF, about half of its current reaches D2, for a 30 MHz crossover

* estimated wire loads
Cw_d2 D2 VSS 2f
Cw_s2 S2 VSS 2f
.ends shaper_ota

* resistor bank, 0.15 Mohm on the 0.5 us range, 0.6 Mohm on the 2 us range
.subckt shaper_bank A B SHORT SHORTB VDD VSS
XRfirst A M VSS rhigh w=0.5u l=41.6u $ 135 kohm, minimum width for the least parasitic capacitance
XRextra1 M N1 VSS rhigh w=0.5u l=47.7u $ 155 kohm, short by 4x the switch and parasitic loss of the first segment
XRextra2 N1 N2 VSS rhigh w=0.5u l=47.7u
XRextra3 N2 B VSS rhigh w=0.5u l=47.7u
XMswn M SHORT B VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ conducts at the rest level near 0.5 V, the PMOS towards the top of the swing
XMswp M SHORTB B VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 1 to 2 kohm on at typical, up to 32 kohm near 0.55 V at slow_cold, where the held level has settled well before the sample
.ends shaper_bank

* unity-gain Sallen-Key biquad
.subckt shaper_biquad IN OUT DRIVE SHORT SHORTB VBN VDD VSS params: c1side=18.26u c2side=17.68u
Xbank1 IN X SHORT SHORTB VDD VSS shaper_bank
Xbank2 X Y SHORT SHORTB VDD VSS shaper_bank
XC1 X OUT cap_cmim w={c1side} l={c1side}
XC2 Y VSS cap_cmim w={c2side} l={c2side}
Xota Y OUT DRIVE VBN VDD VSS shaper_ota

* estimated wire loads
Cw_x X VSS 5f
Cw_y Y VSS 5f
Cw_out OUT VSS 10f
Cw_drive DRIVE VSS 5f
.ends shaper_biquad

* bias and range controls
.subckt shaper_control VBN RANGE SHORT SHORTB VDD VSS
XMbias VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ 2 uA reference diode

* range inverters on a filtered supply
* The bank switches' gates sit at the inverters' supply and couple it into the
* resistor chains, so the inverters draw from a 100 kHz RC filter. They draw no
* static current, and RANGE is static between events.
XRlogic VDD VLOGIC VSS rhigh w=0.5u l=150u $ about 400 kohm
XClogic VLOGIC VSS cap_cmim w=52u l=52u $ 4 pF
Xinv1 RANGE SHORT VLOGIC VSS shaper_inverter
Xinv2 SHORT SHORTB VLOGIC VSS shaper_inverter

* estimated wire loads
Cw_vlogic VLOGIC VSS 5f
.ends shaper_control

.subckt shaper IN OUT RANGE IBIAS VDD VSS
Xcontrol IBIAS RANGE SHORT SHORTB VDD VSS shaper_control

* low-Q stage first
Xlow IN MID MID SHORT SHORTB IBIAS VDD VSS shaper_biquad c1side=18.41u c2side=17.97u
Xhigh MID OUT OUT SHORT SHORTB IBIAS VDD VSS shaper_biquad c1side=24.68u c2side=12.31u

* estimated wire loads
Cw_in IN VSS 5f
Cw_bias IBIAS VSS 10f
.ends shaper
