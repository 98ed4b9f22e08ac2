Crossed corners
===============

The three locked corners pair slow MOS devices with the low supply and the
cold end, and fast ones with the high supply and the hot end, each with the
passives and the HBT at the matching extreme. The crossed corners are the
pairings that those three leave out. Each block's shortest bench is run once
at every crossing before the corners count as closed.

The crossings live in ``crossed/crossed.toml``. It includes the locked limits
and ``benches/channel.toml``, the same cells, models, benches and own rows
that ``signoff/vband.toml`` includes, and adds eight corners of its own. A
bench or row added to ``benches/channel.toml`` therefore reaches both
configurations. CI runs only the configurations in ``signoff/``, so the
crossings never gate a landing, and the locked corners stay as they are.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors and HBT
     - VDD (V)
     - Temperature (C)
   * - ss_1v32_m20
     - ss
     - wcs
     - 1.32
     - -20
   * - ss_1v08_85
     - ss
     - wcs
     - 1.08
     - 85
   * - ff_1v08_85
     - ff
     - bcs
     - 1.08
     - 85
   * - ff_1v32_m20
     - ff
     - bcs
     - 1.32
     - -20
   * - sf_1v20_27
     - sf
     - typical
     - 1.2
     - 27
   * - fs_1v20_27
     - fs
     - typical
     - 1.2
     - 27
   * - tt_wcs_1v08_m20
     - tt
     - wcs
     - 1.08
     - -20
   * - tt_bcs_1v32_85
     - tt
     - bcs
     - 1.32
     - 85

Running the crossings
---------------------

``make crossed`` runs frontend, switching, latch, sarloop, dac, stress,
startup and stability at every crossing with ``signoff sim``, bench by bench
and crossing by crossing. Each run prints a line when it starts, its figures
and rows, and a line with its verdict and CPU time. At the end a table of
every run is printed, and make fails if any run failed or did not run.

.. code-block:: sh

   make crossed                                   # every bench at every crossing
   make -j2 crossed CROSSED_BENCHES="stress"      # one bench, two runs at a time
   make crossed-stability-ss_1v08_85              # one bench at one crossing
   signoff sim crossed/crossed.toml noise --corner ss_1v08_85 --out build/crossed/noise.ss_1v08_85

Every run has its own folder, ``build/crossed/BENCH.CORNER``, so two runs can
go at once. Its log is ``build/crossed/BENCH.CORNER.log``. A run passes when
``signoff sim`` exits 0, which it does only when every row of that bench is
met at that corner. Each run uses one core. The crossed configuration sets
``patience = 3``, which triples every time-out, so that many runs can share
the machine. With the core extracted, the switching bench takes 12 to 15
minutes of CPU a run, latch, sarloop and stress about 4 to 5 minutes, and
frontend, dac, startup and stability seconds. ``crossed/tables`` prints the
tables below from the logs in ``build/crossed``.

The vce_max row sets VDD to 1.32 V, so the stress bench runs at 1.32 V at
every crossing, with that crossing's devices and temperature. The frontend
bench has no MOS device, so sf_1v20_27 and fs_1v20_27 give the typical
figures there.

Results
-------

Every figure below comes from the ``make crossed`` runs in ``build/crossed``.
The four core cells (quad, lo_buffer, offset_dac, comparator) are their
extracted netlists with capacitance, as in ``signoff/vband.toml``, and the
rest of the channel is its schematic with estimated wire loads.

Bias loop stability
~~~~~~~~~~~~~~~~~~~

The stability bench breaks each bias loop at its gate line and gives its phase
margin. The row bias_stability asks for at least 45 degrees in both loops.

.. csv-table:: stability bench, make crossed
   :header: Corner, "PTAT margin (deg)", "Vbe/R margin (deg)", "Vbe/R unity (MHz)", Verdict

   "ss_1v32_m20", "91.2", "79.6", "179", "pass"
   "ss_1v08_85", "91.3", "71.1", "146", "pass"
   "ff_1v08_85", "91.6", "64.0", "164", "pass"
   "ff_1v32_m20", "91.5", "74.7", "194", "pass"
   "sf_1v20_27", "91.4", "72.4", "169", "pass"
   "fs_1v20_27", "91.3", "73.1", "171", "pass"
   "tt_wcs_1v08_m20", "91.3", "82.9", "177", "pass"
   "tt_bcs_1v32_85", "91.5", "61.6", "168", "pass"

The Vbe/R loop has the smaller margin everywhere, least at the hot corners
(61.6 degrees at tt_bcs_1v32_85), where its loop gain is highest. The PTAT
loop stays near 91 degrees.

Start-up
~~~~~~~~

The rows bias_startup and bias_restart ask for at most 500 ns.

.. csv-table:: startup bench, make crossed
   :header: Corner, "Settling after the ramp (ns)", "Settling from zero current (ns)", Verdict

   "ss_1v32_m20", "200", "110", "pass"
   "ss_1v08_85", "189", "87", "pass"
   "ff_1v08_85", "153", "60", "pass"
   "ff_1v32_m20", "153", "69", "pass"
   "sf_1v20_27", "169", "77", "pass"
   "fs_1v20_27", "170", "80", "pass"
   "tt_wcs_1v08_m20", "234", "142", "pass"
   "tt_bcs_1v32_85", "142", "52", "pass"

The slowest start is 234 ns after the ramp and 142 ns from the zero-current
state, both at tt_wcs_1v08_m20.

Stress
~~~~~~

The row vce_max asks for at most 1.6 V. The quad's base-collector voltage is
reported only.

.. csv-table:: stress bench, make crossed
   :header: Corner, "Largest Vce (V)", "Largest quad Vbc (V)", Verdict

   "ss_1v32_m20", "1.378", "0.574", "pass"
   "ss_1v08_85", "1.360", "0.548", "pass"
   "ff_1v08_85", "1.402", "0.557", "pass"
   "ff_1v32_m20", "1.428", "0.605", "pass"
   "sf_1v20_27", "1.389", "0.562", "pass"
   "fs_1v20_27", "1.389", "0.568", "pass"
   "tt_wcs_1v08_m20", "1.378", "0.583", "pass"
   "tt_bcs_1v32_85", "1.402", "0.549", "pass"

The largest Vce is 1.43 V at ff_1v32_m20. The quad's base-collector junction
reaches 0.605 V there, where its tail is above its design value and the load
drop is largest, and 0.574 to 0.583 V at the other cold crossings. At -20 C
the junction conducts about 0.2 V later than at 85 C, so these are no worse
for the quad than the 0.55 V at ff_1v32_85.

Front end
~~~~~~~~~

The frontend bench biases the LNA and Gm stage from 0.5 mA stand-ins into
their replicas, so it shows the HBT and passive corners alone. It has no MOS
device, so sf_1v20_27 and fs_1v20_27 give the typical figures.

.. csv-table:: frontend bench, make crossed
   :header: Corner, "LNA gain (dB)", "Worst S11 (dB)", "NF (dB)", "NF with quad (dB)", "LNA2 Ic (mA)", Verdict

   "ss_1v32_m20", "17.4", "-18.9", "3.65", "5.25", "4.55", "pass"
   "ss_1v08_85", "14.3", "-18.5", "4.24", "6.27", "4.33", "pass"
   "ff_1v08_85", "19.4", "-12.3", "2.98", "3.93", "4.61", "pass"
   "ff_1v32_m20", "21.6", "-11.3", "2.69", "3.54", "4.72", "pass"
   "sf_1v20_27", "18.3", "-15.9", "3.28", "4.57", "4.57", "pass"
   "fs_1v20_27", "18.3", "-15.9", "3.28", "4.57", "4.57", "pass"
   "tt_wcs_1v08_m20", "17.2", "-19.3", "3.67", "5.31", "4.42", "pass"
   "tt_bcs_1v32_85", "19.5", "-11.9", "2.97", "3.90", "4.76", "pass"

The worst S11 is -11.3 dB at ff_1v32_m20, against the -7 dB row. The LNA gain
falls to 14.3 dB at ss_1v08_85, where the hot wcs HBT is slow (see the noise
figure below).

Switching core
~~~~~~~~~~~~~~

The switching bench runs the quad, LO buffer and DAC from the bias generator,
with the LO at 0 dBm and a 1 mA RF current into T3, for one IF period after
2 ns.

.. csv-table:: switching bench, make crossed
   :header: Corner, "Gain (dBohm)", "LO at a base (mV)", "Quad tail (mA)", "LO tail (mA)", "Quad Vbc (V)", "Supply (mA)", Verdict

   "ss_1v32_m20", "39.5", "102", "1.88", "0.40", "0.380", "4.34", "pass"
   "ss_1v08_85", "38.3", "102", "1.71", "0.36", "0.358", "4.54", "pass"
   "ff_1v08_85", "37.9", "96", "2.13", "0.45", "0.348", "5.64", "pass"
   "ff_1v32_m20", "39.1", "112", "2.36", "0.50", "0.387", "5.42", "pass"
   "sf_1v20_27", "38.9", "97", "1.99", "0.42", "0.362", "4.90", "pass"
   "fs_1v20_27", "38.9", "98", "2.02", "0.43", "0.367", "4.92", "pass"
   "tt_wcs_1v08_m20", "39.4", "100", "1.72", "0.37", "0.359", "4.06", "pass"
   "tt_bcs_1v32_85", "38.1", "98", "2.26", "0.47", "0.363", "5.89", "pass"

The conversion gain from the RF current into T3 to the baseband stays within
1.6 dB over the crossings (37.9 to 39.5 dBohm). The LO column is half the
peak-to-peak swing at a quad base in this bench, 96 to 112 mV, while the rx
bench reads a half swing of 213 and 221 mV at the two crossings below. The
difference between the two benches was not investigated.

Comparator
~~~~~~~~~~

The latch bench drives 0.5 mV decisions of either sign at codes 0, 17 and 32
through the channel's baseband. The rows comparator_margin (at least 150 ps)
and kickback_after_swap (at most 0.3 LSB) apply.

.. csv-table:: latch bench, make crossed
   :header: Corner, "Margin (ps)", "Wrong", "Input (mV)", "Kickback (LSB)", "Clock to comp (ps)", Verdict

   "ss_1v32_m20", "676", "0", "0.464", "0.015", "313", "pass"
   "ss_1v08_85", "421", "0", "0.435", "0.054", "562", "pass"
   "ff_1v08_85", "670", "0", "0.408", "0.066", "323", "pass"
   "ff_1v32_m20", "792", "0", "0.457", "0.026", "202", "pass"
   "sf_1v20_27", "677", "0", "0.447", "0.030", "318", "pass"
   "fs_1v20_27", "662", "0", "0.448", "0.034", "323", "pass"
   "tt_wcs_1v08_m20", "549", "0", "0.453", "0.041", "438", "pass"
   "tt_bcs_1v32_85", "722", "0", "0.425", "0.037", "269", "pass"

Every decision was right, with at least 421 ps of margin (at ss_1v08_85).
The row at ss_1v32_m20 comes from a later run (crossed/run latch
ss_1v32_m20) of the bench that takes an operating point from a ramped
transient where gmin and source stepping fail (see below).

Calibration loop
~~~~~~~~~~~~~~~~

The sarloop bench closes the loop around the comparator and the SAR with a
stand-in for the DAC and loads (2.9 mV a code), from +40 mV, -40 mV and +2 mV.
The stand-in does not change with the corner, so the codes show that every
decision of the comparator was right.

.. csv-table:: sarloop bench, make crossed
   :header: Corner, "Code at +40 mV", "Residual (mV)", "Code at -40 mV", "Residual (mV)", "Code at +2 mV", "Residual (mV)", "Clocks", Verdict

   "ss_1v32_m20", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"
   "ss_1v08_85", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"
   "ff_1v08_85", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"
   "ff_1v32_m20", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"
   "sf_1v20_27", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"
   "fs_1v20_27", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"
   "tt_wcs_1v08_m20", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"
   "tt_bcs_1v32_85", "17", "-2.05", "45", "-0.85", "30", "-2.35", "20", "pass"

Offset DAC
~~~~~~~~~~

The dac bench gives half the output change from code 0 to code 63 into the
channel's loads. The row dac_span asks for at least 80 mV.

.. csv-table:: dac bench, make crossed
   :header: Corner, "Span (mV)", Verdict

   "ss_1v32_m20", "115.9", "pass"
   "ss_1v08_85", "99.5", "pass"
   "ff_1v08_85", "109.9", "pass"
   "ff_1v32_m20", "128.6", "pass"
   "sf_1v20_27", "113.4", "pass"
   "fs_1v20_27", "113.5", "pass"
   "tt_wcs_1v08_m20", "108.7", "pass"
   "tt_bcs_1v32_85", "114.9", "pass"

Whole channel at two crossings
------------------------------

The rx bench, the whole channel calibrated and then converting a -50 dBm tone
at 61 GHz, was run at the two crossings where the block benches came closest
to their rows: ss_1v08_85 (lowest LNA gain, DAC span and noise margin) and
tt_wcs_1v08_m20 (slowest start-up, highest rppd loads and largest quad Vbc at
1.08 V).

.. csv-table:: rx bench, make crossed runs of signoff sim crossed/crossed.toml rx
   :header: Corner, "Gain (dB)", "Offset before (mV)", "Offset after (mV)", "Final code", "Clocks", "LO at the bases (mV)", "Power (mW)", "CPU (s)"

   "ss_1v08_85", "16.6", "20.9", "1.87", "25", "20", "223", "17.8", "1073"
   "tt_wcs_1v08_m20", "19.2", "30.3", "2.15", "23", "20", "212", "13.7", "1335"

Every rx row is met at both: gain at least 10 dB, offset after calibration at
most 8 mV, at most 20 clocks and at most 55 mW.

What failed
-----------

Noise figure at 10 kHz at ss_1v08_85
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench was run at this crossing, beyond the block benches, because
the frontend bench showed the loss of LNA gain.

.. csv-table:: noise bench, signoff sim crossed/crossed.toml noise
   :header: Corner, "Front-end NF (dB)", "Conversion gain (dB)", "DSB NF at 100 MHz (dB)", "DSB NF at 10 kHz (dB)"

   "ss_1v08_85", "4.82", "16.6", "8.88", "10.80"

The row noise_figure (at most 9 dB at 100 MHz) is met with 0.1 dB to spare,
and the own row noise_figure_10khz (at most 9 dB) is missed by 1.8 dB. The
cause is the HBT, not its bias. The hbt bench holds one Nx=6 npn13G2, the
LNA's first device, at a set collector current and Vce = 1 V. At 2.4 mA its
fT is 209 GHz at ss_1v08_85 against 279 GHz at ss_1v08_m20, and it needs
4.8 mA to reach 274 GHz (schematic, before the core was drawn). The front
end's factor then multiplies the core's flicker noise at 10 kHz, most of it
from the quad's HBTs (58 %) and rppd loads (24 %). A higher current density
in the LNA when hot would recover it, which is a change to the front end and
the power budget. It stays open on the pending list (crossed_noise).

Operating point of the latch bench at ss_1v32_m20
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first run of make crossed, one of the latch bench's nine transients
lost its initial operating point at ss_1v32_m20: gmin and source stepping
failed, with the trouble in the bias generator's Q1. The bench now falls back
to a transient with the supplies ramped over 200 ns (design notes, operating
point of the extracted channel). Rerun with crossed/run, it passes at
ss_1v32_m20 (676 ps, every operating point from gmin stepping this time) and
at tt_bcs_1v32_85 (722 ps, one operating point from the ramped transient).

Switching bench on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossed runs of the switching bench on the extracted core stopped,
because the bench read the tail currents from the schematic's device names,
and ran past their time-out over 20 ns of LO. The tails now return through
their own 0 V ground probes, and the bench converts for one IF period.
