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
   channel was 98 mV at typical and 88 mV at ss_1v08_m20 (rx bench,
   ``lo_base_mv``), while the swing was 156 mV and 135 mV
   (``lo_base_swing_mv``). An AC sweep of the LO path showed why: with 120 and
   160 pH, T4 resonated with the buffer collectors and the quad bases near
   99 GHz, so the 4 mA buffer drove a mostly inductive load. T4 is now 300 and
   400 pH, which resonates at 61.5 GHz with the core's estimated wire loads
   (5 fF on each LO wire in rx_core), and the LO buffer tail is cut to
   0.43 mA to hold the fundamental near the budget. A 3 ns LO-only transient
   gave 180, 225 and 148 mV at tt_1v20_27, ss_1v08_m20 and ff_1v32_85. In the
   rx bench the channel gain rose from 18.6, 16.9 and 19.8 dB to 20.7, 19.1 and
   21.8 dB at the same corners, and the power at typical fell from 24.5 to
   19.9 mW (schematic, before the offset DAC and comparator repairs). The
   tuned LO is larger at the slow corner, where the capacitance is high, and
   smaller at the fast one, where the quad's base-collector junction is the
   limit: the stress bench gives 0.571 V at ff_1v32_85 and 0.607 V at
   ss_1v08_m20 (at 1.32 V), against 0.545 and 0.51 V before.

Transient step held down by the XSPICE devices
   The whole make test took 344 CPU minutes against 200. Its decks with the
   SAR (rx, cal) carry XSPICE devices, and ngspice then lowers trtol from 7 to
   1 ("Reducing trtol to 1 for xspice 'A' devices"). The time step was then set
   by the truncation error, not by the 0.4 ps limit: a 6 ns profile of rx at
   tt_1v20_27 took 19,197 accepted and 6,258 rejected steps (0.31 ps on
   average, 81,315 Newton iterations), and a limit of 1 or 2 ps gave the same
   number of accepted steps with more rejections. Device evaluation took 82 %
   of the time. ``set xtrtol=3`` in the rx and cal decks restores a
   truncation tolerance of 3, and the steps then sit at the 0.4 ps limit.
   Against the 0.4 ps runs with trtol 1 (old LO design, rx at tt_1v20_27 and cal
   sample 1 at ss_1v08_m20), it moved the gain by 0.014 dB, the offsets before
   by 0.16 and 0.05 mV and the offsets after by 0.15 and 0.03 mV, and cut the
   CPU time of rx from 1,532 to 975 s. Three larger settings failed. A
   tolerance of 5 or 7 at 0.4 ps stopped at 15.02 ns with "timestep too small"
   in the LO buffer's Q10, at a code edge, and so did 3 with reltol 2e-3. A
   tolerance of 7 with a 0.8 ps limit ran 2.5 times faster than the old runs
   but moved the gain by 0.14 dB and the offsets by 1.0 to 1.3 mV, because the
   LO self-mixing offset depends on the LO phase that a 20-point cycle
   resolves. The step stays at 0.4 ps. The decks save only the nodes that the
   measurements read.

Layout
------

Wire loads refused by LVS
   The first LVS run of the drawn quad stopped on "the schematic holds ideal
   elements", because the cparasitic wire loads of the schematic have nothing
   drawn to match. The estimated loads are removed from quad and lo_buffer,
   whose wire capacitance now comes from extraction.

One centre for both pairings of the quad
   With four single-emitter devices, the switching pairs (Q5 and Q6 on ep, Q7
   and Q8 on en) and the collector groups (Q5 and Q7 on bbp, Q6 and Q8 on
   bbn) cannot both be centred on one point, because the two conditions
   together put Q6 and Q7 on the same spot. A gradient moves the output offset
   in proportion to the distance between the centres of the collector groups,
   so the collector groups get the common centre. The quad is drawn as one row
   (Q5, Q8, Q6, Q7), with bbp on the outer pair and bbn on the inner pair,
   and the switching pairs interleaved. In a 2 x 2 quad with mirror-image
   wires, the LO and RF pairs would come in on adjacent sides. The row takes
   the LO from the south and the RF from the north.

LO at the quad bases with the drawn cells
   The 60.9 GHz fundamental at each quad base was 126 mV with the extracted
   quad and lo_buffer (rx bench, tt_1v20_27, the other cells schematic),
   against 179 mV with the estimated loads of their schematics. The gain stayed
   at 20.7 dB. T4 was tuned with the estimated loads, and the extracted wiring
   is lighter (2.0 fF against 4 fF on each quad base, 2.5 fF against 6 fF on
   each buffer collector), so the resonance moved from 61.5 to 67.5 GHz (AC
   sweep of the LO path). T4 is now 400 pH on each winding, the largest coil
   that the front end allows itself, which resonates at 65 GHz. A 3 ns LO-only
   transient with the extracted cells gives 179, 210 and 157 mV at
   tt_1v20_27, ss_1v08_m20 and ff_1v32_85.

Offset DAC gate drive slowed by its wiring
   In the first drawing of offset_dac the drivers sat in a strip east of the
   switch pairs, and drive_p and drive_n ran back to the switches on
   adjacent Metal2 tracks about 19 um long. Each drive node got 6 to 10 fF
   of wiring, 3.9 fF of it between drive_p and drive_n, which switch in
   opposite directions. The 0.3 um loads of bits 0 to 3 then lifted their
   switch gates up to 0.4 ns late, the bits overlapped on bbp, and the step
   error was 0.88 LSB at tt_1v20_27 and 0.96 LSB at ss_1v08_m20 (dacstep
   bench, offset_dac extracted), against 0.05 and 0.09 LSB on the schematic.
   Each switch pair now has its load and pull-down right below it, mirrored
   about the pair, and each load takes the other node on its gate through a
   poly bend and a short Metal2 crossing. The drive nodes carry 1.4 to 3.5 fF.

Pass gate output on a longer wire than the inverter output
   With the drive fixed, the error at ss_1v08_m20 was still 0.46 LSB. Taking
   the capacitance of code_d alone out of the extracted netlist brought it to
   0.14 LSB, while taking out that of the source nodes or of the code inputs
   left 0.32 and 0.35 LSB. code_d ran 8 um from the pass gate east of the
   pair to the pull-down on the west, code_n 5 um, on adjacent tracks with
   1.8 fF between them. The pass gate now sits west of the pair, next to the
   pull-down that it feeds, so code_d and code_n have equal 4.7 um wires on
   the two halves of one track (0.29 LSB). The track beside them is left
   empty and the code inputs come in on Metal4, which leaves code_d and
   code_n at 1.2 to 1.75 fF. The error is now 0.12, 0.19 and 0.12 LSB at
   tt_1v20_27, ss_1v08_m20 and ff_1v32_85 (dacstep bench, extracted).

nBuLay under every tapped well
   Magic writes nBuLay under every NWell that holds a tap, and on reading the
   GDS back it takes a tapped well under 2.28 um wide for the base of a PNP.
   Bit 0's well of 2.12 um came back as PNPs, and LVS found its PMOS
   missing. Each band's well is now at least 2.62 um tall. The same nBuLay
   failed NBL.b (1.5 um between nBuLay of one net) between the unit array's
   well and the reference's, 1.3 um apart (now 1.65 um), and NBL.e (1 um to
   unrelated N+ Activ) at the pass gate NMOS of bit 3, 0.66 um below the
   well. Neither of its nets reaches vdd through the deck's connectivity, so
   the deck takes it as unrelated. It is placed lower.

Operating point at code 63 with a merged dummy resistor
   The dac and dacstep benches lost their operating point at code 63 at
   ff_1v32_85 (gmin and source stepping failed, and the HBT thermal nodes
   went to NaN) once layout/merge_fingers.py joined the five dummy rppd of
   the resistor array, both ends on vdd, into one device. The unmerged
   netlist converged, and so did either merge alone. A resistor with both
   ends on one net carries no current, so the merge leaves it out, and both
   benches converge (dac span 120.27 mV at ff_1v32_85).

Small slips in the offset DAC drawing
   M1.a found a 0.03 um sliver where a vdd strap of MR1 stopped short of the
   last source strip. M3.d and M2.b found a code via stack with a Metal3 pad
   under 0.144 um2 and a Metal2 notch beside the next via, and the stack now
   sits on that via. After the vss line moved west, LVS found the last source
   strip of MR2 and MR3 open, because their vss buses stopped at the line.
   The buses now always span the row.

Crossed corners
---------------

Noise figure above 9 dB with a slow HBT at 85 C
   At ss_1v08_85 the noise bench gives 10.6 dB against the 9 dB row, from a
   conversion gain of 14.5 dB (schematic). At ss_1v08_m20 the same bench gives
   8.2 dB from 17.1 dB. The loss is in the front end, whose LNA gain falls
   from 17.2 to 14.3 dB at nearly the same collector current (frontend bench).
   The wcs npn13G2 at 85 C sits far below its peak fT at the LNA's current
   density. At 2.4 mA (Nx=6) its fT is 209 GHz against 279 GHz at -20 C, and
   it needs 4.8 mA to reach 274 GHz (hbt bench). The bias generator works as
   designed there, and the fix (a higher current density in the LNA when hot)
   belongs to the front end and the power budget. It is not mended yet, and
   the figures are in doc/crossed_corners.rst.

Offset DAC
----------

Switches that broke before they made
   The bbp switches were driven through local inverters and the bbn switches
   straight from the kit buffers, whose edges took 0.65 ns on a 48 um switch
   gate. While both switches of a bit were off, its source node rose by up to
   0.11 V and then emptied into bbp. Stepping the code from 31 to 32 and back
   left 21.1 and 9.0 mV of error at the comparator's sampling edge, 6.5 LSB
   (dacstep bench, ss_1v08_m20, schematic). Each switch pair is now driven by a
   cross-coupled pair with ratioed loads: a gate is pulled down at once, and
   the other gate is lifted only once it is low, so the switch that turns on
   conducts before the other turns off. In bits 5 to 3 a pass gate gives the
   code the delay of the inverter that makes its complement. Through every
   transition one gate of each pair stays below 0.16 V, and a source node
   rises by at most 12 mV. The error is now 0.09 LSB at ss_1v08_m20, 0.05 LSB
   at tt_1v20_27 and 0.04 LSB at ff_1v32_85.

Cross-coupled NOR gates too slow to turn a switch off
   The first make-before-break drive was a pair of cross-coupled NOR gates.
   Their two series PMOS lifted the 48 um gate in 0.6 ns at ss_1v08_m20, so
   bit 5 still fed bbp late in the settling time and the error was 0.52 LSB
   (dacstep bench). The ratioed pair lifts a gate through one PMOS.

Driver pull-downs that could not win
   With loads and pull-downs of nearly equal width, the driver of bit 0 held
   its gate near mid-rail for 0.3 ns. Every pull-down is now at least twice as
   wide as its load.

Drivers that slowed the kit buffers
   Wider drivers loaded the kit buffers, whose rising edge is slower than their
   falling one, so bit 5 switched up to 0.1 ns after bits 0 to 4 in one
   direction and the error reached 0.73 LSB at ss_1v08_m20 (dacstep bench).
   The drivers are now the smallest that switch a gate in about 0.2 ns.

A complement passed from the code itself
   To save devices, bits 0 to 2 once pulled drive_n down through an NMOS with
   its gate at vdd onto a low code. A rising code then lifted drive_n through
   the same NMOS before drive_p had fallen, so both switches of bit 0 were
   nearly off and its source node rose by 22 mV (dacstep bench, ss_1v08_m20).
   Those bits now keep their inverter, and only the pass gate is left out.

Simulation time of the drivers
   The drivers and the local reference add 34 MOS to the DAC, and the
   degeneration 7 rppd. With the LO running, 3 ns of the channel took 77 s of
   CPU time against 60 s with the first cut, and 75 s with the rppd shorted,
   so nearly all of the cost is the MOS count. The rx bench took 1740 s against
   1250 s at ss_1v08_m20 (schematic, on a loaded machine). The pass gates of
   bits 0 to 2 were left out for this reason.

Flicker noise of the DAC units
   At 10 kHz the DAC carried 49 % of the core's 16.0 nV/sqrt(Hz) at
   tt_1v20_27, nearly all of it flicker noise of the 40u/1u units, and the
   estimate was 10.3 dB. Each unit is now 30u/2u over an rppd of 4 kohm. The
   drain noise current falls from gm^2 Svg to Svg / (1/gm + R)^2, and the
   longer channel lowers Svg. Both the PSP and the rppd models give flicker
   noise in .noise, but the rppd carries too little current for its flicker to
   matter. The DAC's output noise at 10 kHz fell by 7 dB, to 16 % of 12.5
   nV/sqrt(Hz), and the estimate is 8.7 dB (noise bench, tt_1v20_27,
   schematic). Weak inversion was not kept, because it maximises gm/I. The
   rppd takes 30 mV of the 0.15 V that the source, resistor and switch share
   at ss_1v08_m20, code 63, where bit 5 now sits 17 mV into triode and its
   current is 2.2 % below its value at code 32.

Unit current 10 % high with a 16 to 16 reference
   The degenerated units need their own gate line, made by MR1, a copy of the
   bias generator's DAC reference, and MR4, a degenerated diode. MR1 runs at
   0.66 to 0.96 V against 0.31 to 0.46 V in the bias generator, and MR4 at
   0.39 to 0.51 V against 0.1 to 0.2 V in the units, so with 16 units on either
   side I_u came out 10 % high and the load drop at code 63 fell by 6 to 12 mV.
   MR1 now has 15 units against the 16 of MR4.

Operating point at code 63 at the fast corner
   The dacstep bench's operating point at code 63 did not converge at
   ff_1v32_85, and the npn13G2 thermal nodes went to NaN. The bench runs with
   method=gear and reltol=1e-4.

Noise spectrum written from the wrong plot
   A swept .noise leaves its integrated-noise plot current, so writing
   onoise_spectrum after it failed. The noise bench runs one frequency per
   analysis.

Noise figure at 10 kHz at the slow corner
   The estimate at 10 kHz is 9.7 dB at ss_1v08_m20 against 9 dB (noise bench,
   schematic). Of the core's 12.1 nV/sqrt(Hz) there, the quad's HBTs carry
   56 %, nearly all of it white, its rppd loads 25 %, nearly all flicker, and
   the DAC 16 %. Without any DAC noise the estimate would still be 9.1 dB. With
   loads three times as wide and long (the same 300 ohm) it would be 9.0 dB,
   and with such loads and half the DAC's present noise 8.7 dB (.noise of the
   same core, schematic). The loads are the quad's, so the row stands on the
   pending list.

Noise away from mid-scale
   At code 32 the noise that the DAC's units share through their gate line
   cancels, because 32 units feed bbp and 31 feed bbn. At other codes it adds
   in proportion to 2 code - 63. At code 44 the core's output noise at 10 kHz
   is 48.3 nV/sqrt(Hz) against 12.5 at code 32 (tt_1v20_27, schematic), 89 %
   of it flicker noise of the bias generator's tail reference (M7, M16, M17,
   M1, M15, M21) reaching the DAC through vbp, and 3 % from MR1. The first cut
   gave 48.6 nV/sqrt(Hz) there. The noise bench reads code 32 alone.
