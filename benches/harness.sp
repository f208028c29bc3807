* Channel harness
* The including deck sets range_src, rst_src, hits (Xhit instances) and these
* parameters before the include: cdet, ileak, rip_sine, rip_square, rip_phase,
* rip_square_delay, supply_start (share of vdd at time 0) and supply_ramp.

* Supply with ripple
Vsupply vdd_dc 0 PWL(0 {supply_start*vdd} {supply_ramp} {vdd})
Vsine vdd_sine vdd_dc SIN(0 {rip_sine} 100k 0 0 {rip_phase})
Vsquare vdd_src vdd_sine PULSE({-rip_square} {rip_square} {rip_square_delay} 2n 2n 23n 50n)
Rsupply vdd_src VDD 1
VSS VSS 0 0

* Detector pad
Cdet IN 0 {cdet}
Ileak IN 0 DC {ileak} TRRANDOM(1 50n 0 {sqrt(1.602e-19*abs(ileak)/50n)} 0)

* Reference current with finite output resistance
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg

* Clock, digital from the start
* An analog clock's 2 ns edges held every transient to sub-nanosecond steps 40
* million times a second, though no analog block sees CLK. Its rising edges
* stay at 11 ns plus 50 ns steps, where the analog one crossed vdd/2.
Vclock_control clock_control 0 0
Aclock clock_control d_clk clock_20mhz
.model clock_20mhz d_osc(cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5
+ init_phase=100.8 rise_delay=1e-12 fall_delay=1e-12)

* Logic pins through source resistance
Rrange range_src RANGE 1k
Crange RANGE 0 50f
Rrst rst_src RST_N 1k
Crst RST_N 0 50f
Rstrobe STROBE 0 1k
Cstrobe STROBE 0 50f

* Sequencer through d_cosim
Ain [RST_N STROBE RANGE] [d_rst_n d_strobe d_range] pin_in
Aseq [d_clk d_rst_n d_strobe d_range] [d_freeze d_hold d_reset d_clear d_bypass d_valid d_ready] sequencer
Aout [d_freeze d_hold d_reset d_clear d_bypass d_valid d_ready] [FREEZE HOLD reset_seq clear_seq bypass_seq VALID READY] pin_out
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="$ROOT/build/sequencer_cosim.so"
Rvalid VALID 0 1Meg
Rready READY 0 1Meg

* Reset outputs held high at the operating point
* While RST_N is low the sequencer drives RESET, CLEAR and BYPASS high, but
* d_cosim keeps every output low for the first two clock edges, so the
* operating point saw an armed preamplifier whose input is held only by the
* gate in weak inversion. Hold the three high for the first 150 ns, as the
* sequencer does from its second clock edge. A deck that needs the armed
* operating point solves once with the hold, turns it off with
* alter @vop_hold[pwl] = [ 0 0 1 0 ], and solves again.
* Every channel operating point needs gmin stepping for the bias block's
* start-up, and steps of the default factor of 10 failed at some corners.
.option gminfactor=1.5
Vop_hold op_hold 0 PWL(0 {supply_start*vdd} 150n {supply_start*vdd} 151n 0)
Breset RESET 0 V=max(v(reset_seq), v(op_hold))
Bclear CLEAR 0 V=max(v(clear_seq), v(op_hold))
Bbypass BYPASS 0 V=max(v(bypass_seq), v(op_hold))

* Channel
Xdut IN OUT OUTREF IREF RANGE FREEZE HOLD RESET CLEAR BYPASS VDD VSS channel
Cout OUT 0 2p
Coutref OUTREF 0 2p

* Charge pulse with its strobe
* The pulse leaves IN as the pad collects electrons. The strobe is a current
* into the 1 kohm of Rstrobe, a source of 1 kohm with 2 ns edges.
.subckt hit IN STROBE q=0 t0=0 width=150n edge=10n strobe_delay=0 strobe_width=20n strobe=1
Icharge IN 0 PULSE(0 {q/width} {t0} {edge} {edge} {width-edge} 1)
Istrobe 0 STROBE PULSE(0 {strobe*vdd/1k} {t0+strobe_delay} 2n 2n {strobe_width} 1)
.ends hit
