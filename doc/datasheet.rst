jasclsdelta datasheet
=====================

jasclsdelta is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for SKY130. Two cascaded integrators with feedback (CIFB) sample on 1 pF and integrate on 2 pF, so each coefficient is 0.5. A resonator capacitor of one minimum MIM (about 3.1 fF) feeds the second integrator's output back into the first, which moves the noise-transfer zeros into the 20 kHz band. The loop runs at 2.56 MHz (OSR 64) from 1.62 to 1.98 V and -40 to 85 C.

Each integrator splits both clock phases into an estimation subphase and a level-shift subphase (correlated level shifting). In the estimation subphase the OTA drives the output directly while a 2 pF CLS capacitor tracks it. In the level-shift subphase that capacitor sits in series with the OTA output, so the OTA finishes the settling with its output near mid-supply, where its gain is highest. This makes a 41 dB folded-cascode OTA behave as an integrator with a pole error near 70 dB.

Every figure below names the run that made it and says whether it comes from the drawn integrator's extraction or from the schematic. Nothing here comes from the model, which is not built yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - inp, inn
     - Input
     - Signal at common mode vcm. 0 dBFS is 0.8 V peak differential.
   * - vrefp, vrefn
     - Input
     - DAC references at vcm +/- 0.4 V (0.8 V differential at every supply)
   * - vcm
     - Input
     - Common-mode reference, vdd/2
   * - ibias
     - Input
     - Bias current, 10 uA into the pin
   * - clk
     - Input
     - 2.56 MHz, 50 % duty. Phase 1 (sampling) while high.
   * - cls_off
     - Input
     - High turns CLS off: every CLS capacitor tracks and the OTA drives the output directly.
   * - dc_test
     - Input
     - High selects the DC test input, +0.5 FS at common mode vcm (768 ones in 1,024 cycles ideally).
   * - dout
     - Output
     - Bitstream, changes a few ns after clk rises and is stable through phase 2
   * - vdd, vss
     - Supply
     - 1.62 to 1.98 V

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - OTA
     - Fully differential folded cascode with an nfet_01v8_lvt input pair (80 uA tail) and lvt PMOS folding sources, Castello switched-capacitor CMFB, cascode biases from ibias and a start-up device
   * - Integrator
     - Cs as two 0.5 pF halves per side, Cf 2 pF, C_LS 2 pF and Cg, all cap_mim_m3_1 units, with lvt transmission gates for bottom-plate sampling, the reference-switching DAC, the DC-test levels and the CLS switches
   * - Comparator
     - StrongARM latch with buffered outputs into a NAND SR latch, whose output is sampled while p1 is high onto the node that drives the DAC selects and dout
   * - Clock generator
     - Non-overlapping phases, each started by a current-starved NAND of the clock and the other phase's bottom-plate copy, bottom-plate copies, two subphase ramps on one current source and one detector for the estimation subphase of both phases, cls_off, DAC and DC-test decoding from the held decision, and the comparator clock (99 transistors)

Performance
-----------

The table gives the figures of the ``.ci/run`` of commit 338cec0 at the three sign-off corners. tt is 1.8 V and 27 C, ss_cold the slow process at 1.62 V and -40 C with resistors and capacitors high, and ff_hot the fast process at 1.98 V and 85 C with resistors and capacitors low. "Extracted" figures come from the drawn integrator's extraction, driven by ideal phases at the clock generator's widest gap, longest bottom-plate delay and longest t_e, and loaded by a second drawn integrator. "Modulator" figures simulate both integrators from the extraction and the other blocks on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Integrator effective gain, CLS on, extracted
     - 81.2 dB
     - 79.1 dB
     - 79.6 dB
   * - Integrator gain, CLS off, extracted
     - 45.4 dB
     - 44.5 dB
     - 45.2 dB
   * - Change of the held output at the next stage's sampling instant, extracted
     - 0.04 mV
     - 0.06 mV
     - 0.05 mV
   * - Largest OTA output excursion from vcm at the end of p1e, p1l, p2e, p2l (0.55 V state), extracted
     - 547, 10, 547, 16 mV
     - 553, 18, 544, 17 mV
     - 559, 17, 566, 30 mV
   * - Resonator coefficient g, extracted
     - 1/576
     - 1/517
     - 1/642
   * - Estimation subphase t_e (both phases), shorter non-overlap gap and bottom-plate delay, schematic
     - 83.2 and 84.9, 3.4, 1.5 ns
     - 92.4 and 94.8, 3.7, 1.7 ns
     - 73.4 and 74.4, 3.8, 1.4 ns
   * - OTA differential, common-mode and hold-phase margins, schematic
     - 97, 108, 76 deg
     - 88, 95, 51 deg
     - 94, 99, 80 deg
   * - OTA open-loop gain, unity-gain frequency in the integrating phase, schematic
     - 42.2 dB, 18.5 MHz
     - 41.9 dB, 31.7 MHz
     - 41.7 dB, 18.3 MHz
   * - OTA start-up from zero, schematic
     - 2 cycles
     - 6 cycles
     - 6 cycles
   * - Comparator decision at 1 mV, kickback, schematic
     - 0.71 ns, 2.6 mV
     - 1.26 ns, 1.9 mV
     - 0.53 ns, 3.5 mV
   * - Modulator DC gain error, nominal
     - 0.00 %
     - 
     - 
   * - Modulator DC gain error, three mismatch samples
     - 0.06, 0.06, 0.06 %
     - 0.00, 0.06, 0.12 %
     - 0.37, 0.06, 0.19 %
   * - Offset, three mismatch samples (untrimmed)
     - -0.23, -0.39, 0.60 % FS
     - -0.31, -0.42, 0.59 % FS
     - -0.19, -0.32, 0.57 % FS
   * - DC-test sinc2 share of ones times 1,024 (768 ideal), summing-node common mode from vcm
     - 767.53, 4.62 mV
     - 767.84, 0.05 mV
     - 768.00, 11.27 mV
   * - Power (nominal at tt, samples elsewhere)
     - 0.584 mW
     - 0.41 to 0.50 mW
     - 0.68 to 0.78 mW

The DC gain error is read through a sinc2 estimator whose step is 0.062 % here, so a figure of 0.00 % means an error below that step, and one run's figure moves by a few steps with the solver settings. The whole DC-test count over 1,024 cycles gave 768 ones at tt on an earlier circuit (commit f2bfccc, ``make dc-test-count CORNER=tt``). The integrator bench's phases are timed at the longest t_e, which read 3 to 5 dB less gain than the shortest at tt. At the crossing of ff, 1.62 V and 85 C the estimation subphase is 67.4 ns, under the clock generator's own window of 70 to 100 ns, and the integrator there reads 71.4 dB (``doc/crossings.rst``).

Layout
------

The first integrator is drawn by ``layout/integrator.py`` (``make gds``) and is 81.5 x 201.2 um (16,396 um2). Its capacitor array holds the Cs halves, Cf and C_LS of both sides as 20 units of cap_mim_m3_1 in 4 columns and 5 rows, one kind a row, with both sides of each row on one centroid. Cg sits beside its side's Cs row, and the OTA input pair is interdigitated. The layout passes the kit's KLayout DRC deck and Magic's full rules, matches its netlist without wire estimates in LVS, and is simulated from Magic's capacitance extraction with the fingers of each transistor merged (``make extract``). Both integrators of the modulator are simulated as this drawn cell. The other blocks are not drawn yet.

.. image:: integrator_layout.png
   :width: 40%

The picture is made from the GDS by ``scripts/layout_png.py`` (``make png``).
