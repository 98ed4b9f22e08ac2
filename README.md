# yermo-vband

yermo-vband is a 60 GHz zero-IF receive channel for a short-range radar presence sensor on IHP SG13G2. A two-stage common-emitter LNA drives a transformer-fed double-balanced HBT mixer, whose rppd loads are the differential baseband output. At power-up a 6-bit PMOS current DAC, a StrongARM comparator behind a cascoded preamplifier and a SAR search null the baseband DC offset that LO self-mixing and mismatch leave. Every RF stage has one npn13G2 between supply and ground, biased at a constant current density, and stages are joined by transformers, so the channel works from 1.08 V at -20 C.

```
            T1          T2 (balun)       T3                          bb_p/bb_n
rf_in -Lb-[LNA1]--)(--[LNA2]--)(==[MIXER_GM]==)(==[QUAD + rppd loads]==+==> 2k || 100f
  ^ leak   |Le1         |Le2        |Lg          ^                     |
  |        '-- bias_gen: PTAT and flat currents --> tails, bases       +--[OFFSET_DAC] <- code[5:0]
lo_p/lo_n ---[LO_BUFFER]==)(== T4 ======= quad bases                   +--swap--[COMPARATOR]-> comp
                                          clk 500 MHz, rst_n, cal_en --> [cal_sar] -> code, swap, cal_done
```

## Results

Every figure below comes from the `signoff run signoff/vband.toml` inside `make test`, in the run of `.ci/run` on a fresh clone on 22 December 2026, unless its row names another run. Every row was met in that run. The four core cells (quad, lo_buffer, offset_dac, comparator) are simulated from their extracted netlists with capacitance (layout below), and the rest of the channel from its schematic with estimated wire loads. The model rows come from the Verilog-A model fitted at each corner in the same run.

| Row | Limit | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | Run |
|---|---|---|---|---|---|
| Conversion gain at 100 MHz IF | at least 10 dB | 20.8 dB | 19.2 dB | 21.8 dB | rx |
| Offset after calibration, LO leak on, routed SAR launch | at most 8 mV | 2.21 mV | 0.53 mV | 3.43 mV | rx |
| Offset before calibration (code 32) | reported | 35.8 mV | 28.4 mV | 39.5 mV | rx |
| Clocks from cal_en to cal_done | at most 20 | 20 | 20 | 20 | rx |
| Power | at most 55 mW at tt | 20.2 mW | 13.5 mW | 30.0 mW | rx |
| LO at each quad base, 60.9 GHz fundamental | reported | 179 mV | 210 mV | 156 mV | rx |
| DSB noise figure at 100 MHz, Friis estimate | at most 9 dB | 6.0 dB | 6.8 dB | 5.6 dB | noise |
| DSB noise figure at 10 kHz, same estimate, code 32 | at most 9 dB | 7.3 dB | 8.2 dB | 6.8 dB | noise |
| Worst S11, 57 to 66 GHz | at most -7 dB | -15.9 dB | -17.9 dB | -13.2 dB | s11 |
| DAC span | at least 80 mV | 113 mV | 102 mV | 120 mV | dac |
| DAC error at the decision, 31 to 32 and back | at most 0.3 LSB | 0.03 LSB | 0.27 LSB | 0.03 LSB | dacstep |
| Largest Vce of any HBT at 1.32 V, -30 dBm tone and 0 dBm LO | at most 1.6 V | 1.39 V | 1.38 V | 1.40 V | stress |
| Bias settling after a 100 ns ramp | at most 500 ns | 169 ns | 246 ns | 134 ns | startup |
| Bias settling from zero current | at most 500 ns | 78 ns | 152 ns | 50 ns | startup |
| Phase margin of the bias loops, worst of PTAT and Vbe/R | at least 45 degrees | 72.8 degrees | 83.5 degrees | 60.7 degrees | stability |
| Residual offset, worst of 20 mismatch samples | at most 8 mV | | 3.16 mV | | cal |
| Residual offset, offset current of 40 to 109 uA in 47 steps, LO off | at most 8 mV | 3.53 mV | 3.53 mV | 3.77 mV | calgrid |
| Offset before calibration, 20 mismatch samples | reported | | 8.9 to 42.9 mV | | cal |
| Comparator timing margin, 0.5 mV decisions | at least 150 ps | 669 ps | 375 ps | 768 ps | latch |
| Kickback left after the swap | at most 0.3 LSB | 0.03 LSB | 0.04 LSB | 0.04 LSB | latch |
| Input 1 dB compression, model | at least -30 dBm | -22.8 dBm | -21.8 dBm | -23.2 dBm | model (make model) |
| Model gain less transistor gain, magnitude | at most 1.5 dB | 0.66 dB | 0.52 dB | 0.92 dB | model (make model) |
| Input 1 dB compression, swept transistors | reported | -20.8 dBm | above -20 dBm | -21.6 dBm | make sweep-p1db |
| Calibration after power-up, cal_en 500 ns after the ramp | reported | 2.51 mV | 0.21 mV | 3.85 mV | make powerup |

| Logic row | Limit | Figure | Run |
|---|---|---|---|
| cocotb cases failing | 0 | 0 of 21 | calbench |
| Outputs unknown after reset | 0 | 0 | calbench |
| Setup slack at 500 MHz, slow and fast Liberty corners, 5% derate | at least 0 ns | 0.05 ns | flow |
| Hold slack | at least 0 ns | 0.08 ns | flow |
| Routing and antenna violations | 0 | 0 | flow |

The planted faults fault_circuit and fault_logic (signoff/vband.toml) and fault_layout (signoff/core.toml) are caught by the rows they name in the CI run. fault_circuit_model (the Gm pair's emitters on vss, past its degeneration) moves the model's P1dB to -38.0, -34.6 and -39.7 dBm at tt_1v20_27, ss_1v08_m20 and ff_1v32_85, below the -30 dBm of input_p1db at every corner (signoff's faults check run alone on the model's third-order law; the model rows above come from `make model` at each corner, model/params). The swept P1dB at ss_1v08_m20 lies above the sweep, whose gain falls by 0.99 dB at -20 dBm. The model compresses 1.6 to 2.0 dB before the swept transistors, so its P1dB is the conservative figure.

Conversion gain is the voltage gain from the available RF voltage (half the EMF of the 50 ohm source) to the differential IF amplitude at bb_p - bb_n. The power gain into the 2 kohm load is 16 dB lower. The channel and calibration benches launch the SAR's code, swap and cal_done 0.79, 0.49 and 0.35 ns after clk_buf at ss_1v08_m20, tt_1v20_27 and ff_1v32_85, no earlier than the routed cal_sar does (sarlaunch bench, and OpenSTA on the routed netlist). The calgrid bench steps the offset at code 32 across more than eight codes in steps under 0.8 mV, so that every position of the offset on the code grid is calibrated. At the codes that calibration leaves, the 10 kHz estimate fails, above 9 dB at every corner (14.2, 15.5 and 13.2 dB at code 23 at tt_1v20_27, ss_1v08_m20 and ff_1v32_85; `signoff sim signoff/vband.toml noise --at code=23`), because away from code 32 the noise that the DAC's units share through their gate line no longer cancels (signoff/pending). Keep the RF input at or below -30 dBm. At -20 dBm an HBT exceeds 1.6 V at ff_1v32_m20.

To rerun one bench at one corner, use `signoff sim signoff/vband.toml BENCH --corner CORNER`. The noise figure is an estimate from .noise of the front end at 61 GHz and of the switching core at balanced LO bias, with the conversion gain of a short transient, because ngspice has no periodic noise analysis. The stability bench splits each gate line of a copy of bias_gen between the drains that drive it and the gates it feeds, and measures the loop gain there with Tian's two injections (a 0 V source and a current source, so the operating point is kept), with the whole channel as the load. The Vbe/R loop has the smaller margin at every corner. The PTAT loop stays near 91 degrees. `signoff/pending` lists every item that is not met, with its best figure.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Magic, KLayout's Python module, OpenVAF, Icarus Verilog, Yosys, OpenROAD-flow-scripts (`$FLOW_HOME`), Python 3 with the packages of `requirements.txt` (numpy, scipy, pytest, cocotb, matplotlib), and `signoff`, the sign-off command of this project. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

```
make rx CORNER=ss_1v08_m20   # the whole channel, calibrated, then a 61 GHz tone
make test                    # pytest, then signoff run on every configuration
```

`make rx` takes about 10 minutes of CPU and prints gain_db, offset_after_mv, cal_clocks and power_mw with the other figures of the rx bench. `make crossed` runs the block benches at the crossed corners outside CI (doc/crossed_corners.rst). `make cal-mc` runs calibration alone on 20 fixed-seed mismatch samples at ss_1v08_m20, about 7 minutes of CPU each. The CI run above took 36 minutes on 8 cores, and `make test` 233.0 CPU minutes of user time, over the 200 CPU minutes it must fit in (signoff/pending, make_test_cpu): of that the 20 calibration samples take about 133 and the 141 calgrid runs about 36. These times are those of the CI run's machine, and machines differ in speed by up to three times. `make` alone netlists the leaf cells into `build/`, builds the SAR as a Verilator library for d_cosim, and draws and extracts the core.

## Layout

The four cells of the core are drawn, each by one Magic Tcl script in `layout/` that places the kit's PCells (made by `layout/pcell.py` through KLayout) and draws the wires between them. The rest of the channel (LNA, transconductor, bias generator, transformers) is simulated from its schematic.

| Cell | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| quad | 82.9 x 13.8 | 1144 | four HBTs as a cross-coupled common-centroid quad with equal straps, the two rppd loads side by side |
| lo_buffer | 29.8 x 25.4 | 757 | Q9 and Q10 mirrored about one axis |
| offset_dac | 190.8 x 154.6 | 29488 | unit sources in a common-centroid array with a ring of dummies, each bit spread symmetrically about the centre |
| comparator | 26.8 x 45.4 | 1217 | input pair as one common-centroid row of 32 fingers, latch as four units A B A B in two rows, swap switches in one row with inp and inn each on both sides of the axis |

![quad](doc/layout_quad.png) ![lo_buffer](doc/layout_lo_buffer.png) ![comparator](doc/layout_comparator.png) ![offset_dac](doc/layout_offset_dac.png)

`make core-lvs` runs DRC and LVS of the four cells (`signoff run signoff/core.toml --only drawn`), and `make core-pex` extracts them with their capacitance to `build/extracted/` and joins each MOS's fingers and each parallel resistor's units again into `build/merged/` (layout/merge_fingers.py), because a device for every finger would cost the long transients half again their CPU time. Every row of `signoff/vband.toml` runs on those merged netlists. The wires between the cells, which no drawn cell contains, carry estimated loads in `spice/rx_core.spice`. `signoff/core.toml` signs off the drawn core alone: DRC, LVS, extraction and the DAC's span into the quad loads (coredac bench). `make layout-plots` redraws the pictures above. The kit's DRC deck flags an N+ Activ shape under LU.b only when no part of it lies within 20 um of a substrate tie, so `layout/latchup.py` measures the distance from every part of the N+ Activ outside NWell to the nearest tie on a 50 nm grid, and tests/test_latchup.py holds the four cells to 20 um: 16.9 um at worst, in the quad's tail (8.8, 12.2 and 13.7 um in lo_buffer, offset_dac and comparator), measured on the layouts built here.

## Model and logic

The channel has a Verilog-A model, `model/vband_rx.va`, compiled with OpenVAF. It models the input match, the conversion gain with third-order compression (x - a3 x^3, a3 from the fitted input 1 dB compression point, continued past the knee by a fitted leak slope), the output offset at code 32, the DAC's step from the code, the comparator's offset and gain with the swap, and the output's resistance and capacitance. At each corner the model bench fits it from short block runs (the front end into the quad at balanced bias, the switching core at two RF levels, the DAC's operating points and the comparator's offset, gain and noise) and compares the compiled model with a 12 ns transistor run of the whole channel at code 32. `make model CORNER=tt_1v20_27` runs the bench (about 5 CPU minutes) and writes the fitted parameters to `model/params/CORNER.json`.

The calibration logic has a self-checking cocotb bench in Icarus (`make calbench`, or `python3 -m vband.calbench`). It drives cal_sar with comparator decisions drawn from the fitted offset, gain, noise and DAC step of `model/params/tt_1v20_27.json`, and compares every clock of each search with a Python reference of the search. It also checks that the final code nulls the offset within one LSB plus noise, or saturates at 1 or 63 beyond the DAC's span. Its 21 cases cover the review cases R1, R5, R8 and S1 (doc/design_review.rst), a reset test that fails on any unknown output, and the 20 clocks from enable to cal_done. It prints `failures` and `unknown_outputs`.

`make flow` takes cal_sar through the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) into `build/flow` and prints `setup_slack_ns`, `hold_slack_ns` and `route_violations` from the final reports. It times the slow and fast Liberty corners at 500 MHz with a 5% derate. comp arrives 375 ps before the clock edge, as the latch bench measures at ss_1v08_m20, and code and swap must reach rx within half a clock, so that each code settles at bb_p - bb_n through the wait that follows it. The SAR prepares its next state for both comparator outcomes, so comp only picks between them at the flops (doc/design_notes.rst, comp through the rounding adder). One run takes about 4 CPU minutes.

## Recorded runs

Runs longer than CI are make targets that record their figures, failures too, in `runs/` with the command in the first line of each table. `doc/plots.py` (`make plots`) draws the datasheet's curves from them (doc/datasheet.rst).

| Target | Table | What it runs |
|---|---|---|
| `make powerup` | runs/powerup.csv | supply ramped from 0 V in 100 ns, cal_en 500 ns after the ramp, calibration and the offset after it, at the three corners (review case S2) |
| `make sweep-p1db` | runs/sweep_p1db.csv | the channel at code 32 from -50 to -20 dBm in 2 dB steps at the three corners, and the P1dB of each corner |
| `make datasheet-runs` | runs/s11.csv, runs/noise.csv, runs/dactransfer.csv, runs/gain_band.csv | S11 and the noise estimate over IF at the three corners, the output offset at every DAC code, and the gain from 57 to 66 GHz at tt_1v20_27 |

## Interface

The channel is the SPICE subcircuit rx (spice/rx.spice) with the SystemVerilog module cal_sar (rtl/cal_sar.sv) beside it. They are joined by code5 to code0, swap, comp and clk_buf, each of which passes through a kit buffer inside rx. clk_buf is rx's buffered copy of clk, and cal_sar must take its clock from it, because the comparator is clocked by the same edge. The table gives the ports of the pair.

| Port | Direction | Function |
|---|---|---|
| rf_in | in | RF input, 50 ohm, 57 to 66 GHz |
| lo_p, lo_n | in | LO at 60.9 GHz, 0 dBm differential, 50 ohm a side |
| bb_p, bb_n | out | differential baseband, loaded with 2 kohm parallel 100 fF |
| clk | in | 500 MHz calibration clock |
| rst_n | in | active-low reset of the calibration logic |
| cal_en | in | a rising edge starts calibration |
| cal_done | out | high once the code is set |
| vdd, vss | supply | 1.08 to 1.32 V |

While rst_n is low the DAC code is 32 (mid-scale), the comparator inputs are not swapped and cal_done is low. A rising edge of cal_en starts a search. The SAR loads code 32 at the first clock and decides bits 5 to 1 of pass A at clocks 2, 4, 6, 8 and 10. At clock 10 it also loads code 32 again and swaps the comparator inputs, it decides bits 5 to 1 of pass B at clocks 12, 14, 16, 18 and 20, and at clock 20 it sets the rounded mean of the two results and raises cal_done. Every step of the code is followed by a clock whose decision is not used, because the code reaches bb_p - bb_n only after the comparator's next sampling edge and then settles with a time constant near 0.45 ns (doc/design_notes.rst, last two decisions taken before the code arrived). Each pass ends on the odd code between its last two candidates, and the mean of the two passes sets bit 0, so the residual offset is at most about one DAC step (3.2 to 3.8 mV). The code and cal_done hold when cal_en falls, so you can lower cal_en as soon as cal_done is high. Only rst_n clears them. Lowering cal_en during a search abandons it, and the code keeps its partial value with cal_done low. To calibrate again, hold rst_n low for at least two clocks first, because a search that starts from a code other than 32 decides bit 5 before the DAC has settled, and fails.

The comparator evaluates while clk_buf is low. comp is high when bb_p is above bb_n (swap low) and is valid from the decision until the SAR has sampled it on the next rising edge of clk_buf, after which it returns low for the rest of the high phase. The latch bench holds every 0.5 mV decision, at codes 0, 17 and 32 with swap low and high, to be settled at the SAR's comp input at least 150 ps before that edge, and prints how long comp holds after it (146 ps at ff_1v32_85).

Keep cal_en low for at least 500 ns after the supply reaches its final value, because the bias generator takes up to 500 ns to settle and a code found earlier would null the wrong offset.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells: lna, mixer_gm, quad, lo_buffer, offset_dac, comparator, bias_gen |
| spice | lumped coils and transformers, the front end, rx_core and rx |
| rtl | cal_sar and its d_cosim wrapper |
| model | the Verilog-A model and its fitted parameters at each corner (model/params, written by `make model`) |
| benches | ngspice decks of the specification's rows, and channel.toml with the cells, models and benches that every configuration includes; blocks/ holds the block bring-up benches, model/ the model bench's decks |
| vband | Python measurements that read the raw files and print figures, the model's fit, the cocotb bench (vband/calbench), the flow's report reader and the recorder of long runs |
| flow | the OpenROAD flow script of cal_sar, its settings and constraints |
| tests | pytest tests of the measurements, with their own inputs in tests/cases and the planted faults in tests/faults |
| layout | one Magic script a core cell, the PCell maker, the finger merger and the plotter |
| signoff | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| runs | recorded runs longer than CI, each table with the command that wrote it |
| crossed | the crossed-corner configuration and the scripts of `make crossed` (doc/crossed_corners.rst) |
| doc | datasheet, design review, design notes, crossed corners, the curves' plotter and the pictures |
