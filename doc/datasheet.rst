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
     - StrongARM latch with buffered outputs into a NAND SR latch
   * - Clock generator
     - Non-overlapping phases with bottom-plate copies, one current-starved delay for the estimation subphase of both phases, cls_off, DAC and DC-test decoding, and the comparator clock
