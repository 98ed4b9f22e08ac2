Design notes
============

Each entry is a design failure met while building the channel: what failed,
its cause and its fix. Figures name the bench and corner that gave them, and
come from the schematic unless they say otherwise.

Front end
---------

Input real part at half the hand value
   With the hand values (Lb 150 pH, Le1 22 pH) the input was 23 ohm and S11
   was -6.8 dB at 61 GHz (frontend bench, tt_1v20_27). Q1's collector load,
   reflected through Cbc, takes much of the wT Le real part. Le1 was raised to
   56 pH, which gives -15.9 dB worst over 57 to 66 GHz.

Interstage tuned to 45 GHz
   One tuning met S11 and gave 18.7 dB at 61 GHz, but peaked at 27.7 dB near
   47 GHz, so the band sat on the skirt of the response. A sweep from 1 GHz to
   1 THz showed it. T1 and T2 were retuned with the out-of-band gain held
   down, and the gain now peaks at 19 dB near 55 GHz.

Gm stage starved by its degeneration coil
   With Lg at 293 pH, Q3 fell to 1.77 mA. The lumped coil model carries its
   61 GHz loss (w L / Q) as a series resistance, so it is also a DC resistance
   (11 ohm here) that the Nx=1 replica does not see. Lg was held near 120 pH,
   and T3 sets the transconductance instead. The same DC drop leaves every
   front-end stage 9 to 23 % below its planned current.

Coil values out of reach
   A search over coil values put 875 pH on the T3 secondary, which no compact
   spiral gives. Every coil is now kept at or below 400 pH.

Switching core and bias
-----------------------

Wide single-finger PMOS off its curves
   A 160 um PMOS drawn as one finger needed more Vsg than a 10 um device at the
   same current density. Every device now uses fingers of 5 um or less.

Tail currents that follow their drain
   The lv NMOS output conductance is large even at L = 1 um. With diode
   references the quad tail was 16 % low at ss_1v08_m20 (0.19 V on its drain)
   and 15 % high at ff_1v32_85 (0.53 V). The tails use L = 1 um, R_L is 300
   ohm and the DAC full scale is about a quarter of the quad tail, which keeps
   the load drop at 0.155 to 0.296 V over codes and corners (dac bench).

Flat current with a temperature slope
   The tail's drain-voltage dependence added a positive temperature slope to
   the flat current. The reference now sums one PTAT unit and four Vbe/R
   units, which leaves -1.2 % from -20 to 85 C, nearly cancelled by R_L.

PTAT loop stalled during the supply ramp
   The release transistor of the start-up branch sensed the Q1 base. Leakage
   lifted that node to 0.52 V, released the kick, and the loop sat at a few nA
   with 11 pF on its gate line. The branch now releases on a copy of the loop
   current compared with a weak pull-down, and kicks the bases through a PMOS.

Vbe/R loop oscillated
   With M8 mirrored from its own gate, the positive path through M8, Q11 and
   Q12 had a gain of 1 + Ic(Q10) / I(M6), always above one, so the loop had a
   right half-plane pole. M8 is now fed from the PTAT gate line, which leaves a
   purely negative loop with 64 to 94 degrees of phase margin with 5 pF.

Slow start-up at the slow corner
   Start-up took 408 ns at ss_1v08_m20, close to the 500 ns limit, from the gate
   load of 1 um PMOS mirrors and an 8 pF compensation capacitor. The mirrors
   use L = 0.5 um, the kick is 10 um wide and the capacitor is 5 pF, which
   gives 247 ns (startup bench).

Start-up sense without margin
   A quarter-unit sense device (3 uA) barely beat the 2.4 uA pull-down. It is
   now a half unit, and the sense nodes sit within 30 mV of VDD in operation.

LO amplitude read before it settled
   Early sweeps read the LO at the quad bases in a 0.15 to 0.25 ns window. T4
   was chosen again from readings at 2.5 to 3 ns, after the start of the LO.

Comparator and logic
--------------------

SR latch that drove itself
   With the NAND latch wired straight to the StrongARM outputs, the NAND whose
   lower transistor was on loaded its node by about 1 fF more. That favoured
   the stored state, and the comparator decided "+" at -5 mV. Two equal
   inverters per side now sit between the latch nodes and the NAND inputs.

Decision too slow
   The first sizing decided in 600 ps at typical and 1.24 ns at the slow
   corner. comp is now taken from the set-side NAND, the clock inverter and
   tail are larger, and the input pair is wider and shorter, which gives
   454 to 503 ps at 0.5 mV (latch bench, tt_1v20_27).

Offset from the latch NMOS
   With a 10u/0.4u input pair the offset was 17 to 20 mV (3 sigma). The latch
   NMOS reached the input at 0.6 to 0.73 of their mismatch, because the
   integration gain was about 1.5. The pair is now 24u/0.2u and the latch
   NMOS 8u/0.3u.

Offset that changed with swap
   With 2 um switches the offset changed by 2 mV rms between the two swap
   states, from switch on-resistance mismatch times the kick-back. Averaging
   the passes does not remove it. The switches are 12 um wide and the tail
   current is limited.

Reset memory at the slow corner
   Once the latch grew, 1 um reset PMOS left 26 mV on the latch nodes at
   ss_1v08_m20. They are now 3 um on dp and dn and 2 um on the latch nodes.

Comparator clock one buffer late
   At ss_1v08_m20 the first latch bench found comp 802 ps (rising) and 879 ps
   (falling) after the falling clock edge, with two wrong decisions of eight.
   The comparator took its clock through a kit buffer in rx (about 110 ps)
   while the SAR took the bench clock, which left about 0.84 ns of the 1 ns
   half period. rx now brings its buffered clock out as clk_buf, from one
   sg13g2_buf_4, and the SAR samples on that edge.

Falling comp one gate deeper
   comp rose when set_n fell but fell only after q_n rose through the second
   NAND, one gate later. The SR latch and its second inverters are gone. comp
   is now one inverter after latch_p and returns low in every reset phase, so
   a + decision is one stage deep and a - decision needs no edge at all. A
   falling and a rising comp cannot pass the same number of inverting stages,
   because both start from a falling latch node. The inverter on latch_n
   drives a dummy kit buffer input, to keep both latch nodes equally loaded.
   comp holds until 146 ps after the rising edge at ff_1v32_85 (latch bench,
   schematic).

Latch regeneration near threshold
   At ss_1v08_m20, Vtn (about 0.50 V) and abs(Vtp) (about 0.58 V) add up to the
   supply, so the latch nodes stall near 0.47 V with no overdrive on either
   latch device. The regeneration time constant there was 65 to 100 ps
   (comparator alone behind 200 ohm, 0.5 mV), and wider latch devices added as
   much capacitance as current. The latch now starts from a larger imbalance,
   behind a preamplifier with a gain of 4.5 at ss_1v08_m20 and 3.3 at
   ff_1v32_85. The smallest margin is 359 ps at ss_1v08_m20 (latch bench,
   schematic), with 631 ps from the falling edge of clk_buf to comp.

Kick-back turned differential by the DAC
   Each evaluation draws the pair's gate charge from lp and ln as the tail and
   the pair drains fall. The DAC's source nodes sit on whichever side their
   bits steer to, so bb_p and bb_n took that charge into unequal capacitance.
   With the first cut the shift of bb_p - bb_n at the decision was -11.8 mV at
   code 0 and -3.1 mV at code 17, with the same sign in both swap states
   (latch bench, ss_1v08_m20, schematic). The faster latch without a
   preamplifier made it -12.7 mV, with bb_p 37 mV and bb_n 14 mV down. The
   preamplifier's cascode now keeps the latch's kick off lp and ln, and the
   shift left after the swap is 0.13 mV (0.04 LSB) at code 0 and the same
   corner.

Local capacitance too small to help
   A 150 fF MIM capacitor on lp and on ln only halved the kick at code 0
   (-6.5 mV, latch bench, ss_1v08_m20). The charge still reaches bb through the
   230 ohm switches within the decision time, and a capacitance large enough
   would slow the DAC's settling at bb.

Cancelling devices out of step
   Dummy NMOS devices of the pair's size, gate on lp and ln and channel on
   clk_n, should return the gate charge that the pair draws. They loaded clk_n
   so much that they kicked lp up by 117 mV long before the tail fell, and the
   kick at code 0 grew to -15 mV (latch bench, ss_1v08_m20).

Small latch behind the preamplifier
   With the preamplifier in place the latch was first shrunk to 4u/0.13u
   NMOS and 2u PMOS. Its regeneration time constant grew to 116 ps (comparator
   alone) and the margin fell to 218 ps (latch bench, ss_1v08_m20). The latch
   devices went back to 8u/0.2u and 4u/0.13u.

Preamplifier pair at the edge of saturation
   With an 8 um cascode the preamplifier's input pair had 95 mV across it at
   ss_1v08_m20 and a gain of 4.2. The cascode is 24 um, which gives 135 mV and
   a gain of 4.5, and 3.3 at ff_1v32_85.

Offset near its budget at the fast corner
   The preamplifier's gain falls to 3.3 at ff_1v32_85, so more of the latch's
   offset reaches the input there. The loads went from 4 to 5 kohm and the
   cascode from 8 to 24 um. The offset bench gives a 3 sigma offset of
   10.1 mV at ss_1v08_m20 and 11.8 mV at ff_1v32_85 (40 samples each,
   schematic), against the 12 mV that both passes must reach.

Test input that missed its level
   The latch bench nulls bb_p - bb_n at each code with its test input, from two
   operating points. At code 0 the test input needs over 2 V across its
   10 kohm, the loads bend over that range, and the first input was 0.68 mV
   where 0.5 mV was meant. One correction step for each level, from an
   operating point at that level, brings every input within 0.07 mV, most of
   it the step's settling.

Verilator library name
   ngspice vlnggen names its library after a ``.v`` argument, and with only
   ``.sv`` sources it writes ``.so``. The Makefile moves that file to
   ``build/cosim/cal_sar.so``.

d_cosim delay
   Not only the bridges but d_cosim itself defaults to a 1 ns delay, which
   would eat half a clock. Every bench sets ``delay=10p`` on the model.

Channel
-------

LO at the quad bases below its budget
   The plan budgets 0.15 V peak of LO at each quad base. The switching bench
   read 0.154 V at tt_1v20_27 as half the peak-to-peak swing, but that swing
   holds a 2 LO ripple from the emitters. The 60.9 GHz fundamental in the
   channel is 98 mV at typical and 88 mV at ss_1v08_m20 (rx bench,
   ``lo_base_mv``), while the swing is 156 mV and 135 mV
   (``lo_base_swing_mv``). The gain rows are met with it, so it stays as it is
   until the corners are closed, and the rx bench now prints both.
