yermo-vband datasheet
=====================

yermo-vband is a 60 GHz zero-IF receive channel for a short-range radar
presence sensor, on IHP SG13G2. A two-stage common-emitter LNA drives a
transformer-fed double-balanced HBT mixer, whose rppd loads are the
differential baseband output. At power-up a 6-bit PMOS current DAC, a
StrongARM comparator and a SAR search null the baseband DC offset that LO
self-mixing and mismatch leave, so the sensor reads a baseband that sits at
zero. Every RF stage has one npn13G2 between supply and ground, biased at a
constant current density, so the channel works from 1.08 V at -20 C.

.. code-block:: text

               T1          T2 (balun)       T3                          bb_p/bb_n
   rf_in -Lb-[LNA1]--)(--[LNA2]--)(==[MIXER_GM]==)(==[QUAD + rppd loads]==+==> 2k || 100f
     ^ leak   |Le1         |Le2        |Lg          ^                     |
     |        '-- bias_gen: PTAT and flat currents --> tails, bases       +--[OFFSET_DAC] <- code[5:0]
   lo_p/lo_n ---[LO_BUFFER]==)(== T4 ======= quad bases                   +--swap--[COMPARATOR]-> comp
                                             clk 500 MHz, rst_n, cal_en --> [cal_sar] -> code, swap, cal_done

The IP is the SPICE subcircuit rx (spice/rx.spice) with the SystemVerilog
module cal_sar (rtl/cal_sar.sv) beside it. The quad, the LO buffer, the DAC
and the comparator are drawn and extracted. The LNA, the transconductor and
the bias generator are schematics with estimated wire loads, and the coils
and transformers are lumped models with a Q of 10 and a coupling of 0.7.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - rf_in
     - in
     - RF input, 50 ohm, 57 to 66 GHz
   * - lo_p, lo_n
     - in
     - LO 100 MHz below the tone, 0 dBm differential, 50 ohm a side
   * - bb_p, bb_n
     - out
     - differential baseband into 2 kohm parallel 100 fF
   * - clk
     - in
     - 500 MHz calibration clock
   * - rst_n
     - in
     - active-low reset of the calibration logic
   * - cal_en
     - in
     - a rising edge starts a calibration
   * - cal_done
     - out
     - high once the code is set
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -20 to 85 C

Electrical characteristics
--------------------------

The conditions are the specification's bench: RF from 50 ohm at 61 GHz, LO at
60.9 GHz and 0 dBm differential, an LO leak of -40 dBm in phase at the LNA
input, and the 2 kohm parallel 100 fF load. The corners are tt_1v20_27
(typical, 1.20 V, 27 C), ss_1v08_m20 (slow, 1.08 V, -20 C, worst-case
passives and HBT) and ff_1v32_85 (fast, 1.32 V, 85 C, best-case passives and
HBT). Conversion gain is the voltage gain from the available RF voltage
(half the EMF of the 50 ohm source) to the differential IF amplitude at
bb_p - bb_n. The power gain into the 2 kohm load is 16 dB lower. The
calibration benches launch the SAR's outputs 0.79, 0.49 and 0.35 ns after
clk_buf at ss_1v08_m20, tt_1v20_27 and ff_1v32_85, no earlier than the
routed cal_sar does. Every figure is from transistors with the four core
cells extracted, unless its source says model. The last column names the run. Runs marked CI
are the ``signoff run`` inside ``make test`` of the .ci/run named in the
README's results, and the make targets are recorded runs under runs/.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Parameter
     - Limit
     - tt_1v20_27
     - ss_1v08_m20
     - ff_1v32_85
     - Run
   * - Conversion gain, 100 MHz IF
     - at least 10 dB
     - 20.8 dB
     - 19.2 dB
     - 21.8 dB
     - rx (CI)
   * - Offset after calibration, routed SAR launch
     - at most 8 mV
     - 2.21 mV
     - 0.53 mV
     - 3.43 mV
     - rx (CI)
   * - Offset before calibration, code 32
     - 
     - 35.8 mV
     - 28.4 mV
     - 39.5 mV
     - rx (CI)
   * - Residual offset, 20 mismatch samples
     - at most 8 mV
     - 
     - 3.16 mV
     - 
     - cal (CI)
   * - Residual offset, offset current of 40 to 109 uA in 47 steps, LO off
     - at most 8 mV
     - 3.53 mV
     - 3.53 mV
     - 3.77 mV
     - calgrid (CI)
   * - Clocks from cal_en to cal_done
     - at most 20
     - 20
     - 20
     - 20
     - rx (CI)
   * - DSB noise figure at 100 MHz IF (estimate)
     - at most 9 dB
     - 6.0 dB
     - 6.8 dB
     - 5.6 dB
     - noise (CI)
   * - DSB noise figure at 10 kHz IF (estimate), code 32
     - at most 9 dB
     - 7.3 dB
     - 8.2 dB
     - 6.8 dB
     - noise (CI)
   * - Worst S11, 57 to 66 GHz
     - at most -7 dB
     - -15.9 dB
     - -17.9 dB
     - -13.2 dB
     - s11 (CI)
   * - Input 1 dB compression, model
     - at least -30 dBm
     - -22.8 dBm
     - -21.8 dBm
     - -23.2 dBm
     - model (make model)
   * - Input 1 dB compression, swept transistors
     - 
     - -20.8 dBm
     - above -20 dBm
     - -21.6 dBm
     - make sweep-p1db
   * - DAC span, half of code 0 to 63
     - at least 80 mV
     - 113.4 mV
     - 102.1 mV
     - 120.3 mV
     - make datasheet-runs (dactransfer)
   * - Power
     - at most 55 mW at tt
     - 20.2 mW
     - 
     - 
     - rx (CI)
   * - Largest Vce of any HBT at 1.32 V, -30 dBm tone and 0 dBm LO
     - at most 1.6 V
     - 1.39 V
     - 1.38 V
     - 1.40 V
     - stress (CI)

The noise figure is a Friis estimate from ngspice's .noise of the front end
at 61 GHz and of the switching core at balanced LO bias, with the conversion
gain of a short transient in the same bench, because ngspice has no periodic
noise analysis. At the codes that calibration leaves, the 10 kHz estimate
fails, above 9 dB at every corner: 14.2, 15.5 and 13.2 dB at code 23 at
tt_1v20_27, ss_1v08_m20 and ff_1v32_85 (noise bench with code=23, core
extracted).

Keep the RF input at or below -30 dBm. At -20 dBm an HBT exceeds 1.6 V at
ff_1v32_m20.

Calibration
-----------

While rst_n is low the DAC code is 32 (mid-scale), the comparator inputs are
not swapped and cal_done is low. A rising edge of cal_en starts a search,
and the calibration takes 20 clocks of clk.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Clock after cal_en
     - Action
   * - 1
     - code 32 loaded, swap low
   * - 2, 4, 6, 8, 10
     - pass A decides bits 5 to 1; a trial bit is kept while bb_p is below
       bb_n
   * - 10
     - code 32 loaded again, swap raised
   * - 12, 14, 16, 18, 20
     - pass B decides bits 5 to 1 with the inputs swapped; a trial bit is
       kept while comp is high
   * - 20
     - code set to the rounded mean of the two passes, cal_done raised

Every step of the code is followed by a clock whose decision is not used,
because the code reaches bb_p - bb_n only after the comparator's next
falling edge and settles with a time constant near 0.45 ns. Each pass ends
on the odd code between its last two candidates, and the mean of the two
passes sets bit 0, so the residual offset is at most about one DAC step
(3.2 to 3.8 mV, plus the comparator's noise). The code and cal_done hold
when cal_en falls, so you can lower cal_en as soon as cal_done is high.
Only rst_n clears them. Lowering cal_en during a search abandons it, and the
code keeps its partial value with cal_done low. To calibrate again, hold
rst_n low for at least two clocks first, because a search that starts from
a code other than 32 decides bit 5 before the DAC has settled, and fails.

Keep cal_en low for at least 500 ns after the supply reaches its final
value, because the bias generator takes up to 500 ns to settle. The power-up
record (make powerup) ramps the supply from 0 V in 100 ns and raises cal_en
501 ns after the ramp. The calibration then ends 2.51, 0.21 and 3.85 mV from
zero at tt_1v20_27, ss_1v08_m20 and ff_1v32_85.

The comparator evaluates while clk is low and holds its decision for the
SAR's next rising edge. Take the SAR's clock from rx's buffered clock
(clk_buf), because the comparator is clocked by the same edge.

The routed cal_sar (make flow) launches its code at most 0.79, 0.49 and
0.35 ns after clk_buf at ss_1v08_m20, tt_1v20_27 and ff_1v32_85 (sarlaunch
bench: the clock tree, port flop and output buffer of code[2] in an earlier
route on transistors with its routed loads; OpenSTA puts every output of
the current route slightly earlier), and the calibration figures above are
simulated with that launch. Keep the code and swap wires from the SAR to rx short, with no logic
between them.

Typical curves
--------------

Each curve is drawn by doc/plots.py (``make plots``) from the recorded runs
under runs/, which ``make datasheet-runs``, ``make sweep-p1db`` and
``make powerup`` write with the command in their first line.

.. figure:: plot_gain_band.png

   Conversion gain over the band at tt_1v20_27, with the LO 100 MHz below a
   -50 dBm tone and the code held at 32 (make datasheet-runs, sweep bench).

.. figure:: plot_s11.png

   Input match at the three corners (make datasheet-runs, s11 bench).

.. figure:: plot_noise.png

   DSB noise figure estimate over IF at the three corners (make
   datasheet-runs, noise bench). Below about 100 kHz the flicker noise of
   the quad's HBTs and of the DAC's PMOS sources adds to it.

.. figure:: plot_compression.png

   Output at 100 MHz IF against input power, code 32: swept transistors
   (make sweep-p1db) and the Verilog-A model fitted at each corner (make
   model). The model compresses 1.6 to 2.0 dB earlier than the swept
   transistors, so its P1dB is the conservative one. At ss_1v08_m20 the
   swept gain falls by 0.99 dB at -20 dBm, so the transistors' P1dB lies
   above the sweep.

.. figure:: plot_dac.png

   Output offset against DAC code with the LO off (make datasheet-runs,
   dactransfer bench). A higher code raises bb_p - bb_n.

.. figure:: plot_calibration.png

   One calibration after power-up at tt_1v20_27: bb_p - bb_n and the DAC
   code during the 20 clocks (make powerup).

Layout
------

The four core cells are each drawn by one Magic Tcl script in layout/ from
the kit's PCells, and pass DRC, LVS and extraction in ``signoff run
signoff/core.toml``. Every part of their N+ Activ outside NWell lies within
20 um of a substrate tie (LU.b), 16.9 um at worst in the quad's tail, as
``layout/latchup.py`` measures it in tests/test_latchup.py; the kit's deck
judges that rule per Activ shape.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 54

   * - Cell
     - Size (um)
     - Area (um2)
     - Matching
   * - quad
     - 82.9 x 13.8
     - 1144
     - four HBTs as a cross-coupled common-centroid quad with equal straps,
       the two rppd loads side by side
   * - lo_buffer
     - 29.8 x 25.4
     - 757
     - Q9 and Q10 mirrored about one axis
   * - offset_dac
     - 190.8 x 154.6
     - 29488
     - unit sources in a common-centroid array with a ring of dummies, each
       bit spread symmetrically about the centre
   * - comparator
     - 26.8 x 45.4
     - 1217
     - input pair as one common-centroid row, latch as four units A B A B
       in two rows, swap switches symmetric about the axis

.. image:: layout_quad.png
.. image:: layout_lo_buffer.png
.. image:: layout_comparator.png
.. image:: layout_offset_dac.png

Model
-----

model/vband_rx.va is a Verilog-A model of the channel for system
simulation, compiled with OpenVAF. It has the channel's pins and models the
input match, the conversion gain with third-order compression (x - a3 x^3,
with a3 set by the fitted input 1 dB compression point, continued past its
knee by a straight line of the fitted slope compression_leak), the output
offset at code 32, the DAC's step from
the code, the comparator's offset and gain with the swap, and the output's
resistance and capacitance. ``make model CORNER=NAME`` fits it from short
block runs at that corner and writes the parameters to
model/params/NAME.json.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter (make model)
     - tt_1v20_27
     - ss_1v08_m20
     - ff_1v32_85
   * - gain_db
     - 20.13 dB
     - 18.64 dB
     - 20.81 dB
   * - gain less transistors
     - -0.66 dB
     - -0.52 dB
     - -0.92 dB
   * - p1db_dbm
     - -22.8 dBm
     - -21.8 dBm
     - -23.2 dBm
   * - compression_leak
     - 0.323
     - 0.338
     - 0.318
   * - offset_mv
     - 35.7 mV
     - 29.5 mV
     - 39.2 mV
   * - dac_step_mv
     - 3.60 mV
     - 3.24 mV
     - 3.82 mV

Open items
----------

signoff/pending lists what is not met, with its best figure: the length of
each calibration run (50 ns against 40 ns), the CPU time of the whole test,
and the 10 kHz noise estimate at the codes that calibration leaves and at
the crossed corner ss_1v08_85.
