Design review
=============

The plan of the channel was read against the specification by reviewers who
had only those two documents. Each finding below comes with the case that
fails, and the fix that the design now carries. The last column names the
bench, run or test that shows the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The SAR kept a trial bit when comp was high. A higher code raises
       bb_p - bb_n, so the search ran to code 63 and left up to 110 mV.
     - high
     - Pass A keeps a bit when comp is low, pass B (inputs swapped) when comp
       is high.
     - rx ``offset_after_mv`` at every corner, cal ``residual_offset_mv`` on 20
       samples, sarloop bench with +40 mV and -40 mV starts ending on opposite
       sides of code 32. calbench cases with offsets of either sign, inside
       and beyond the DAC's span, and the keep rule of each pass.
   * - R2
     - With lop = lon the mixer has no differential small-signal gain, so
       ngspice's input-referred noise is infinite.
     - high
     - The noise figure is estimated in three parts: .noise of the front end at
       61 GHz into an AC-grounded emitter port, .noise of the switching core at
       100 MHz at balanced bias, and a conversion gain from a short transient.
     - noise bench at every corner, printing each term and the gain it used;
       ``tests/test_noise.py`` fails on a zero, negative or undefined gain.
   * - R3
     - With 14 dB of gain at the worst corner, the Friis estimate is 9.9 to
       11.1 dB against 9 dB.
     - high
     - At least 18 dB of channel gain and 16 dB of LNA gain at every corner.
     - noise ``nf_dsb_db`` read against rx ``gain_db`` at the same corner
       (typical now, the corners with the corner work).
   * - R4
     - The DAC span ignored the 2 kohm load, which puts 1 kohm on each side.
       The span was 67 to 85 mV against 80 mV.
     - high
     - 63 I_u (R_L || 1 kohm) is sized for at least 95 mV, from a
       temperature-flat unit current.
     - dac bench ``span_mv`` at every corner.
   * - R5
     - Nothing drove rst_n and Verilator starts registers at 0, so the first
       decision saw code 0. A symmetric SR latch could also sit metastable
       after the operating point.
     - high
     - rst_n is a bench port. Code 32, swap low and cal_done low hold under
       reset, code 32 is loaded at clock 1 and decisions start at clock 2.
     - rx at typical prints ``code_before`` and ``swap_before``; cal at
       ss_1v08_m20; calbench cases with every register at 0 under reset and
       cal_en raised at five phases of the clock.
   * - R6
     - At the slow corner the LO buffer emitters sit at 0.18 V, not 0.5 V, and
       a bias above VDD puts its tail in triode.
     - medium
     - The LO buffer bias returns to VDD and Q9 and Q10 have two emitters
       each.
     - rx at ss_1v08_m20 (LO amplitude at the quad bases), stress ``vce_max_v``
       at 1.32 V.
   * - R7
     - A PTAT quad tail grows the load drop 1.4 times from -20 to 85 C and
       drives the quad's Vbc to 0.54 V.
     - medium
     - Quad tail, LO tail and DAC unit come from a temperature-flat current.
       The LO amplitude at the quad bases is 0.15 V and Vbc is budgeted with
       Ic (rcx + rci).
     - stress ``vbc_quad_max_v`` at ff_1v32_85 with codes 0, 32 and 63; rx
       ``gain_db`` at ff_1v32_85.
   * - R8
     - A + B + 1 reaches 127, which wraps in a 6-bit sum.
     - low
     - The sum is 7 bits wide and one LSB of residual is budgeted.
     - calbench vectors A = B = 63, A = 0 with B = 1, A = 40 with B = 42.
   * - R9
     - The baseband swing at -30 dBm was stated 10 dB high.
     - low
     - Levels are referred to the available source voltage (EMF/2).
     - model ``p1db_dbm`` at every corner (-23.4, -22.4 and -23.6 dBm at
       tt_1v20_27, ss_1v08_m20 and ff_1v32_85, make model), and
       ``make sweep-p1db`` (runs/sweep_p1db.csv).
   * - R10
     - The calibration samples and fault reruns cost 95 to 160 CPU minutes.
     - low
     - Faults aim at short benches and only measured nodes are saved.
     - the whole CI run, timed (README).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The plan cleared the code whenever cal_en was low. A sensor that lowers
       cal_en after cal_done gets its 40 mV offset back.
     - high
     - Only rst_n clears the result. A rising edge of cal_en starts a search,
       and code and cal_done hold when cal_en falls.
     - rx and cal lower cal_en one clock after cal_done and measure the
       offset afterwards; sarloop shows the code held; calbench lowers cal_en
       after cal_done and during each pass, and raises it again.
   * - S2
     - Calibration can run before the bias settles after a supply ramp, and
       keep a code for the wrong operating point.
     - medium
     - cal_en must stay low for 500 ns after the supply ramp (README,
       interface).
     - ``make powerup`` (runs/powerup.csv): supply ramped from 0 V in 100 ns,
       cal_en 501 ns after the ramp, 20 clocks, 2.51, 0.21 and 3.85 mV after
       calibration at tt_1v20_27, ss_1v08_m20 and ff_1v32_85.
   * - S3
     - A 100 ns supply ramp can start a bias loop through its capacitances
       even where the start-up branch does not work. A 1 ms ramp would not.
     - medium
     - The startup bench also starts each loop from its zero-current state
       with the supply already up, and releases it.
     - startup ``forced_settle_ns`` at every corner (own row
       ``bias_restart``).

Review of the first cut
-----------------------

The channel as first landed (schematic, every row met at the three locked
corners) was read with the specification, the plan and the project, and the
latch, sarloop, DAC step and noise benches were run at one corner each. Its
findings follow. The same reading added a stability row for the bias
generator's two feedback loops (bias_stability, at least 45 degrees), which
the stability bench now meets, and a configuration of kind analog for the
drawn core (signoff/core.toml, row core_dac_span).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ss_1v08_m20 comp came 802 and 879 ps after the clock at 0.5 mV, with
       2 wrong decisions of 8. The comparator's clock passed a kit buffer that
       the SAR's did not, so about 0.84 ns of the 1 ns half period was left.
     - high
     - rx brings its buffered clock out as clk_buf and the SAR samples on it.
       comp is one inverter after the latch and returns to zero, and a
       preamplifier gives the latch a larger start.
     - latch ``margin_ps`` at every corner through the channel's own bb_p and
       bb_n, own row ``comparator_margin`` (at least 150 ps).
   * - F2
     - The bbp switches were driven through local inverters and the bbn
       switches straight from the code bit, so each rising bit broke before it
       made and dumped its source node into bbp. A 31 to 32 to 31 step at ss
       left 33.6 and 15.7 mV at 1.0 ns, 2 LSB when the comparator starts.
     - medium
     - Each switch pair is driven make-before-break by a cross-coupled ratioed
       pair from matched true and complement signals.
     - dacstep ``error_lsb`` at the falling edge of clk_buf at every corner,
       own row ``dac_settling`` (at most 0.3 LSB).
   * - F3
     - The DAC's source nodes load bb_p and bb_n unequally, so each evaluation
       moved bb_p - bb_n by 2.4 to 3.5 mV at codes 17 to 21 at ss, with the
       same sign in both swap states.
     - medium
     - A static preamplifier with a cascode sits between the swap switches and
       the latch, and keeps the latch's kick off the inputs.
     - latch ``kickback_lsb`` at codes 0, 17 and 32, averaged over both swap
       states, own row ``kickback_after_swap`` (at most 0.3 LSB).
   * - F4
     - The noise estimate was given at 100 MHz only and left out the DAC's
       flicker noise, 44 % of the core's output noise at 10 kHz, where the
       estimate was 10.3 dB.
     - medium
     - The DAC units are 30u/2u over a 4 kohm rppd each, which cuts their
       noise current by 7 dB within the same headroom. The noise bench prints
       the estimate at 10 kHz and 1 MHz beside 100 MHz.
     - noise ``nf_dsb_10khz_db`` at every corner, own row
       ``noise_figure_10khz`` (at most 9 dB).
   * - F5
     - T4 resonated near 99 GHz, so the LO fundamental at the quad bases was
       98 mV at typical and 88 mV at ss against the plan's 0.15 V.
     - low
     - T4 is 400 pH a winding and resonates at 65 GHz with the drawn quad and
       LO buffer and the estimated wires between them. The LO buffer tail is
       cut from 4 to 0.43 mA.
     - rx ``lo_base_mv`` at every corner.
   * - F6
     - Bits 1 and 0 were decided before their code reached bb: 9.7 mV off
       near +42 mV at ss.
     - high
     - A wait after every step; passes decide bits 5 to 1, the mean sets
       bit 0.
     - calgrid row ``residual_offset_grid``.
