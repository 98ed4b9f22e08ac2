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

comp through the rounding adder
   In the first run of the stock OpenROAD flow (flow/run) the SAR missed
   setup by 1.68 ns at the slow Liberty corner. comp passed through about
   1.9 ns of logic, the keep rule, the next code and the rounding adder of
   the mean, and it arrives late in the cycle (its input delay is 1.625 ns,
   because the comparator's slowest 0.5 mV decision settles 375 ps before
   the SAR's edge at ss_1v08_m20). The SAR now prepares its next state for
   both values of comp from its registers, and comp only picks one of the
   two at the flops, in the module cal_sar_pick, which the flow keeps
   (SYNTH_KEEP_MODULES). The step decode, the clear masks and the swap are
   registered one clock ahead, and the upper bits of the mean are summed a
   clock before the last step, so no register path crosses the decode or an
   adder. yosys proves the outputs identical, clock by clock, to the first
   RTL (equiv_make, equiv_simple -seq 2, equiv_induct). The slack went from
   -1.68 to -0.96, -0.22, -0.11, -0.04 and -0.01 ns over these steps, the
   last on the code output port, whose flop also fed the next-code logic
   through a buffer that the resizer put ahead of the port. The code and swap
   ports now have flops of their own (module cal_sar_out, also kept), loaded
   from the same next state, and the flow meets setup with 0.03 ns and hold
   with 0.05 ns, with no routing violation.

Code later than the benches step it
   In the routed SAR, code and swap leave 0.81 to 0.94 ns after clk_buf at
   the slow Liberty corner (1.08 V, 125 C), while the channel benches give
   the d_cosim SAR 10 ps and its bridges 20 ps, and the dacstep bench steps
   the code 20 to 40 ps after the clock. The path of code[2] in the routed
   SAR (make flow) was two buf_4 of the clock tree, the port flop (dfrbpq_2)
   and an output buf_8; OpenSTA on the routed netlist with its extracted
   wires gives 0.57 ns at the typical Liberty corner and 0.38 ns at the fast
   one. The sarlaunch bench simulates that path on transistors with the
   routed loads, from clk_buf to the code port: 0.79 ns at ss_1v08_m20,
   0.49 ns at tt_1v20_27 and 0.35 ns at ff_1v32_85 (signoff sim, bench
   sarlaunch). Its first version counted the inputs of the buffers and the
   flop that it places in the net capacitances as well, 8 fF too much on the
   flop's output, and gave 0.83, 0.51 and 0.36 ns. So in silicon the code
   reached the DAC about 0.8 ns later at ss_1v08_m20 than in the benches,
   and a decision that followed no wait started while the DAC's drivers were
   still switching.

   The first try at simulating it set the d_cosim model's own delay to
   770 ps. That delay also holds back the model's view of its inputs, so the
   SAR read comp in the comparator's reset and every decision of pass A kept
   its bit (codes 32, 48, 56, 60, 62, 63); three of five runs also stopped
   with "timestep too small" in the quad. The callaunch bench instead puts a
   digital buffer of the launch delay between the SAR's outputs and their
   bridge. With 0.8 ns at ss_1v08_m20 (make cal-launch, runs/cal_launch.csv,
   core extracted, samples 1 to 5) every calibration took 20 clocks and
   ended between 1.4 and 3.2 mV off, against the 8 mV row; sample 4 ended
   2.13 mV off against 1.16 mV with the benches' 10 ps, one code higher,
   because its last two decisions saw the step before them unsettled. The
   decisions after the waits keep nearly two clocks of settling, which is
   why the search survives. The channel benches (benches/sar.inc) now put
   that digital buffer on the SAR's outputs, with the launch of each corner
   chosen by its supply, so the rx, cal, calgrid and powerup figures are
   those of the routed SAR, and the callaunch bench and its record were
   dropped. The dacstep bench still steps the code 20 to 40 ps after the
   clock, so the dac_settling row describes the DAC alone.

Last two decisions taken before the code arrived
   Calibration at ss_1v08_m20 ended three codes from the best code, 9.7 mV
   off, whenever the offset at code 32 lay near +41 to +43 mV, inside the
   spread of the 20 mismatch samples. Both passes stepped 32, 16, 24, 20, 18
   and 17, and dropped bit 1 at code 18, where bb_p - bb_n is about -5 mV.
   With the routed launch the code leaves the SAR 0.79 ns after clk_buf, and
   through rx's kit buffer and the DAC's drivers bb_p - bb_n starts to move
   about 1.15 ns after clk_buf, after the comparator has sampled at the
   falling edge (calgrid bench, 100.8 uA, trace of bb_p - bb_n). From there it
   settles with a time constant of 0.43 ns. So bits 1 and 0, which followed
   no wait, were decided on the settled level of the code before, and the
   error is the same in both passes, so the mean keeps it. The calgrid bench
   steps the offset across more than eight codes in 47 steps, and with that
   search its worst residual was 9.43, 9.61 and 8.38 mV at ss_1v08_m20,
   tt_1v20_27 and ff_1v32_85 (3, 3 and 1 of the 47 offsets over 8 mV). A
   decision needs the clock of its code step and the next, so six settled decisions a pass would take 23 clocks against 20,
   and a decision within one clock would need the launch, the drivers and two
   time constants inside 1 ns, against about 2 ns at ss_1v08_m20. Each pass
   now decides bits 5 to 1, each after a wait, and ends on the odd code
   between its last two candidates. The rounded mean of two odd codes,
   A[5:1] + B[5:1] + 1, sets bit 0, so the final code lies within one code of
   the zero of bb_p - bb_n, and calibration still takes 20 clocks. The worst
   residual over the same 47 offsets is 3.53, 3.53 and 3.77 mV (calgrid
   bench, core extracted, routed launch). The flow meets setup with 0.05 ns
   and hold with 0.08 ns. The lowest code that calibration can leave is now 1.
   In the new route the latest output is code[5], through a buf_1: OpenSTA
   on the routed netlist with its extracted wires gives 0.55 ns at the
   typical Liberty corner and 0.37 ns at the fast one, against 0.57 and
   0.38 ns for the route whose code[2] path the sarlaunch bench simulates,
   so the benches keep that bench's launch, a little late.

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
   of the time, about 11 us a Newton iteration for each PSP transistor, 7 us
   for each HBT and 2 us for each rppd (a 100-device test deck).
   ``set xtrtol=3`` restores a truncation tolerance of 3. On the first cut it
   moved the gain by 0.014 dB and the offsets by at most 0.16 mV, and cut rx at
   tt_1v20_27 from 1,532 to 975 s. Tolerances of 5 and 7 at 0.4 ps stopped at
   15.02 ns with "timestep too small" in the LO buffer's Q10 at a code edge,
   and so did 3 with reltol 2e-3. With the retuned LO, an 8 ns reading of the
   offset at code 32 moved by at most 0.07 mV for every setting up to a
   tolerance of 7 and a 0.8 ps limit, and a limit above 0.5 ps saved nothing
   with a tolerance of 3. Full runs against the 0.4 ps, trtol 1 runs (rx at
   tt_1v20_27, cal sample 1 at ss_1v08_m20, schematic with the quad and LO
   buffer extracted) settled the choice:

   .. list-table::
      :header-rows: 1

      * - Setting
        - rx CPU
        - gain
        - offsets before / after
        - cal CPU
        - offsets before / after
      * - 0.4 ps, trtol 1
        - 1,429 s
        - 20.878 dB
        - 36.109 / 5.832 mV
        - 1,087 s
        - 29.199 / 1.196 mV
      * - 0.5 ps, trtol 3, KLU, chgtol 1e-13, vntol 1e-5, abstol 1e-10
        - 881 s
        - 20.879 dB
        - 36.093 / 5.818 mV
        - 684 s
        - 29.160 / 1.188 mV
      * - 0.45 ps, trtol 3, KLU, chgtol 1e-13, vntol 1e-5, abstol 1e-10
        - 867 s
        - 20.883 dB
        - 36.099 / 5.826 mV
        - 577 s
        - 29.176 / 1.208 mV
      * - 0.8 ps, trtol 7
        - 776 s
        - 20.855 dB
        - 36.044 / 5.764 mV
        - 612 s
        - 29.108 / 1.104 mV

   The LO fundamental at the quad bases read 178.2 mV in the 0.4 ps run,
   179.0 mV at 0.45 ps, 179.6 mV at 0.5 ps and 183.9 mV at 0.8 ps. Resampling
   the 0.4 ps waveform at 0.5 ps lowers its reading, so these are differences
   of the simulated tank, not of the reading. The rx and cal decks run at
   0.45 ps, the largest step that holds every figure within 0.05 dB (the LO
   level moves by 0.04 dB, the gain by 0.005 dB) and 0.2 mV (the offsets move
   by at most 0.03 mV). A step above 0.45 ps saves little with a tolerance of 3,
   because the truncation error then sets the step. The same settings at
   0.4 ps stopped at 1.975 ns, the first falling clock edge, with "timestep too
   small" in the quad's Q8, so a stall at a clock or code edge is not ruled
   out at other corners and samples either. The decks save only the nodes that
   the measurements read, and calibration starts at 4 ns, once the LO offset
   has settled for its 2 ns reading.

CPU time of make test with the extracted core
   With the core extracted, make test takes far more than the 200 CPU minutes
   it must fit in. Bench by bench at tt_1v20_27 on a loaded machine
   (signoff sim under /usr/bin/time): noise 508 s, stress 237 s, latch 221 s,
   dacstep 75 s, stability 19 s, dac 16 s, s11 12 s and startup 5 s. One cal
   sample at ss_1v08_m20 takes 851 s, so the 20 samples alone come to about
   280 CPU minutes, and rx about 20 minutes a corner. A 2 ns profile of the
   cal deck under perf spends 45 % of its time in the PSP model's evaluation
   and 18 % more in the maths library it calls. The channel holds about 155
   PSP transistors (65 in the DAC and its drivers, 30 in the comparator, 22
   in the bias generator, 36 in the kit buffers of the logic signals) and 25
   HBTs, at 1.7 ms a Newton iteration, and the 60.9 GHz LO sets about 2,200
   time points a nanosecond. Three attempts are recorded. The time step and
   truncation tolerance were chosen on the schematic (the entry above), which
   saved 1.6 times. The drawn cells' fingers are merged back into one device
   each (layout/merge_fingers.py), which saved a third. On the extracted core
   a 1 ps step with a truncation tolerance of 7 took 39 % fewer Newton
   iterations over 10 ns of the cal deck, but the full run stopped at 12 ns
   with "timestep too small" in the quad's Q6 at a code edge, and a 1.3 ps
   step with the same tolerance finished sample 1 in 42 % fewer iterations
   with the offset before calibration 0.29 mV and the residual 0.42 mV away
   from the 0.45 ps run, outside the 0.2 mV that the step must hold. The
   calibration's 20 clocks at 500 MHz with the LO running set the floor.

   The floor was then measured. 6 ns of the rx deck at tt_1v20_27 (core
   extracted, ngspice's rusage, idle machine) took 13,376 time points, one
   every 0.45 ps, so the step limit and not the truncation error sets every
   step; 41,856 Newton iterations, 3.1 a point; and 107 s of CPU, 88 s of it
   in loading the devices, 2.1 ms an iteration. A calibration sample at
   ss_1v08_m20 costs 17.7 CPU seconds a simulated nanosecond (851 s for
   48 ns). Even if each run were cut to the 40 ns that the specification
   allows, the 20 samples would take 20 x 40 x 17.7 s = 236 CPU minutes,
   more than the 200 that the whole of make test must fit in, before rx, the
   model and the other benches (about 150 CPU minutes more). With 20
   transistor-level samples of the whole channel and its LO at 60.9 GHz, the
   row is out of reach; it stays on the pending list (make_test_cpu) with
   485 CPU minutes on that machine. On the faster machine
   of the .ci/run of 22 December a sample took about 8 CPU seconds a
   simulated nanosecond, and make test took 233.0 CPU minutes, 133 of them
   in the 20 samples and 36 in the 141 runs of the calgrid bench, which
   steps of at most 10 ps brought down from 64 (the first .ci/run of that
   day, with 5 ps steps).

Model fault not caught at the fast corner
   The planted fault fault_circuit_model (the Gm pair's emitters on vss,
   past Lg) moved the model's input P1dB from -23.4 to -37.8 dBm at
   tt_1v20_27 and from -22.4 to -35.0 dBm at ss_1v08_m20 in the CI run of
   21 December, but at ff_1v32_85 the model bench stopped with "a soft
   limiter misses a measured level by 0.53 dB". With no value at one corner,
   signoff did not count the fault as caught, and it went on the pending
   list.

   Read level by level (frontend.raw of the model bench with the fault,
   ff_1v32_85, schematic), the front end's transconductance into the quad
   emitters was already 0.6 dB below its small-signal 333 mS (AC at 61 GHz) at
   -40 dBm, the lowest level, 3.2 dB below at -32 dBm and 6.0 dB below at
   -26 dBm, the first level past 3 dB and so the last one fitted. No level held
   the small-signal gain, and a tanh could not pass through three levels that
   spanned the whole knee. The front-end deck run alone at 2 dB steps from -56
   to -10 dBm, sound and faulty at the three corners, showed no gain expansion
   at any level. The faulty front end is 1 dB down at -37.0 dBm (ff_1v32_85),
   -35.0 dBm (tt_1v20_27) and -32.5 dBm (ss_1v08_m20). Past its knee its
   current keeps rising at a fraction of its small-signal slope, where a tanh
   levels off, as a differential current does once one side is cut off at the
   quad's DC current. The sound front end is 1 dB down near -19 dBm at every
   corner, with a sharper knee than a tanh, and its compression stops growing
   near 3.3 dB above -14 dBm.

   Two changes make the model follow this. The front-end deck now converts
   EMF/2 at -50 dBm, 0.04 dB from the small-signal gain even with the fault
   at ff_1v32_85, then every 5 dB from -40 to -15 dBm, so that a 1 dB point
   anywhere from -40 to -15 dBm has levels within 5 dB on either side. That
   is one level more: the front-end run took 23.3 s of CPU at ff_1v32_85,
   against 23.6 s before. And every stage and the model now compress by
   x - a3 x^3 up to the limit where its slope has fallen to a leak r, and
   follow a straight line of slope r beyond (vband/fit.py, model/vband_rx.va).
   Its fundamental is 1 dB down at X^2 = 4 (1 - 10^(-1/20)) / (3 a3) for any
   leak up to 0.565, so the model keeps p1db_dbm as its parameter and gains
   compression_leak. The front end's leak is fitted when at least four
   levels are fitted, so that one level is left over to check it; the
   switching core's two levels fit none. One law for the cascade keeps the
   cascade's 1 dB point and fits its leak to the cascade's fundamentals up to
   3 dB of compression. Each fit must still follow every level it fits
   within 0.3 dB, up to the first level 3 dB down.

   The model bench (signoff sim signoff/vband.toml model, core extracted) then
   gives:

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Figure
        - tt_1v20_27
        - ss_1v08_m20
        - ff_1v32_85
      * - model P1dB, sound
        - -22.8 dBm
        - -21.8 dBm
        - -23.2 dBm
      * - model gain less transistors, sound
        - -0.66 dB
        - -0.52 dB
        - -0.92 dB
      * - front-end fit error, sound
        - 0.04 dB
        - 0.02 dB
        - 0.06 dB
      * - model P1dB, with the fault
        - -38.0 dBm
        - -34.6 dBm
        - -39.7 dBm
      * - front-end fit error, with the fault
        - 0.02 dB
        - 0.04 dB
        - 0.03 dB

   The fault now gives a P1dB below -30 dBm at every corner, and signoff's
   faults check, run alone (signoff run signoff/vband.toml --only faults,
   stopped once the patched copy had run), failed input_p1db on the patched
   copy at all three corners, from -39.7 to -34.6 dBm. The sound
   model's P1dB moved about 0.5 dB towards the transistors' power sweep
   (-20.8 dBm at tt_1v20_27, -21.6 dBm at ff_1v32_85; runs/sweep_p1db.csv)
   and stays 1.6 to 2.0 dB below it. Most of the cascade's compression comes
   from the switching core, whose two levels (15 uA and about 1 mA into the
   quad emitters; 0.55 to 0.76 dB down at the upper one) fit its third-order
   term with no level left to check it. That difference is open.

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

Vias with no cut
   The first extraction of the drawn comparator found 156 nets against the
   schematic's 24, because none of the 0.19 um via boxes held a cut. Magic
   cuts Via1 to Via4 only inside a box at least 0.2 um wide. Every via box
   in layout/comparator.tcl is now 0.2 um square, with 0.05 um of metal
   around it.

Metal1 notch at the pair's gate contacts
   The lp and ln vias sat 0.095 um below the gate contacts of the
   preamplifier pair, and the strap between the two pads left a notch under
   the 0.18 um of M1.b. The pair row moved up by 0.1 um.

Buried layer of the well tie
   A 1 um ntap1 carries nBuLay 0.24 um beyond its active area, and NBL.e
   keeps unrelated N+ active 1.0 um away from it. MSWN stood 0.46 um from
   the tie east of the switch row and moved 0.6 um further east.

Contact pad under the minimum area
   MPAT's gate contact joins nothing else on Metal1, because vtail is a
   port, so its 0.26 um pad was under the 0.09 um2 of M1.d. The pad is now
   0.6 um tall.

Latch unit on the wrong tracks
   In the first redrawn latch, the east MLNN and MLPN unit took its drain to
   the latch_p track and its gate to the latch_n track, and LVS found 16
   NMOS devices where the schematic has 15. The unit's two track lists were
   exchanged.

Offset from the clock wiring
   The first drawing had a systematic offset of 1.14 mV (offset bench,
   tt_1v20_27, extracted), and in the latch bench comp never rose, so 12 of
   24 decisions were wrong. Setting each extracted capacitance equal to its
   mirror image, one pair at a time, found the cause. clk_n coupled 1.49 fF
   to latch_p and 1.34 fF to latch_n, because its track ran 1.1 um further
   along the latch_p track and the reset gates' straps crossed the latch_p
   track only. Equal clk_n couplings alone brought the offset to 0.21 mV,
   and about 6 mV of input offset follows from each fF of difference. Every
   track that crosses the axis now carries clk_n, which is its own mirror
   image, or is split at the axis with one net of the pair on each side.
   Two short crossing tracks carry the pair over the axis. The dp, dn,
   amp_p and amp_n tracks are drawn the same way, and clk_n couples 0.920 fF
   to each latch node. The same search found MDLN's drain 0.59 um from the
   latch_n gate strap, with 0.21 fF that latch_p lacked. The dummy load now
   sits 2.4 um clear, which leaves 0.05 fF.

Offset left by the loads
   The systematic offset is now 0.21, 0.09 and 0.26 mV at tt_1v20_27,
   ss_1v08_m20 and ff_1v32_85 (offset bench, extracted). Most of it comes
   from amp_p and amp_n, which differ by 0.06 fF to vss and in their
   coupling to the two resistor bodies. RLN's east end reaches amp_n through
   3.1 um of Metal3 past RLP's vdd end, while RLP's west end climbs 1.3 um
   to amp_p. With equal amp capacitances the offset at ff_1v32_85 would be
   0.03 mV. It stays well under the 0.5 mV test input of the latch bench,
   and calibration removes it. Over 20 mismatch samples at ss_1v08_m20 the
   offset has a sigma of 3.0 mV, or 9.1 mV at 3 sigma against the 12 mV
   budget (offset bench, extracted).

Latch bench input check at the fast corner
   At ff_1v32_85 the latch bench's measurement stopped on its own check,
   because the test input at code 0 was 0.399 mV against the 0.4 mV it
   requires. The schematic comparator gave 0.398 mV in the same tree, so the
   drawn cell was not the cause. The test input stepped 0.15 ns after the
   rising clock edge and had only 0.8 ns to settle through the baseband's
   time constant. It now steps with the clock edge, and reaches 0.413 mV at
   ff_1v32_85 and 0.463 mV at ss_1v08_m20, where the margins are 768 and
   387 ps (latch bench, comparator and quad extracted, DAC schematic).
   With the DAC extracted as well, the input at ff_1v32_85 fell to 0.386 mV,
   because the source nodes of the DAC's unit sources load bb_p and bb_n
   (next entry under Offset DAC) and slow the baseband to a time constant near
   0.45 ns. The test input now steps 0.3 ns before the rising clock edge,
   after the last decision has resolved. It reaches 0.413 mV at ff_1v32_85 and
   0.459 mV at ss_1v08_m20, with margins of 768 and 375 ps (latch bench, all
   four core cells extracted).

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

Tail of the quad far from a substrate tie
   The middle of the quad's 40 um tail rows lay 27.2 um from the nearest
   substrate tie, against the 20 um of LU.b, because the ties sat only at the
   east end of the tail and under the loads. The kit's KLayout deck passed it:
   it flags an N+ Activ shape only when no part of it is within 20 um of a
   tie. A tie now sits at the middle of each tail source bus, and every part
   of the tail is within 16.9 um of one (layout/latchup.py on
   build/layout/quad.gds). The extracted netlist of the quad is unchanged.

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

Operating point of the extracted channel
   With all four core cells extracted, the first run of the whole
   configuration lost the operating point of six benches: dac and dacstep at
   ss_1v08_m20, and s11, stress, noise and latch at ff_1v32_85. Every log
   shows NaN reaching an HBT thermal node in the first Newton iteration, then
   failed gmin and source stepping and a transient operating point that never
   finished, so noise and latch ran into their time-out. The schematic, and
   each cell extracted alone, converged, so the cause is not one device but
   the order in which the solver meets the nodes. Tying the floating dummy
   nets, ``klu``, ``rshunt``, ``pivtol`` and ``itl1`` each failed on the dac
   bench at ss_1v08_m20. ``noopiter`` mended dac but not dacstep,
   ``gminfactor=3`` mended dac and dacstep but not latch, and a ``.nodeset``
   that starts the bias generator's two loops near their working point mended
   dac, latch and s11 but not dacstep. The loops also hold at zero current,
   which is why the solver wanders. benches/sources.inc now gives both the
   nodeset and ``gminfactor=3`` to every channel bench, and all six converge
   (for example dac span 102.06 mV at ss_1v08_m20, latch at ff_1v32_85 in
   304 s of CPU). The reltol of 1e-4 in dacstep and the merged dummy
   resistor of the earlier entry were workarounds for the same fault. At the
   crossings ss_1v32_m20 and tt_bcs_1v32_85 the latch bench still lost one of
   its many operating points (make crossed). The comparator evaluates while
   its clock is low, and the bench clock started low, so every operating point
   found the StrongARM latch balanced between its two states with almost no
   input. The bench clock now starts high, with the comparator in reset, and
   its edges come 25 ps later. With that change alone the dac bench at
   ss_1v08_m20 converges in 12 s. The next run of the whole configuration
   still lost the noise bench at ss_1v08_m20 and the latch bench at every
   corner. Later operating points start from the last solution (a failed one
   leaves NaN that every later one inherits), but the latch bench still failed
   when it changed the code with alter instead of a reset, and ngspice crashed
   when alter changed the length of a PWL. With ``noopiter``, which skips the
   first Newton solve and goes straight to gmin stepping, the noise bench
   converges at all three corners and the latch bench at ss_1v08_m20 and
   ff_1v32_85 (375 and 768 ps of margin), but not at tt_1v20_27. With
   ngspice's default gmin steps instead of gminfactor=3, the latch bench
   converges at tt_1v20_27 and ss_1v08_m20 (669 and 375 ps) and fails at
   ff_1v32_85, so it keeps the default steps and its rows stay pending. The cause of
   the NaN in the first Newton solve was not found. With only bias_gen in the
   deck it still appears, and it is not the HBT self-heating, because it
   stays with selft=0. ngspice's last resort after gmin and source stepping,
   a transient from all nodes at 0 V with the supplies switched on at once,
   also stopped on "timestep too small". The latch bench now sets that
   transient to ramp the supplies over 200 ns and run to 1 us, like the
   startup bench's ramp, with ``optran 0 1 1 1n 1u 200n`` after each reset
   (a reset clears it). Two of its operating points at ff_1v32_85 come from
   that transient, and the bench gives 669, 375 and 768 ps of margin and
   0.030, 0.043 and 0.036 LSB of kickback at tt_1v20_27, ss_1v08_m20 and
   ff_1v32_85 (signoff sim signoff/vband.toml latch, extracted core).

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
   the figures are in doc/crossed_corners.rst. With T4 retuned and the core
   extracted, the same crossing gives 8.88 dB at 100 MHz, which meets the
   row, and 10.8 dB at 10 kHz against the 9 dB own row (noise bench, make
   crossed).

Switching bench on the extracted core
   At the crossings the switching bench stopped on the tail currents, which it
   read from the schematic's device names (``xm1``), and seven of eight runs
   passed their time-out over 20 ns of LO with the extracted core. Each tail
   now returns through its own 0 V ground probe, and the bench converts one IF
   period after 2 ns (12 ns in all), which takes 12 to 17 minutes of CPU
   (make crossed).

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

Large steps unsettled at the comparator's decision
   With the core extracted, one of the 20 mismatch samples (sample 4) ended
   8.72 mV off at ss_1v08_m20 (cal bench, CI run of the whole configuration),
   against the 8 mV row. Its trace showed the search at code 24, one clock
   after the step from 16, taking bb_p - bb_n as -0.6 mV while it settled to
   +7.6 mV, so both passes kept bit 3 and ended at code 24. The step from 24
   to 20 was 53 % unsettled at the decision and the step from 16 to 24 about
   a third, against the 0.27 LSB of the one-LSB step that the dac_settling row
   measures. Each switch sits in triode between its unit's drain and bb_p or
   bb_n, so every unit's drain capacitance hangs on the baseband. The extracted
   source nodes carry 1.16 pF of wiring (src5 alone 484 fF, mostly to the
   degeneration nodes of the interleaved units) beside the devices' own, and
   with the quad loads this gives bb_p - bb_n a time constant near 0.45 ns.
   The bit that turns off also lags, because its gate is lifted only after the
   other gate has fallen. A cascode would isolate the drains, but the units
   have about 130 mV of drain-source voltage at ss_1v08_m20 and the quad's
   collectors cannot sit lower. The SAR was made to wait one clock after every
   step of 16, 8 and 4 codes and after the return to code 32, and to ignore
   that clock's decision. A calibration took 20 clocks instead of 15, the limit
   of the calibration_clocks row. With waits after the steps of 16 and 8 codes alone,
   sample 4 ended 7.97 mV off, because the step of 4 codes was still half
   unsettled. With all four waits the first four samples end between 0.10 and
   2.54 mV off (cal bench, ss_1v08_m20, core extracted). The calibration
   transient became 48 ns long instead of 38 ns, longer than the 40 ns that
   the specification gives each run of ``make cal-mc``. This is listed in
   signoff/pending. The steps of 2 and 1 codes kept no wait, which the entry
   on the last two decisions of each pass (Comparator and logic) removes.

Redundant search in place of the waits
   A search with steps of 16, 8, 4, 2, 2 and 1 codes and no waits would take
   15 clocks, so a calibration run would fit in 38 ns. A behavioural model
   of the SAR (Python, first-order settling of bb_p - bb_n, comparator offset
   cancelled by the swap) gave the same worst residual as the search with
   waits at a time constant of 0.45 ns. Its redundancy tolerates 2 codes of
   error at each of the first four decisions, but the extracted DAC left
   steps of 8 and 4 codes a third and a half unsettled at the decision (the
   entry above), about 2.7 and 2.1 codes, so the search was not built.

Drivers as skewed inverters
   Making each switch driver a pair of skewed inverters (the loads' gates on
   the pull-downs' inputs instead of the other drive node) lifts the turning
   off gate at once. In the dacstep deck with the LO off at ss_1v08_m20
   (schematic DAC) the error of the step from 24 to 20 fell from 30 to 16 %
   and of the step from 24 to 16 from 18 to 10 %, while the lower gate of each
   pair stayed below 0.25 V. The change needs the driver wiring of the drawn
   DAC redone and was not made. It would shorten the waits' need, not remove
   it, because the source-node time constant stays.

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
