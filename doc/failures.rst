Design failures
===============

Each failure met while the first transistor cut was brought up, with its cause and the fix. Figures are from the schematic, through ``signoff sim signoff/channel.toml BENCH --corner CORNER`` unless said otherwise.

Every control read as unknown
-----------------------------

Every high output of the sequencer read exactly half the supply in the first d_cosim run. ngspice node names are not case-sensitive, so the digital nodes ``fr`` and the analog nodes ``FR`` of the bridges were one node driven twice. The digital nodes now carry a ``d_`` prefix (``benches/harness.sp``).

Controls lost after an ngspice reset
------------------------------------

In a deck with two transients (``leakage``, ``cdet``, ``rearm``, ``ripple``), the second run lost the hold of its first event. The d_cosim shim for Verilator keeps its table of last outputs across ``reset`` and sends only changes, while the model itself starts afresh. An output that ended the first run high and starts the second run high is never sent, and its node stays low. The wrapper ``rtl/sequencer_cosim.v`` now holds every output low for two clock edges after the model is built, so each level that follows is a change.

Ripple deviation on the VALID edge
----------------------------------

The hold switch releases on the clock edge that ends VALID, so the last samples of a VALID pulse can catch the output moving. The ripple measurement leaves out 10 ns at each end of the pulse (``benches/measure.py``).

Peak detector buffers loaded by the difference amplifier
--------------------------------------------------------

The frozen baseline BASE moved 6.7 mV during a 0.67 fC event while its capacitor moved 0.7 mV (``event``, tt). The current into the difference amplifier's 100 kohm input resistors changes with the signal, and the PMOS buffers had about 17 kohm of output resistance at 3 uA in moderate inversion. The input resistors are now 250 kohm and the buffers run at 5 uA in weak inversion (32 um / 1 um), which leaves 2.6 mV.

Channel gain under the row
--------------------------

The first full channel gave 128 to 136 mV/fC (``event``, tt) against 170 to 230. Besides the loading above, the preamplifier gives 17.8 mV/fC rather than 20, and the follower with its buffer passes 0.77 of the shaper step rather than 0.85. The difference amplifier's ratio was raised from 2.35 to 2.8 (five and fourteen units of 50 kohm), which gave 177.6 to 186.5 mV/fC.

Difference amplifier phase margin
---------------------------------

Both loops of the difference amplifier had about 20 degrees (``stability_diffamp``, tt). The 0.4 pF Miller capacitor put the unity-gain frequency of the OUTREF follower above the second-stage pole on the 2 pF pin load. The second stage now runs at 10 uA and the Miller capacitor is 3.2 pF, which gives 65 degrees or more at tt, slow_cold and fast_hot.

VREF pulled away from its buffer
--------------------------------

The operating point put VREF at 0.78 V while its buffer VREFB sat at 0.351 V (``levels``, tt). The PMOS pseudo-resistor of the filter can't carry the gate tunnelling current of the preamplifier's input pair (15 pA at tt, 43 pA at fast_hot for 24 um2 of gate) without a drop of hundreds of millivolts, so VREF crept off after every bypass. The filter is now 10 Mohm of rhigh with 10 pF, which meets R C^2 = 1e-15 ohm F^2 and drops 0.2 mV.

Preamplifier output below VREF
------------------------------

With VREF fixed, the preamplifier rested 19 mV under VREF at tt and 40 mV under it at fast_hot, so the shaper sat on its OTAs' floor at fast_hot (0.44 V). The feedback gate must carry the input pair's gate current into IN, and at fast_hot that current exceeded the gate's I0 of about 20 pA. The input pair was cut from 24 um2 to 2.9 um2 of gate (16 um / 0.18 um, same W/L), which leaves 6.4 mV at tt and 18 mV at fast_hot. The fast_hot level is still too low for the shaper and the follower, and stays open in ``signoff/pending``. The smaller gate also raises the 1/f noise.

Noise bench gave no value
-------------------------

The enc_2us row errored at every corner in CI, because ngspice aborted the noise analysis ("no such plot named noise1"). Its input source was the harness's leakage source, which has no AC value. The bench now has its own input source with AC 1 and no DC value, since the figure is weighted from the output noise alone. The first run of the fixed bench gave 390 e- at tt (``signoff sim signoff/channel.toml noise --corner tt``), and the row stays open.

Sequencer refused by Icarus
---------------------------

Icarus 13 stopped on the ``inside`` operator in the sequencer's output decodes ("sorry: inside expressions not supported yet"), so the reset test in Icarus could not have compiled it. The decodes are now plain comparisons, and the separate ``clear_latch`` register, which always equalled ``clear``, is gone. The event bench gives the same figures at tt (``make event``).

Start-up figure from a failed measure
-------------------------------------

The startup bench clamps a settling time before the end of the supply ramp to 0 us. A failed measure keeps the value of the line before it, so a failed measure would have passed as 0 us too. Each measure now starts from 1 s, so a failure fails the row. The bias lines settle 7.3 to 7.6 us into the 10 us ramp at tt (``signoff sim signoff/channel.toml startup --corner tt``).
