jasclsdelta datasheet
=====================

jasclsdelta is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for SKY130. Two cascaded integrators with feedback (CIFB) sample on 1 pF and integrate on 2 pF, so each coefficient is 0.5. A resonator capacitor of one minimum MIM (about 3.1 fF) feeds the second integrator's output back into the first, which moves the noise-transfer zeros into the 20 kHz band. The loop runs at 2.56 MHz (OSR 64) from 1.62 to 1.98 V and -40 to 85 C.

Each integrator splits both clock phases into an estimation subphase and a level-shift subphase (correlated level shifting). In the estimation subphase the OTA drives the output directly while a 2 pF CLS capacitor tracks it. In the level-shift subphase that capacitor sits in series with the OTA output, so the OTA finishes the settling with its output near mid-supply, where its gain is highest. This makes a 41 dB folded-cascode OTA behave as an integrator with a pole error near 70 dB.

Every figure below is from a schematic simulation (no layout is drawn yet) of the run named beside it. Nothing here comes from the model, which is not built yet.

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
     - Non-overlapping phases with bottom-plate copies, one current-starved delay for the estimation subphase of both phases, cls_off, DAC and DC-test decoding, and the comparator clock

Performance
-----------

The table gives the schematic figures of the ``.ci/run`` named in the README, at the three sign-off corners. tt is 1.8 V and 27 C, ss_cold the slow process at 1.62 V and -40 C with resistors and capacitors high, and ff_hot the fast process at 1.98 V and 85 C with resistors and capacitors low.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Integrator effective gain, CLS on
     - 72.7 dB
     - 77.8 dB
     - 67.9 dB
   * - Integrator gain, CLS off
     - 46.7 dB
     - 46.3 dB
     - 46.4 dB
   * - Largest OTA output excursion from vcm at the end of p1e, p1l, p2e, p2l (0.55 V state)
     - 476, 13, 553, 13 mV
     - 555, 23, 562, 24 mV
     - 547, 14, 556, 34 mV
   * - Estimate error of a 0.37 V per side step at the end of p2e
     - 2.6 mV
     - 2.8 mV
     - 4.9 mV
   * - Change of the output between the end of phase 2 and the next stage's sampling instant
     - 31.5 mV
     - 29.6 mV
     - 155 mV
   * - Estimation subphase t_e, non-overlap gap
     - 78.3 ns, 3.9 ns
     - 94.5 ns, 4.0 ns
     - 72.7 ns, 4.4 ns
   * - OTA differential, common-mode and hold-phase margins
     - 97, 108, 76 deg
     - 88, 95, 51 deg
     - 94, 99, 80 deg
   * - OTA open-loop gain, unity-gain frequency in the integrating phase
     - 42.2 dB, 18.6 MHz
     - 41.9 dB, 30.4 MHz
     - 41.7 dB, 18.3 MHz
   * - Resonator coefficient g
     - 1/566
     - 1/605
     - 1/796
   * - Comparator decision at 1 mV, kickback
     - 0.71 ns, 2.6 mV
     - 1.26 ns, 1.9 mV
     - 0.53 ns, 3.5 mV
   * - Modulator DC gain error (nominal)
     - 0.185 %
     - 0.062 % (one ``signoff sim`` run with the decision hold)
     - see below
   * - DC-test sinc2 share of ones times 1,024 (768 ideal), summing-node common mode from vcm, from ``signoff sim`` runs with the decision hold
     - 767.68, 0.51 mV
     - 767.53, 5.08 mV
     - 767.68, 3.60 mV
   * - Power
     - 0.580 mW
     - 0.47 mW (sample 1)
     - 0.73 mW (sample 1)

The change of the output during phase 1 includes a cycle right after a large step, which the level-shift subphase has not finished correcting by the end of phase 2. At ff_hot it reaches 155 mV and needs a look before the corners are closed.

In the three mismatch samples the DC gain error is 0.37, 0.62 and 0.56 % at tt and 0.31, 1.05 and 2.53 % at ff_hot, so the 1 % limit at every corner is not met yet. At ss_cold the DC-gain measurement of every mismatch sample failed, because one to three bits of the bitstream jumped at the sample point inside phase 2. These jumps were a solver artefact of the comparator's SR latch. The decision is now held on a sampled node that drives both the DAC selects and dout, the benches run with gear integration and a 2 ns step limit, and no bit moves inside phase 2 in the runs made since. The mismatch samples have not all been rerun, so the row stays open (see the design notes).

Layout
------

The first integrator is drawn by ``layout/integrator.py`` (``make gds``) and is 81.5 x 193.7 um (15,785 um2). Its capacitor array holds the Cs halves, Cf and C_LS of both sides as 20 units of cap_mim_m3_1 in 4 columns and 5 rows, one kind a row, with both sides of each row on one centroid. Cg sits beside its side's Cs row, and the OTA input pair is interdigitated. The layout passes the kit's KLayout DRC deck and Magic's full rules, matches its netlist without wire estimates in LVS, and is simulated from Magic's capacitance extraction in ``signoff/integrator.toml``. The other blocks are not drawn yet.

.. image:: integrator_layout.png
   :width: 40%

The picture is made from the GDS by ``scripts/layout_png.py`` (``make png``).
