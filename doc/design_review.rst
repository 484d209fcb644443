Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was raised on the plan later. Each line below gives the failing case, its severity, the fix taken (or the reason for none) and the bench or run that covers it. A finding marked *at tt* has been run at the typical corner on the schematic. One marked *pending* points at a part that is not built yet and is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and -6 dBFS the first integrator reaches 0.55 V per side, but a folded cascode with vcm fixed at 0.9 V saturates near 1.22 V in the estimation subphase, so CLS works from a clipped estimate.
     - Critical
     - vcm follows vdd/2, the references sit at vcm +/- 0.4 V, the output devices run near 0.12 V Vdsat (range vcm +/- 0.5 V at 1.62 V) and the estimate error is held to 0.1 V.
     - ``integrator`` bench: pole error at held states of 0.1 V and 0.55 V per side (worse printed), ``vo_p*_mv`` at the end of each subphase, at tt, ss_cold and ff_hot.
   * - 2
     - At the start of phase 1 the second integrator's sampling charge would pass through the first integrator's series CLS capacitor, moving vo by up to 0.47 V.
     - Critical
     - Phase 1 is split like phase 2. In p1e the direct switch is closed and the OTA supplies the sampling charge, and in p1l C_LS returns vo near vcm.
     - ``integrator`` bench, loaded by a second integrator's real sampling switches: ``vo_p1l_mv`` and ``sample_error_mv``.
   * - 3
     - With the DC test selected, sampling vrefp and vcm on one whole Cs moves the input common mode to 1.1 V and the summing node to 0.7 V, starving the input pair.
     - Critical (test mode)
     - Each Cs is two 0.5 pF halves. The positive side samples vrefp and vcm, the negative side vcm and vrefn, which is +0.5 FS at common mode vcm.
     - ``dc_test`` bench (200 cycles, every corner): the sinc2 count and the summing-node common mode, held by the rows ``dc_test_count`` and ``dc_test_common_mode``. The whole 1,088-cycle count runs at tt outside CI (``make dc-test-count``).
   * - 4
     - The dynamic-range margin is about 2 dB, not 4, because the ideal floor at -60 dBFS moves with tone and state.
     - Major
     - DR is taken from the floor averaged over four seeds and two tone bins, against the 0 dBFS sine when the loop follows it. The model bench showed the case to be real: 76.05 to 78.05 dB, because the OTA's flicker noise was seven times its budget. The OTA's output sinks, whose flicker noise made 93 % of it, were lengthened to L=2 um, and Cg was halved (g near 1/1000).
     - ``model`` bench: ``dr_db`` with each draw's floor in its log, at every corner (row ``dynamic_range``); the noise estimate's parts are printed beside it.
   * - 5
     - At ff_hot a 60 uA tail slews a 0.34 V step in 34 ns of a 40 ns estimation subphase.
     - Major
     - OTA1 tail 80 uA, t_e between 60 and 110 ns over corners, OTA2 on a lower mirror ratio.
     - ``integrator`` bench: ``step_error_mv`` and ``te_ns`` at every corner; ``ota_loop`` for the OTA's own slew.
   * - 6
     - The CI time budget left out the fault reruns.
     - Major
     - A 400-cycle transistor transient is held to 3 CPU-minutes, one circuit fault aims at the integrator bench, and only the model fault reruns the model bench.
     - ``.ci/run`` prints the CPU time of every bench run, deck or command, fault reruns included, and holds the total, each run and each model bench run to their budgets.
   * - 7
     - The 76 dB SNDR row is above what a second-order single-bit loop reaches at OSR 64 (69 to 70.5 dB ideal, 73 to 74 dB with the resonator).
     - Critical, no fix within the specified loop
     - None within this loop. The row stays at 76 dB, unmet, with its best figure and three recorded attempts. The MASH second stage is the route past it.
     - ``model`` bench: ``sndr_db`` at every corner with ``ideal_sndr_db`` beside it; three attempts in the SNDR attempts note. The row stays listed in ``signoff/pending`` with its best figure.
   * - 8
     - The model-agreement row (0.3 %) is close to the sinc2 estimator's own spread when the two bitstreams start from unrelated states.
     - Major
     - The model replays the transistor bench's sequence exactly (empty states, the same ramp in cycles, the same steps and settling).
     - ``model`` bench: it runs the transistor DC sequence itself and replays it on the model, and prints both gains, the estimator's step and ``dc_gain_difference_pct`` at every corner (row ``model_agreement``); the estimator has known-answer unit tests (``tests/test_sinc2.py``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A missing or reversed resonator crossing moves the modulator DC gain by only 0.09 to 0.17 %, which passes every DC row, while the dynamic range falls to 77.5 dB or about 73 dB. The model takes g from its own equation, so it would still print about 80 dB.
     - Major
     - The resonator coefficient is measured with its sign on the transistor integrator by stepping the resonator input, and the modulator netlist's crossing is checked by a unit test.
     - ``resonator`` bench (figure ``g``) with the row ``resonator_coefficient`` (1/1300 to 1/500) at every corner; ``tests/test_netlist.py`` for the crossing in the modulator netlist. The model bench measures g the same way in its own block runs and passes it to the model, and the planted fault ``resonator_phase`` turns it negative, which the model's ``dynamic_range`` catches.

Third review
------------

The third review was made on the first cut on transistors and on the plan for the drawn integrator, the model and the counter. The figures named below are from ``signoff sim`` runs of one bench at one corner on the schematic unless an extracted run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - In 128 cycles at tt the SR latch output jumped four times inside phase 2 with both set inputs high, and the DAC select followed, so the recorded bit could differ from the fed-back one.
     - Critical
     - A window rerun with a tight solver showed no jump, so it is a solver artefact. The decision is sampled onto a node with no regenerative loop while p1 is high, and that node drives the DAC selects and dout. The modulator benches run with gear and KLU, now with trtol=25 and a 3 ns step limit, which stay within 0.51 mV of a tight run on the first integrator (design notes).
     - ``unstable_cycles`` on ``modulator_dc`` and ``dc_test`` (rows ``modulator_unstable``, ``modulator_unstable_samples`` and ``dc_test_unstable``), ``latch_jumps`` printed beside it, and ``tests/test_netlist.py`` for the hold wiring.
   * - 11
     - The CI run is too slow, and the 1,088-cycle DC-test transient alone took 26 CPU-minutes.
     - Major
     - The DC test in CI is a 200-cycle run at every corner with a sinc2 count, and the whole count is a make target. ngspice's analysis time turned out to be wall time, so every bench now prints its process's CPU time. The clock generator was rebuilt on 99 transistors, the drawn integrator's fingers are merged for simulation, and the modulator runs take trtol=25 and a 3 ns step, with one core left free: 337 to 399 CPU-seconds a run in the CI of 338cec0, 91.2 CPU-minutes in all.
     - ``.ci/run`` prints ``cpu_seconds`` of every bench run and their total against 125 CPU-minutes and 8 a run, and fails when over it.
   * - 10
     - The integrator bench printed a sample error of 31 mV at tt and 155 mV at ff_hot between the end of phase 2 and the output that the next stage holds.
     - Major
     - The bench read the output at the fall of p1d, after trk had risen. It now reads just ahead of the fall of p1, where the next stage's charge is fixed, and the integrator under test is loaded by a whole second integrator. What is left is 0.04 to 0.06 mV on the extraction. The bound of 1 mV is derived in the design notes.
     - ``integrator`` bench, row ``integrator_sample_error`` (own) in both configurations, on the schematic and on the extracted layout.
   * - 12
     - The stability bench redrew the integrator network with one 1 pF Cs, so a change to the integrator never reached the phase-margin rows.
     - Major
     - The integrator is split into the OTA, two ``sampling_branch`` cells and two ``cls_feedback`` cells. The stability bench places the same cells with its loop breaks. The integrator bench, which must hold only drawn cells, loads its integrators with a whole second integrator.
     - ``ota_loop`` rows ``ota_phase_margin``, ``ota_cm_phase_margin`` and ``ota_hold_phase_margin`` at every corner.
   * - 13
     - Start-up was printed only as prose.
     - Minor
     - ``ota_loop`` runs the first integrator's cells with the clock generator from zero and prints ``startup_cycles`` (2, 6 and 7 cycles at tt, ss_cold and ff_hot).
     - Locked row ``ota_startup`` at every corner.
   * - 14
     - The budget did not close with the levers named.
     - Critical
     - The integrator bench runs 41 cycles (56 to 59 CPU-seconds extracted), the DC test 200 cycles (157 to 167 s). The modulator runs took 815 to 968 s of wall time under a shared core. The CPU accounting, the rebuilt clock generator, the merged fingers and the solver settings of finding 11 bring them to 337 to 399 CPU-seconds (CI of 338cec0).
     - ``.ci/run`` totals against the budget.
   * - 15
     - The model bench and its fault cost more than the budget first allowed.
     - Critical
     - 180 CPU-minutes in all and 7 a model bench run. The block runs are one short transient of four integrators (38 CPU-seconds at tt) and one .noise run, and the modulator benches bypass quiet devices (24 % less time). The DC run remains the bulk of the bench, so it settles 20 cycles a level and takes trtol=30 (design notes).
     - ``.ci/run`` prints each model run's CPU time and fails one over 7 CPU-minutes.
   * - 16
     - Driving the counter with each corner's parameters would rerun the block simulations of all three corners in a bench with no corners.
     - Major
     - The counter bench takes three parameter sets typed in from model bench runs, with DC test levels that give codes near 0, 768 and 1,024 and a dc_test that drops mid-count, and runs no circuit simulation.
     - ``counter`` bench (rows ``counter_bench`` and ``counter_reset``, no corners), and the planted ``counter_window`` fault.
   * - 17
     - Removing wire loads for LVS would also remove them from the stability bench.
     - Major
     - The estimates stay in ``circuit/``. ``scripts/lvs_netlist.py`` writes the LVS netlist without them, and the drawn integrator is simulated from its extraction.
     - ``signoff/integrator.toml`` (LVS and the extracted ``integrator`` bench); ``ota_loop`` on the schematic with the estimates.
   * - 18
     - A dummy ring around the capacitor array exceeds the planned area.
     - Major
     - Dummies only where the matching needs them (see the layout section of the datasheet for the drawn area).
     - DRC and LVS of ``signoff/integrator.toml``.
   * - A
     - Two architecture changes were read by one reviewer after they had been built and before CI: the decision hold on a sampled node, and the integrator split into its cells. The read found the hold sound, and that it also closes a race in which a fast decision at the fall of p2 could reach the DAC selects before p2d falls. It found that the hold node is never sampled during the supply ramp, when phase 2 is static, and that it drifts towards mid-rail if the clock stops. The split was compared device by device with the single-file integrator after flattening both (99 elements, the same nets and sizes).
     - Architecture
     - None needed for operation with a running clock. A stopped clock is outside the specification, and the DAC state during the supply ramp ends with the ramp.
     - ``tests/test_netlist.py`` for the hold wiring; ``modulator_dc`` and ``dc_test`` with ``unstable_cycles`` at every corner.
   * - B
     - The clock generator was rebuilt on 99 transistors in place of 178 and read by one reviewer after its first cut and before the CI run: each phase now starts from one starved NAND of the clock and the other phase's bottom-plate copy in place of the non-overlap latch, the two subphase ramps share one current source and one detector, and the trk and ser selects hold each other off. The read found the hazards of the old design kept (the gap stage drives gate capacitance alone, LVT shapers and detector for the cold corner, no subphase edge ahead of its phase edge, trk held with cls_off), and t_e now differs by up to 2.4 ns between the two phases at ss_cold.
     - Architecture
     - None. The resonator coefficient moved with the new edges (design notes).
     - ``clockgen`` bench rows ``clockgen_gap``, ``clockgen_estimation``, ``clockgen_bottom_plate``, ``clockgen_edge``, ``clockgen_subphase_order`` and ``clockgen_cls_off`` at every corner; the modulator rows.

Fourth review
-------------

Three changes were read by one reviewer after they had been built and before CI: the estimation subphase timed by charge balance in the clock generator, Cg as two MIMs in series with a reset switch on the node between them, and the model bench. The reviewer ran the clock generator bench at other duty cycles and the model bench at tt on a copy of the project, and swept the model in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Each ramp charges through the other phase, so at a clock duty cycle of 57 % t_e is 74.9 ns in phase 1 and 90.3 ns in phase 2 at tt, which leaves phase 2 76 ns of level shift, and at 60 % only 60 ns.
     - Minor (no duty cycle is specified)
     - The datasheet asks for a clock of 50 % duty cycle and gives these figures. A delay that charges through its own phase is the fix if a wider duty cycle is needed.
     - The reviewer's ``clockgen`` runs at 57 % and 60 % duty cycle at tt and ss_cold (not in CI).
   * - 20
     - The dynamic range of one run is the mean of eight draws, whose standard error is about 0.26 dB, so a verdict near 78 dB is set by the draws, and a 1 % change of g moved it by 0.4 dB.
     - Major
     - The OTA's flicker noise was cut (output sinks at L=2 um), which left a margin of several standard errors at every corner, and the bench prints the standard error beside ``dr_db``.
     - ``model`` bench: ``dr_db`` and ``dr_standard_error_db`` at every corner.
   * - 21
     - The halved Cg costs about 0.4 dB of SNDR at -6 dBFS (71.7 against 71.3 dB over eight draws at tt) while it lowers the floor at -60 dBFS.
     - Minor (the SNDR row is out of reach either way)
     - Kept for the dynamic range, recorded in the SNDR attempts note.
     - ``model`` bench ``sndr_db`` at every corner.
   * - 22
     - Finding 4 above named a change of the folding sources that was not in the tree, while the noise stayed at 1.07e-9 V^2.
     - Major
     - The entry was corrected, and the change that was made (the output sinks) was merged before CI.
     - ``model`` bench ``noise_ota_band_v2`` at every corner.
   * - 23
     - The full-scale check of the dynamic range could not fail: an unclipped loop at 0 dBFS still puts its tone within 0.5 dB of the input.
     - Minor
     - The dynamic range is defined against the 0 dBFS sine outright, as audio converters define it, and the tracking check only guards a loop that no longer follows its input.
     - The datasheet's definitions; ``tests/test_model_run.py``.


Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The ideal-phase integrator gain was called a worst case, though the clock generator's phases give less. The dynamic range did not say the model has no input offset.
     - Minor
     - Qualified in the datasheet and results table.
     - No run.
