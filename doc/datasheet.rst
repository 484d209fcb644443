jasclsdelta datasheet
=====================

jasclsdelta is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for SKY130, the loop of an audio ADC. You feed it a differential signal and a 2.56 MHz clock, and it returns a bitstream whose average follows the input, with its quantization noise shaped out of the 20 kHz band (OSR 64). A decimation filter after it, which is not part of this IP, turns the bitstream into samples. It runs from 1.62 to 1.98 V and -40 to 85 C.

Two cascaded integrators with feedback (CIFB) sample on 1 pF and integrate on 2 pF, so each coefficient is 0.5. A resonator capacitor Cg feeds the second integrator's output back into the first and moves the noise-transfer zeros into the band. In full-scale units (FS, 0.8 V differential) the loop is

.. code-block:: text

    y1[n+1] = y1[n] + 0.5 (x[n] - v[n]) - g y2[n]
    y2[n+1] = y2[n] + 0.5 (y1[n] - v[n])
    v[n]    = sign(y2[n])

Each integrator splits both clock phases into an estimation subphase and a level-shift subphase (correlated level shifting, CLS). In the estimation subphase the OTA drives the output directly while a 2 pF CLS capacitor tracks it. In the level-shift subphase that capacitor sits in series with the OTA output, so the OTA finishes the settling with its output near mid-supply, where its gain is highest. A folded-cascode OTA of about 41 dB then behaves as an integrator with an effective gain above the specification's 60 dB. You can turn CLS off with ``cls_off`` to compare.

Pins
----

The modulator's pins are analog except ``clk``, ``cls_off``, ``dc_test`` and ``dout``, which swing from vss to vdd.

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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 2.56 MHz, 50 % duty cycle. The estimation subphase is timed as 2/5 of the other phase, so a duty cycle away from 50 % lengthens it in the shorter phase: at 57 % it reads 74.9 and 90.3 ns at tt, which leaves 76 ns of level shift against about 110 ns at 50 % (design review, fourth review).
   * - vcm, vrefp, vrefn
     - vdd/2 and vdd/2 +/- 0.4 V, from low-impedance sources (the benches use 50 ohm)
   * - ibias
     - 10 uA into the pin
   * - Input
     - Common mode vcm, up to 0.8 V peak differential (0 dBFS); the benches drive it through 100 ohm a side
   * - dout load
     - 50 fF in the benches

Using the DC test and the test counter
--------------------------------------

With ``dc_test`` high the first integrator samples its own references in place of the input, a +0.5 FS input at common mode vcm, so the bitstream holds 768 ones in 1,024 cycles when the loop, the DAC and the comparator work. The test counter (``rtl/test_counter.sv``) counts them for a production tester: it waits 64 cycles, counts the ones of the next 1,024 and latches an 11-bit code with ``done``. Its ports, timing and flow results are described in the test counter guide (``doc/test_counter.rst``). The transistor bench holds the sinc2-weighted share of ones times 1,024 between 760 and 776 at every corner, which is a reasonable window for the tester too.

Performance
-----------

tt is 1.8 V and 27 C, ss_cold the slow process at 1.62 V and -40 C with resistors and capacitors high, and ff_hot the fast process at 1.98 V and 85 C with resistors and capacitors low. Rows with mismatch run three fixed-seed samples at each corner. The integrator benches drive the drawn integrator from ideal phase sources timed at the clock generator's widest gap, longest bottom-plate delay and longest estimation subphase, and load it with a second drawn integrator. The integrator figures hold for these ideal phases. The clock generator's own phases give a lower gain, so they are not a worst case.

.. include:: results.rst

The SNDR row (76 dB at -6 dBFS) lies above what a second-order single-bit loop reaches at OSR 64. The ideal loop with the same resonator coefficient is printed beside the model's figure, and three attempts within the specified loop are recorded in the SNDR attempts note (``doc/sndr_attempts.rst``). The row stays open with its best figure, and the MASH second stage is the route past it. The stretch rows are printed and bind nothing.

Definitions
~~~~~~~~~~~

DC gain
   The difference of the sinc2-weighted bitstream means at +0.25 and -0.25 FS, over 160 cycles after 40 cycles of settling, divided by 0.5. The offset cancels in the difference. The estimator moves in steps of about 0.062 %, so one run's figure moves by a few steps with the solver settings. In ff_hot sample 3 the comparator's latch jumped twice in the solver with its clock high, and a rerun of that deck with a 1 ns step limit, trtol=7 and no bypass read 0.00 % in place of the table's 0.06 % (design notes, "SR latch jumps that remain").

Offset
   The average of the same two weighted means, untrimmed. It is reported and bound by no row.

SNDR and HD3
   A Hann-windowed FFT of 65,536 model cycles after 1,024 settling cycles, with a tone on the odd FFT bin nearest 1 kHz at -6 dBFS. Noise is summed from bin 3 to 20 kHz without the tone's bins, and HD3 is the third harmonic's bins against the tone's.

Dynamic range
   The power of the 0 dBFS sine (0.8 V peak, 0.32 V^2 differential) over the in-band noise with a -60 dBFS tone, averaged over four noise seeds and two tone bins (the two odd bins nearest 1 kHz), as audio converters define it. The model bench also checks that the loop still follows a 0 dBFS input (output tone within 0.5 dB of the input level) and would fall back to the largest level from 0 to -6 dBFS that it follows. At 0 dBFS the second integrator reaches its output limit, and the SNDR there is that of an overloaded loop. The second integrator's limit is taken equal to the first's, which the block runs measure, because both are the same drawn cell. The model has no input offset. An untrimmed input offset of the size reported in the results can move the loop's idle tones into the band and lower the dynamic range of a part below the table's figure.

Noise
   ngspice has no periodic noise analysis, so the circuit noise is an estimate. The model bench runs .noise on the first integrator frozen in the level-shift subphase of its integrating phase (OTA on the schematic, switches on), takes the noise across both feedback capacitors, whose charge the integrator keeps, and refers it to the input through the gain from the references. The part above 20 kHz is sampled once a cycle and folds into the band, the part in the band (mostly the OTA's flicker noise) lies there as it is, and the sampling capacitors' kT/C of phase 1 is added. The model draws white noise of the same in-band power from fixed seeds.

The model
~~~~~~~~~

The real-number model (``model/modulator.sv``) updates both integrators once a clock with the loop above plus each integrator's pole error (taken at held states of 0.1 and 0.55 V per side and interpolated on the state), coefficient, output swing limit and input-referred noise, and the DC test input. The model bench takes every one of these from block runs at its own corner: a short transient of four drawn integrators (two decays for the first integrator's pole errors, one for the second's, a run to the output limit, a coefficient step and the resonator step that gives g with its sign) and the .noise run above. It then simulates the whole modulator on transistors through the DC-gain sequence with 20 settling cycles a level in place of 40 (368 cycles), replays that sequence on the model from empty states, and prints both DC gains and their difference.

Plots
~~~~~

The plots are made from the last sign-off run by ``make plots`` (model parameters of the model bench at tt, and the integrator bench at tt).

.. image:: model_spectrum.png
   :width: 60%

Output spectrum of the model at -6 dBFS, tt.

.. image:: model_sndr_level.png
   :width: 60%

SNDR of the model against input level, tt.

.. image:: integrator_decay.png
   :width: 60%

Change of a held state of 1.1 V differential under zero net input, drawn integrator at tt, CLS on and off.

Planted faults
--------------

Each planted fault is a patch that CI applies to a copy of the project, and the named row must fail on it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that catches it
   * - ``cls_switch_subphase``
     - The NMOS of a CLS tracking switch driven by the level-shift subphase, drawn and netlisted alike
     - ``integrator_gain``
   * - ``resonator_phase``
     - The switches on the resonator capacitor's tap on the wrong phases, drawn and netlisted alike, so g turns negative in the model
     - ``dynamic_range``
   * - ``counter_window``
     - A counting window of 1,023 cycles in the test counter
     - ``counter_bench``
   * - ``cf_unit_other_side`` (drawn integrator's configuration)
     - One Cf unit of the array wired to the other side
     - LVS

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
     - Non-overlapping phases, each started by a current-starved NAND of the clock and the other phase's bottom-plate copy, bottom-plate copies, two subphase ramps that share one steered charger and one steered sink and time the estimation subphase of each phase by charge balance, cls_off, DAC and DC-test decoding from the held decision, and the comparator clock (145 transistors)

Layout
------

The first integrator is drawn by ``layout/integrator.py`` (``make gds``) and is 81.5 x 204.8 um (16,690 um2). Its capacitor array holds the Cs halves, Cf and C_LS of both sides as 20 units of cap_mim_m3_1 in 4 columns and 5 rows, one kind a row, with both sides of each row on one centroid. Cg, two small MIMs in series, sits beside its side's Cs row, and the OTA input pair is interdigitated. The layout passes the kit's KLayout DRC deck and Magic's full rules, matches its netlist without wire estimates in LVS, and is simulated from Magic's capacitance extraction with the fingers of each transistor merged (``make extract``). Both integrators of the modulator are simulated as this drawn cell. The other blocks are not drawn yet.

.. image:: integrator_layout.png
   :width: 40%

The picture is made from the GDS by ``scripts/layout_png.py`` (``make png``).
