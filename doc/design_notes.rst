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
   The 60.9 GHz fundamental at each quad base is 126 mV with the extracted
   quad and lo_buffer (rx bench, tt_1v20_27, the other cells schematic),
   against 179 mV with the estimated loads of their schematics. The gain stays
   at 20.7 dB. T4 was tuned with the estimated loads, and the extracted wiring
   is lighter (2.0 fF against 4 fF on each quad base, 2.5 fF against 6 fF on
   each buffer collector). T4 must be tuned again once vband.toml simulates
   the drawn cells. It is not mended yet.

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
