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
met at that corner. Each run uses one core, so keep to ``-j2`` on a shared
machine. The switching bench takes 9 to 15 minutes of CPU a run and stress
about 2 minutes, while frontend, startup and stability take seconds.

The vce_max row sets VDD to 1.32 V, so the stress bench runs at 1.32 V at
every crossing, with that crossing's devices and temperature. The frontend
bench has no MOS device, so sf_1v20_27 and fs_1v20_27 give the typical
figures there.

Results
-------

Every figure below is from the schematic (xschem leaf cells with estimated
wire loads). The crossings come from ``make crossed`` runs. The locked
corners, given for comparison, come from ``signoff sim signoff/vband.toml``
runs of the same benches.

Bias loop stability
~~~~~~~~~~~~~~~~~~~

The stability bench breaks each bias loop at its gate line and gives its phase
margin, unity-gain frequency and low-frequency loop gain. The row
bias_stability asks for at least 45 degrees in both loops.

.. list-table:: stability bench, schematic
   :header-rows: 1

   * - Corner
     - PTAT margin (deg)
     - PTAT unity (MHz)
     - PTAT gain (dB)
     - Vbe/R margin (deg)
     - Vbe/R unity (MHz)
     - Vbe/R gain (dB)
     - CPU (s)
   * - tt_1v20_27
     - 91.4
     - 12.0
     - 34.5
     - 72.3
     - 172
     - 64.7
     - 5
   * - ss_1v08_m20
     - 91.2
     - 11.2
     - 35.8
     - 82.9
     - 184
     - 58.0
     - 5
   * - ff_1v32_85
     - 91.6
     - 12.9
     - 32.7
     - 60.3
     - 169
     - 66.5
     - 7
   * - ss_1v32_m20
     - 91.2
     - 11.6
     - 35.8
     - 79.2
     - 182
     - 62.9
     - 6
   * - ss_1v08_85
     - 91.3
     - 11.4
     - 34.8
     - 70.6
     - 147
     - 65.9
     - 5
   * - ff_1v08_85
     - 91.6
     - 12.5
     - 32.7
     - 63.5
     - 166
     - 64.9
     - 8
   * - ff_1v32_m20
     - 91.5
     - 12.6
     - 33.9
     - 74.3
     - 197
     - 62.3
     - 7
   * - sf_1v20_27
     - 91.4
     - 12.0
     - 34.1
     - 71.9
     - 171
     - 64.3
     - 5
   * - fs_1v20_27
     - 91.3
     - 12.1
     - 34.9
     - 72.7
     - 173
     - 65.0
     - 5
   * - tt_wcs_1v08_m20
     - 91.3
     - 11.0
     - 35.1
     - 82.4
     - 180
     - 57.8
     - 6
   * - tt_bcs_1v32_85
     - 91.5
     - 13.0
     - 33.7
     - 61.2
     - 170
     - 67.4
     - 9

The Vbe/R loop has the smaller margin everywhere. It is least at the hot
corners, where its loop gain is highest (66.5 dB at ff_1v32_85 against
58.0 dB at ss_1v08_m20). Vbe is low there, so Q10 carries more of the PTAT
current from M8, and the path through R2 and C1 adds more phase near the
crossover. The PTAT emitter sat 0.9 to 6.8 % above VT ln 8 in every run, so
each margin is that of the normal operating point.

Start-up
~~~~~~~~

The rows bias_startup and bias_restart ask for at most 500 ns.

.. list-table:: startup bench, schematic
   :header-rows: 1

   * - Corner
     - After a 100 ns ramp (ns)
     - From zero current (ns)
     - Quad tail (mA)
     - CPU (s)
   * - ss_1v32_m20
     - 202
     - 112
     - 1.89
     - 5
   * - ss_1v08_85
     - 197
     - 95
     - 1.71
     - 5
   * - ff_1v08_85
     - 160
     - 68
     - 2.14
     - 5
   * - ff_1v32_m20
     - 154
     - 72
     - 2.37
     - 5
   * - sf_1v20_27
     - 174
     - 81
     - 1.99
     - 4
   * - fs_1v20_27
     - 174
     - 84
     - 2.02
     - 5
   * - tt_wcs_1v08_m20
     - 236
     - 145
     - 1.73
     - 4
   * - tt_bcs_1v32_85
     - 148
     - 60
     - 2.26
     - 4

The slowest start is 236 ns at tt_wcs_1v08_m20, below the 247 ns of
ss_1v08_m20 in the README.

Stress
~~~~~~

The row vce_max asks for at most 1.6 V. The quad's base-collector voltage is
reported only.

.. list-table:: stress bench at 1.32 V, schematic
   :header-rows: 1

   * - Corner
     - Largest HBT Vce (V)
     - Largest quad Vbc (V)
     - CPU (s)
   * - ss_1v32_m20
     - 1.378
     - 0.515
     - 119
   * - ss_1v08_85
     - 1.361
     - 0.489
     - 106
   * - ff_1v08_85
     - 1.402
     - 0.545
     - 108
   * - ff_1v32_m20
     - 1.429
     - 0.590
     - 128
   * - sf_1v20_27
     - 1.389
     - 0.535
     - 103
   * - fs_1v20_27
     - 1.389
     - 0.539
     - 102
   * - tt_wcs_1v08_m20
     - 1.378
     - 0.521
     - 108
   * - tt_bcs_1v32_85
     - 1.401
     - 0.540
     - 100

The largest quad Vbc, 0.59 V, comes at ff_1v32_m20, where the quad tail is
18 % above its design value and the load drop is largest (0.238 V in the
switching bench). At -20 C the junction conducts about 0.2 V later than at
85 C, so this is no worse than the 0.54 V at ff_1v32_85 in the README.

Front end
~~~~~~~~~

The frontend bench biases the LNA and Gm stage from 0.5 mA stand-ins into
their replicas, so it shows the HBT and passive corners alone.

.. list-table:: frontend bench, schematic
   :header-rows: 1

   * - Corner
     - LNA gain at 61 GHz (dB)
     - Gm (mS)
     - Worst S11 (dB)
     - Front-end NF (dB)
     - Q1 current (mA)
     - CPU (s)
   * - tt_1v20_27
     - 18.3
     - 4.93
     - -15.9
     - 3.28
     - 2.53
     - 5
   * - ss_1v08_m20
     - 17.2
     - 4.98
     - -19.3
     - 3.67
     - 2.43
     - 5
   * - ff_1v32_85
     - 19.5
     - 4.84
     - -11.9
     - 2.97
     - 2.67
     - 6
   * - ss_1v32_m20
     - 17.4
     - 4.96
     - -18.9
     - 3.65
     - 2.49
     - 5
   * - ss_1v08_85
     - 14.3
     - 4.60
     - -18.5
     - 4.24
     - 2.30
     - 8
   * - ff_1v08_85
     - 19.4
     - 4.86
     - -12.3
     - 2.98
     - 2.59
     - 6
   * - ff_1v32_m20
     - 21.6
     - 5.18
     - -11.3
     - 2.69
     - 2.66
     - 5
   * - sf_1v20_27
     - 18.3
     - 4.93
     - -15.9
     - 3.28
     - 2.53
     - 5
   * - fs_1v20_27
     - 18.3
     - 4.93
     - -15.9
     - 3.28
     - 2.53
     - 5
   * - tt_wcs_1v08_m20
     - 17.2
     - 4.98
     - -19.3
     - 3.67
     - 2.43
     - 5
   * - tt_bcs_1v32_85
     - 19.5
     - 4.84
     - -11.9
     - 2.97
     - 2.67
     - 6

ss_1v08_85 is the only corner below the 16 dB of LNA gain that the design
review asks for. tt_wcs_1v08_m20 and tt_bcs_1v32_85 repeat ss_1v08_m20 and
ff_1v32_85 exactly, as they should with no MOS device in the bench.

Switching core
~~~~~~~~~~~~~~

The switching bench runs the quad, LO buffer and DAC from the bias generator,
with RF current into the T3 primary. The gain is the IF output over the RF
current at the quad emitters. The LO level is half the peak-to-peak swing at
a quad base.

.. list-table:: switching bench, schematic
   :header-rows: 1

   * - Corner
     - Quad tail (mA)
     - Quad tail drain (V)
     - LO tail (mA)
     - LO tail drain (V)
     - LO at quad base (mV)
     - Gain (dB ohm)
     - Supply (mA)
     - CPU (s)
   * - tt_1v20_27
     - 2.00
     - 0.347
     - 4.10
     - 0.318
     - 154
     - 46.9
     - 8.63
     - 589
   * - ss_1v08_m20
     - 1.68
     - 0.186
     - 3.38
     - 0.159
     - 133
     - 47.3
     - 7.21
     - 570
   * - ff_1v32_85
     - 2.30
     - 0.520
     - 4.72
     - 0.492
     - 175
     - 46.3
     - 10.20
     - 773
   * - ss_1v32_m20
     - 1.88
     - 0.421
     - 3.85
     - 0.391
     - 139
     - 47.5
     - 7.81
     - 691
   * - ss_1v08_85
     - 1.71
     - 0.272
     - 3.44
     - 0.234
     - 117
     - 47.0
     - 7.73
     - 538
   * - ff_1v08_85
     - 2.13
     - 0.284
     - 4.33
     - 0.257
     - 172
     - 46.0
     - 9.65
     - 761
   * - ff_1v32_m20
     - 2.36
     - 0.431
     - 4.85
     - 0.411
     - 216
     - 46.1
     - 9.80
     - 912
   * - sf_1v20_27
     - 1.99
     - 0.347
     - 4.07
     - 0.319
     - 153
     - 46.8
     - 8.59
     - 588
   * - fs_1v20_27
     - 2.02
     - 0.346
     - 4.13
     - 0.318
     - 154
     - 46.9
     - 8.67
     - 618
   * - tt_wcs_1v08_m20
     - 1.72
     - 0.185
     - 3.46
     - 0.158
     - 135
     - 47.4
     - 7.37
     - 583
   * - tt_bcs_1v32_85
     - 2.26
     - 0.521
     - 4.64
     - 0.493
     - 174
     - 46.2
     - 10.03
     - 697

The core converts at every crossing within 0.9 dB of typical. The tightest
headroom is at tt_wcs_1v08_m20, where the LO tail drain sits at 0.158 V, the
same as at ss_1v08_m20. The lowest LO level is 117 mV at ss_1v08_85, where the
LO buffer's wcs HBT are hot and its tail is 14 % below design.

What failed
-----------

Noise figure at ss_1v08_85
~~~~~~~~~~~~~~~~~~~~~~~~~~

The front end loses its gain when a wcs HBT is hot, and with it the noise row.
The noise bench was run at this crossing, beyond the block benches, because
the frontend bench showed the loss.

.. list-table:: noise bench, schematic
   :header-rows: 1

   * - Corner
     - Front-end NF (dB)
     - Conversion gain (dB)
     - Core term
     - DSB NF (dB)
     - CPU (s)
   * - ss_1v08_m20
     - 3.42
     - 17.1
     - 4.46
     - 8.23
     - 261
   * - ss_1v08_85
     - 4.82
     - 14.5
     - 8.56
     - 10.64
     - 208

The row noise_figure (at most 9 dB) is missed by 1.6 dB. The cause is the HBT,
not its bias. The hbt bench holds one Nx=6 npn13G2, the LNA's first device, at
a set collector current and Vce = 1 V.

.. list-table:: hbt bench, schematic
   :header-rows: 1

   * - Corner
     - Collector current (mA)
     - fT (GHz)
     - Current gain at 61 GHz (dB)
   * - ss_1v08_m20
     - 2.4
     - 279
     - 11.1
   * - ff_1v32_85
     - 2.4
     - 283
     - 11.7
   * - ss_1v08_85
     - 1.2
     - 140
     - 6.0
   * - ss_1v08_85
     - 2.4
     - 209
     - 9.0
   * - ss_1v08_85
     - 3.6
     - 248
     - 10.4
   * - ss_1v08_85
     - 4.8
     - 274
     - 11.2

At 85 C the wcs device sits far below its peak fT at the LNA's current
density, and loses 2.1 dB of current gain at 61 GHz against -20 C. The second
LNA stage runs at a similar density. The PTAT bias gives the first stage
2.64 mA there (startup bench), 15 % more than the frontend bench's stand-in,
which the noise bench already includes. The device would need about twice the
current to recover, which is a change to the front end's current density and
to the power budget, not to the bias generator. It stays open on the pending
list (crossed_noise).

Not run yet
-----------

The latch, sarloop and dac benches have not been run at the crossings, because
the comparator and the DAC are being changed. Their targets are in place, so
``make crossed`` runs them, and until then it ends with a failure. They stand
on the pending list as crossed_blocks.
