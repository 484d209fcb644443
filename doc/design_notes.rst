Design notes
============

Each note records a design failure met while building the blocks, with its cause and the fix that was taken. The figures are from schematic simulations at the corner named.

OTA
---

Regular-threshold PMOS nearly off
   In the kit's models the pfet_01v8 has a threshold near 1 V at L = 0.5 um, so folding sources and cascodes of that type left no headroom. Every PMOS in the OTA is an lvt device.

Mirror error in the PMOS reference
   A plain PMOS diode mirror at L = 0.5 um set the folding current 20 to 30 % off over corners, because of its low output resistance and narrow widths. Cascoded references and near-unit devices fixed it.

Bias deadlock at start-up
   The cascoded references need vcn, which comes from the PMOS reference that they feed. At first the bias stalled for about 3 us after the supply ramp, with ibias pulled far above the supply. A minimum NMOS diode from ibias to vcn charges vcn while the loop is off and is reverse biased once it runs.

Loop-gain copies sharing nodes
   The stability bench first shared reference nodes and the ibias source between its injection copies. The 1 A current injection then drove the shared vcm node to hundreds of volts and the OTAs ran starved. Each copy now has its own source resistances and bias.

Switch resistance at ss_cold
   With 2/4 um lvt transmission gates the ss_cold loop gain flattened at about 2 because of 6.8 kohm of on-resistance, and the operating point failed. The bench switches are 4/8 um (2.8 kohm at ss_cold).

Inductor servos and the transient
   The 1e9 H inductors of the DC servos stalled the start-up transient at its first time point. The bench turns the loop copies' supplies and bias off during the transient and runs it with uic.

Flicker noise of the output sinks
   The model bench's noise run (.noise of the frozen integrating network) put the OTA's input-referred noise from 20 Hz to 20 kHz at 31.2 uV rms at tt (9.7e-10 V²), six and a half times the plan's budget of 1.5e-10 V². The per-device figures of that run showed that the flicker noise of the NMOS output sinks (W=23.2 um, L=0.5 um, 44 uA each) made 93 % of it, 22.4 uV from each sink against 4.3 uV from each folding source and 4.2 uV from each input device. Folding sources of four times the area (W=256 um, L=1 um, with the PMOS reference at W=16 um, L=1 um, so that the currents stay) moved the total only to 31.4 uV. With the reference left at L=0.5 um, the same sources read 8.4 uV, but only because their current fell from 88 to 48 uA, which left the sinks 5 uA.

   The sinks are now W=39.9 um, L=2 um. The width keeps cmc near the CMFB reference, as the short sinks did, because the output common mode settles about as far from vcm as cmc rests from the reference. cmc now rests 10.8 and 24.5 mV below the reference at tt and ss_cold and 7.4 mV above it at ff_hot, against 6.5 and 14.9 mV below and 6.8 mV above before. Each sink is drawn as three fingers of 13.3 um, because a finger over 13.9 um leaves diffusion more than 15 um from the row's tap strip (LU.2), which failed DRC in a first drawing with two fingers of 20 um. To make room, the gaps between the sinks, the cascodes and the tail halves are 0.3 um and the gap to the input pair 0.5 um. Sinks of W=40 um, L=2.5 um read 11.7 uV at tt, but their fingers need a wider OTA row. At W=39 um the stability bench's operating point failed at ss_cold in the hold phase with the next stage sampling (gmin and source stepping both failed), while W=38, 39.9, 40 and 40.5 um converged in that phase, so that operating point is marginal.

   You can repeat the noise figures with ``signoff sim signoff/jasclsdelta.toml clockgen --corner CORNER`` for the corner's header, and then the model bench's noise deck alone (``benches/model_noise.spice``, written and run by ``jasclsdelta.model_bench``), with the top of that run's deck up to its cells as the header. Each run takes about 1.4 CPU-seconds. ``ota_input_noise_band`` is the input-referred figure, and the in-band and wideband powers are the output noise over the gain from the references.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss_cold before
        - ss_cold after
        - ff_hot before
        - ff_hot after
      * - OTA input noise, 20 Hz to 20 kHz
        - 31.19 uV
        - 12.96 uV
        - 28.30 uV
        - 11.89 uV
        - 36.18 uV
        - 14.62 uV
      * - In-band noise at the input
        - 1.075e-9 V²
        - 1.859e-10 V²
        - 8.51e-10 V²
        - 1.504e-10 V²
        - 1.466e-9 V²
        - 2.399e-10 V²
      * - Wideband sampled noise at the input
        - 2.49e-8 V²
        - 2.21e-8 V²
        - 1.20e-8 V²
        - 1.03e-8 V²
        - 4.01e-8 V²
        - 3.51e-8 V²

   The in-band power fell by 5.8 times at tt. The OTA's own part (1.68e-10 V² at tt) is still 12 % over the budget there and 43 % over it at ff_hot (2.14e-10 V²), and meets it only at ss_cold (1.41e-10 V²). What is left comes in about equal parts from the sinks (7.5 uV each at tt), the folding sources and the input pair.

   The stability bench on the schematic (``signoff sim signoff/jasclsdelta.toml ota_loop --corner CORNER``) gave these figures after the change, with the earlier ones in parentheses where they were run:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - Phase margin
        - 97.4 deg (97.4)
        - 88.2 deg (87.9)
        - 94.0 deg
      * - Common-mode phase margin
        - 93.9 deg (108.0)
        - 114.5 deg (95.1)
        - 91.5 deg
      * - Hold-phase margin
        - 75.9 deg (75.8)
        - 51.6 deg (51.4)
        - 80.5 deg
      * - Start-up cycles
        - 8 (2)
        - 13 (6)
        - 9
      * - DC gain
        - 42.3 dB (42.2)
        - 41.9 dB (41.9)
        - 41.8 dB
      * - cpu_seconds
        - 77.1
        - 135.5
        - 90.8

   Start-up takes longer. The likely cause is the sinks' gate capacitance on cmc, about seven times the old one, which the CMFB's sensing capacitors must now move, but this has not been checked.

   On the drawn integrator the gain fell (``signoff sim signoff/jasclsdelta.toml integrator``: 75.9, 81.3 and 73.7 dB at tt, ss_cold and ff_hot, against 81.2, 79.1 and 79.6 dB), while the schematic read 84.7 dB at tt with sinks of W=39 um and 84.2 dB with the short ones. The small held state now grows by 1.6e-4 a cycle at tt. The checks that follow were run on the drawing with W=39 um sinks, which read 76.12 dB at tt. Its tt deck rerun with reltol=1e-5 gave 76.09 dB, so the loss is not a solver effect. Its extracted netlist with the old sinks put back gave 81.19 dB, so the loss needs both the long sinks and the drawn wiring. The unequal coupling of cmc to the two OTA outputs in the drawing (9.1 and 6.8 fF) was suspected first but is not the cause. The loss came from an output strap that faced the other side's summing node in the capacitor array, and the fix is described under Integrator layout (Output strap facing the other side's summing node).

   The sample error stayed small (0.084, 0.061 and 0.103 mV at tt, ss_cold and ff_hot), and ``signoff sim signoff/integrator.toml integrator --corner tt`` gave the same 75.9 dB and 0.084 mV. The DC-test bench at tt (``signoff sim signoff/jasclsdelta.toml dc_test --corner tt``) counted 768 with no unstable cycle, and its summing-node common mode was 1.65 mV from vcm, against 0.51 mV before, in 168.8 CPU-seconds.

Comparator
----------

SR latch loading the StrongARM outputs
   With the NAND latch wired straight to the StrongARM outputs, each 1 mV decision repeated the previous one. A NAND input loads its node by an amount that depends on the stored state, so the two outputs saw unequal loads. Two inverters on each side isolate the latch.

Solver tolerance against a 1 mV input
   With trapezoidal integration and the default reltol, the latch nodes rang and several decisions at +/-1 mV came out wrong, because the default tolerance on a 1.8 V node is larger than the input. The comparator bench runs with gear integration and reltol=1e-5, and its result matched a 10 ps reference run.

Modulator benches
-----------------

Last cycle lost at the end of the table
   The first DC-gain post script counted a cycle only between two rising clock edges. The last edge lay a few ns before the end of the transient, and the linearized table (one point every eighth of a period) held no point after it, so the negative run had 199 of the 200 cycles needed and the measurement failed. Each rising edge now starts a cycle, which counts once its sample point lies inside the table.

SR latch flipping while the comparator resets
   In the first modulator transients the bitstream changed a few times in every 400 cycles in the middle of phase 2, while the comparator was in reset and both SR latch inputs stayed high. A damped trapezoidal rule (xmu=0.45) removed some of them but left 7 to 12 in 400 cycles at tt. A 48-cycle window at tt (+0.25 FS, trapezoidal with xmu=0.45, 73 s) was then run again with the comparator latch, the subphase ramp detector and the CLS phases saved. q fell from 1.8 V to 0.35 V in one 0.2 ns step, 0.16 of a period into phase 2, on the first step after a 14 ns step and just as the ramp rb (0.95 V) crossed its detector's threshold. The set inputs stayed within 12 mV of 1.8 V. The same run also showed stray edges on ser near the clock edge. The same window with gear, reltol=1e-5 and a 0.2 ns step limit (690 s) showed no jump, regular subphase edges at 0.216 and 0.717 of every cycle, and a different bitstream from cycle 5 on. The jumps are therefore a solver artefact. The likely mechanism is that a step of 14 ns crosses the detector's threshold, so the gates behind it all switch inside one step, where Newton's method can settle a bistable node in its other state.

   Two changes were made. First, the decision passes from the SR latch to a node that a transmission gate samples while p1 is high, and that node drives both the DAC selects and dout. It holds the decision through phase 2 with no regenerative loop, so a solver step cannot flip it, and the recorded bit is the fed-back bit. Second, the modulator benches run with gear integration, KLU and a 2 ns step limit. In the same 48-cycle window several settings were compared with the reference run, at the bits and at the second integrator's output at the end of every cycle:

   .. list-table::
      :header-rows: 1

      * - Settings
        - CPU time
        - Bits against the reference
        - Largest y2 error
      * - trapezoidal, xmu=0.45 (the first cut)
        - 73 s
        - SR latch jump in cycle 5, bits differ from then on
        - 1,191 mV
      * - trapezoidal, xmu=0.45, KLU, 2 ns limit
        - 60 s
        - equal
        - 24.8 mV, growing 0.5 mV a cycle
      * - trapezoidal, xmu=0.45, KLU, 1 ns limit
        - 82 s
        - equal
        - 11.8 mV
      * - trapezoidal, xmu=0.49, KLU, 2 ns limit
        - 68 s
        - equal
        - 12.3 mV
      * - trapezoidal, KLU, 2 ns limit
        - 58 s
        - SR latch jump in cycle 36
        - 790 mV
      * - gear, KLU, 2 ns limit
        - 87 s
        - equal
        - 2.2 mV
      * - gear, KLU, 4 ns limit
        - 94 s
        - last two bits differ
        - 800 mV

   An error of several hundred millivolts only says that the bitstreams have parted. The damped trapezoidal rule bleeds charge in proportion to the step, which acts like integrator leakage, so it was not taken although it is the fastest. The post scripts print ``unstable_cycles``, the cycles in which dout is away from a rail or changes after 0.5625 of a period (22 ns after the clock falls) and before the next rising edge, from the table at every time point. The DC-gain post also prints ``latch_jumps``, the changes of the SR latch while the comparator resets, which shows whether the solver still jumps it.

State that grows at the small held level
   The first integrator bench printed a pole error of -2.3e-4 a cycle (a slow growth) at the 0.1 V held state, and the gain from the larger magnitude came out at about 73 dB at tt. This was first put down to signal-dependent charge injection. Reruns of the shortened bench at tt with reltol of 1e-3, 3e-4, 1e-4 and 1e-5 gave 75.5, 84.9, 84.4 and 84.3 dB, and at 1e-3 alone the small-state pole error turned negative, so the growth came from the solver's default tolerance. The bench runs with reltol=2e-4, which agrees with reltol=1e-5 within 0.06 dB at ss_cold and 0.22 dB at ff_hot. The bench still takes the larger magnitude of the two pole errors, because a growing state is as far from an ideal integrator as a decaying one.

Held states set 0.4 V off
   The integrator bench first reached 0.75 V per side instead of 0.55 V. Phase 2 is static while the supply ramps, so the DAC transfers the ramping references onto Cf before the clock starts. The set cycles now aim 0.4 V short, and the bench prints the held levels it reached.

Transient CPU time
   The first 400-cycle modulator transient took about 13 CPU-minutes at tt, against a plan of 3. About 460 MOSFETs cost 1.2 ms an iteration at about 7 iterations a time point. Repeated unit devices in the OTA and the bias mirrors were merged into single devices of the same total size, which keeps the mismatch statistics, and cut the time by about a quarter.

   ngspice's "Total analysis time" is wall time, not CPU time. The comparator bench pinned to one core took 9.2 s of analysis time alone and 19.4 s beside a busy loop on the same core, with 9.7 s of user CPU time in both. CI runs the two configurations side by side, each on every core, so the figures that CI printed before (800 to 1,150 s for a ``modulator_dc`` run) were up to about 1.6 times the CPU time: the same tt deck took 625 s alone. Every bench now prints ``cpu_seconds``, its ngspice process's user and system time from ``/proc`` (``scripts/bench_cpu.py``), and ``.ci/run`` sums those. ``make check`` gives the drawn integrator's configuration 2 cores and the modulator's the rest but one, so that the runs do not share a core. A 48-cycle modulator window took 43.8 CPU-seconds alone, 44 to 51 s with four copies at once and 48 to 58 s with six runs on the machine, so the CPU time of a run depends on how busy the other cores are.

Attempts on the CI time budget
   The budget allows 480 CPU-seconds for one bench run and 125 CPU-minutes in all, and the ten ``modulator_dc`` runs of 408 cycles are most of it. In a 48-cycle window at tt the time points fall in about equal parts at the phase edges, where the clock generator's gates switch one after another, and in the quiet parts, where the step limit sets the step, and the devices' evaluation takes three quarters of the time. Each change below was checked in that window against a run at reltol=1e-4 with a 0.5 ns step limit, on the first integrator's state at the end of every cycle.

   .. list-table::
      :header-rows: 1

      * - Change
        - CPU time of a ``modulator_dc`` run
        - Run
        - Result
      * - Damped trapezoidal rule (xmu=0.45), no KLU (the first cut)
        - 453 to 610 s (wall)
        - CI of the first cut
        - The SR latch jumped inside phase 2 and the DAC followed, so the figures were not sound
      * - Gear, KLU and a 2 ns step limit, with the decision hold
        - 748 to 1,150 s (wall), 625 s of CPU at tt alone
        - CI of e4c5961, then the tt deck of that CI alone
        - Sound, over the budget
      * - Gear, KLU and a 4 ns step limit
        - 733 s (wall) at ss_cold
        - ``signoff sim ... modulator_dc --corner ss_cold`` on commit 03dbe50
        - Not taken, the last two bits of the window differed from the tight run
      * - trtol=20 (default 7), 2 ns
        - 476 to 564 s
        - ``signoff sim ... modulator_dc --samples 0`` at each corner on commit 6c01447
        - 32 % fewer Newton iterations, first integrator within 0.44 mV of the tight run; gain errors 0.06, 0.12 and 0.19 %
      * - Clock generator on 99 transistors in place of 178
        - 566 s at tt with trtol=7
        - ``signoff sim ... modulator_dc --corner tt --samples 0`` on the rebuilt clock generator
        - About 10 % less, because the integrators now hold most of the devices
      * - Both integrators from the drawn cell, fingers merged
        - 384 s at tt with trtol=20, 2 ns
        - ``signoff sim ... modulator_dc --corner tt --samples 0`` on commit b77a648
        - 8 % more than the schematic, against about 50 % more with Magic's unmerged fingers
      * - trtol=20 with a 3 ns step limit
        - 312, 345 and 344 s at ss_cold, tt and ff_hot
        - ``signoff sim ... modulator_dc --samples 0`` at each corner on commit 2c53448
        - 38 % fewer Newton iterations than trtol=7 with 2 ns, first integrator within 0.56 mV (0.07 % of full scale) of the tight run against 0.15 mV; gain errors 0.19, 0.06 and 0.19 %, no unstable cycle

   With the last settings the DC-test bench took 157 and 167 s at ss_cold and ff_hot, the integrator bench 56 to 59 s on the extraction, the resonator bench 40 s and the stability bench 96 s at ss_cold. Device bypass (``bypass=1``) cut the cost of an iteration by about 30 % but moved the first integrator by 0.8 to 1.9 mV from the tight run, with no order in trtol, so it was not taken. Looser current and voltage tolerances (abstol=1e-10, vntol=1e-5) and a larger Newton limit (itl4=30) saved nothing.

   The ``.ci/run`` of commit 9f6720a on a clean clone, with all of these, took 335 to 375 CPU-seconds a ``modulator_dc`` run, 85.8 CPU-minutes over its 34 bench runs and 16 minutes wall on 8 cores, inside the budget. The ``.ci/run`` of commit b0c0012, whose modulator benches and circuits were the same, took 396 to 487 s a run and 104.1 CPU-minutes, and one run (tt sample 3) went over 480 s, so CI failed. Two changes followed in commit 338cec0. trtol=25 took 8 % fewer Newton iterations than trtol=20 in the 48-cycle window on the extracted integrators (45,901 against 49,664), with the first integrator within 0.51 mV of the tight run against 0.57 mV. Its bitstream parted from the tight run's at cycle 17, where the second integrator's output was near zero at the decision. And one core is left free during CI. The ``.ci/run`` of commit 338cec0 then took 337 to 399 CPU-seconds a ``modulator_dc`` run, 91.2 CPU-minutes over its 34 bench runs and 19 minutes wall on 8 cores, inside the budget.

   In that CI run ff_hot sample 1 read a DC gain error of 0.37 %, against 0.06 % in the CI of 9f6720a. Its deck from that run was rerun alone with trtol=20 (0.06 %, 412 CPU-seconds) and with trtol=25 and reltol=5e-4 (0.12 %, 514 s), each with no unstable cycle. The bitstreams of these runs part after a few dozen cycles, and the sinc2 mean over 160 cycles of one bitstream differs from another's by a few steps of 0.062 %, so a single run's figure carries about 0.3 % of spread from the solver, inside the 1 % limit. No run was made tighter than these for the whole 408 cycles.

DC test in CI and the whole count
   The ``dc_test`` bench runs 200 cycles after the supply ramp with the DC test input selected, and its post script prints ``count``, the sinc2-weighted share of ones over the 160 cycles after 40 settling cycles times 1,024. The whole count over 1,024 cycles after 64 settling cycles, as the test counter makes it, is the same bench with ``cycles=1088``. Run it with ``make dc-test-count CORNER=tt``, which prints ``counted_ones`` as well, at one corner only.

   .. list-table::
      :header-rows: 1

      * - Run
        - Corner
        - count (sinc2)
        - counted_ones
        - sum_cm_error_mv
        - unstable_cycles
        - CPU time
      * - ``signoff sim ... dc_test``
        - tt
        - 767.68
        - not counted
        - 0.51
        - 0
        - 489 s
      * - ``signoff sim ... dc_test``
        - ss_cold
        - 767.53
        - not counted
        - 5.08
        - 0
        - 402 s
      * - ``signoff sim ... dc_test``
        - ff_hot
        - 767.68
        - not counted
        - 3.60
        - 0
        - 450 s

   The first attempt at the whole count (``make dc-test-count CORNER=tt``) stopped at the bench's 20-minute time-out, so the bench now allows 60 minutes. The second attempt, ``make dc-test-count CORNER=tt`` on commit f2bfccc (the same circuit and benches as the CI run in the README), counted 768 ones in the 1,024 cycles (768 ideal), with a sinc2 count of 767.68, a summing-node common mode 0.51 mV from vcm and no unstable cycle, in 2,514 CPU-seconds. It was run at tt alone.

Integrator benches
------------------

Held output read at the wrong edge
   The first integrator bench printed a sample error of 31 mV at tt and 155 mV at ff_hot. It read the output at the fall of p1d, after trk had risen and the OTA had been switched back onto the output, while the next stage's charge is fixed when its top plate opens at the fall of p1. A rerun that saved the output, the OTA outputs, the summing nodes and the phases over four held cycles showed that the level shift has finished (the output stays within 0.003 mV over the last 80 ns of phase 1), that the held output moves by 0.02 to 0.09 mV, and that the rest comes from the kicks of each edge's own switches in its last nanosecond (0.2 to 0.4 mV at the fall of p2, and 0.1 to 0.55 mV at the fall of p1, which is the next stage's own top-plate injection). The bench now reads the output 2 ns ahead of the fall of p2 and of p1, and prints 0.14, 0.04 and 0.14 mV at tt, ss_cold and ff_hot.

Bound on the sample error
   The next stage samples the held output, so an error there adds to the second integrator's input. A constant part is an offset at the second integrator, which reaches the modulator input divided by the first integrator's gain and is negligible. A part that follows the output's step is an error in the second integrator's input coefficient. The row ``integrator_sample_error`` allows 1 mV, which is 1 % of a 0.1 V step per side, about the step of the first integrator at -6 dBFS. A 1 % coefficient error moves the noise transfer function by about 1 %, under 0.1 dB of in-band noise.

Stability bench on the circuit's cells
   The stability bench first carried four copies of the network through its start-up transient, one for each injection of the two loop breaks, and took 277 CPU-seconds at tt. It now places one copy of the circuit's own sampling branch and CLS feedback cells and selects each injection with ``alter``, which gives the same margins in 157 s. KLU failed the operating point of the AC runs in the level-shift subphase, so the bench turns KLU on only before the transient.

Integrator benches on the drawn cell alone
   The sign-off judges a row of the integrator on its extraction only when every cell of the bench is drawn, and the integrator and resonator benches were driven by the clock generator's schematic and loaded by the next stage's sampling branches. They now take their phases from ideal sources with 0.2 ns edges (``benches/phases.spice``), timed at the rebuilt clock generator's widest gap (4.34 ns), longest bottom-plate delay (1.71 ns) and longest t_e (94.8 ns) at the sign-off corners, with its edge offsets at tt, and each integrator under test is loaded by a whole second integrator wired as in the modulator. The long end of t_e is the worse one: at tt, 96.8 ns read 3.2 dB (schematic) and 5.5 dB (extracted) less gain than 73.8 ns. The first cut of this bench took its timing from the clock generator before the rebuild (gap 4.12 ns, t_e 96.8 ns, trk 0.7 ns after the phase edge), and the rebuilt timing moved the extracted gain by less than 0.1 dB (81.16 against 81.17 dB at tt, 79.61 against 79.70 dB at ff_hot). The loads run with no loop around them and saturate within a few cycles. Through shared vcm and reference sources their currents followed the sign of the held state and read as leakage (78.4 dB against 81.2 dB extracted at tt), so the loads have sources of their own. A 500 ohm driver resistance in each phase slowed the supply ramp at tt and ff_hot by ten times or more, and a 1 ohm one as well, so the phases have none.

Resonator coefficient after the clock generator's rebuild
   With the rebuilt clock generator the resonator bench read g = 1/550 at ss_cold on the schematic, against 1/631 with the old one, and the ideal phases give the same (1/560). Neither the edge rate (0.5 ns) nor the gap (3.85 ns) of the ideal phases moved it. A likely cause is the channel charge of the minimum Cg switches, which follows the resonator input and depends on the edges at the fall of p1d, but this has not been measured. On the extraction g is 1/576, 1/517 and 1/642 at tt, ss_cold and ff_hot, inside the window of 1/1300 to 1/500 but within 4 % of its upper end at ss_cold.

Resonator capacitor halved
   With one minimum MIM for Cg, g sat between 1/642 and 1/517. In the loop model that value left the dynamic range up to 1 dB short of its row at ss_cold and ff_hot, while a g near 1/1000 lowers the in-band quantization floor at -60 dBFS by about 1 dB at every corner. Those model figures were not rerun with the new circuit.

   Cg is now two MIMs in series, ``xcg_top`` from the top plate to a node ``mid`` and ``xcg_tap`` from ``tap`` to ``mid``. Both sit on one met3 bottom plate, which is ``mid``, so the tap side is a top plate and goes down to its track on metal 4. With ``mid`` left floating, ngspice found no operating point (gmin and source stepping both failed on ``mid``) and fell back to a transient one, which the benches with latches must not depend on. A minimum PMOS (``xsmid_p``, gate p1b) therefore resets ``mid`` to vcm in phase 1, together with the top plate. The charge that Cg delivers in phase 2 is the same as with ``mid`` floating, because only the change of the tap voltage crosses the pair. The switch sits at the outer end of the sampling switches' PMOS row, and its wiring loads ``mid`` with about 3.3 fF to nets other than top and tap in the extraction. That load lowered g by a further 16 % at tt, and each MIM was enlarged from 1.1 to 1.2 um to make up for it. The cell is 0.6 um taller for the extra channel track.

   You can repeat each figure with ``make extract`` and ``signoff sim signoff/jasclsdelta.toml resonator --corner CORNER``. Each run took 41 to 50 CPU-seconds.

   .. list-table::
      :header-rows: 1

      * - Cg
        - tt
        - ss_cold
        - ff_hot
      * - One MIM of 1.1 um (before)
        - 1/576
        - 1/517
        - 1/642
      * - Two MIMs of 1.1 um, ``mid`` floating
        - 1/960
        - 1/894
        - 1/1026
      * - Two MIMs of 1.1 um, ``mid`` reset
        - 1/1137
        - not run
        - 1/1222
      * - Two MIMs of 1.2 um, ``mid`` reset (used)
        - 1/1022
        - 1/937
        - 1/1106

   The integrator bench at tt (``signoff sim signoff/jasclsdelta.toml integrator --corner tt``) read a gain of 81.17 dB and a sample error of 0.043 mV with the new Cg, against 81.16 dB and 0.042 mV before it. With the resonator-phase fault applied to a copy of the new circuit, ``make extract`` passed and the resonator bench read g = -1/1031 at tt.

CLS fault on the drawn integrator
   The planted CLS fault first patched the schematic alone. With both configurations simulating the extraction, such a patch reaches no simulation, and in the drawn integrator's configuration LVS would catch it before the integrator bench. The fault now drives the tracking switch's NMOS from the level-shift subphase in the schematic and in the layout script alike, so LVS matches, and its copy builds ``make extract`` again. The integrator bench read 47.8 dB at tt with it.

Estimation subphase at the low-supply fast crossing
   ``make crossings`` on commit c3648af met 74 of the 75 block rows at the five corners outside CI. The miss was ``clockgen_estimation`` at ff, 1.62 V and 85 C, where t_e was 67.4 ns against the row's 70 to 100 ns. t_e was a ramp capacitor discharged by a mirrored current down to the detector's threshold, which follows the supply, so it spanned 67 to 96 ns over the eight corners, and the ratio of its longest to its shortest (1.43) equalled the window's. The capacitor corner alone moved it by a factor of 1.29 (73.4 ns at ff_hot against 94.6 ns at ff, 1.98 V and 85 C with the passives high). One attempt was run: both ramp capacitors 4 % larger (``signoff sim ... clockgen`` at the three sign-off corners and ``signoff sim scripts/crossings.toml clockgen`` at the five crossings, on a copy of commit 9f6720a). t_e then spanned 69.7 ns (ff, 1.62 V, 85 C, still under 70 ns) to 99.5 ns (ff, 1.98 V, 85 C, passives high), so no capacitor value fits both ends, and the change was not kept. The integrator bench at that corner read 71.4 dB with t_e at 67.4 ns, the same as at 96.8 ns.

   The delay is now timed by charge balance. Each ramp is charged by a mirrored current through the other phase and discharged by a current 2.5 times larger from its own phase edge, until it falls back through its detector's threshold and a latch stops the sink. Every discharge ends at the same level, so t_e is 2/5 of the other phase whatever the supply, the capacitor, the threshold and the detector's delay. It follows the clock's period and duty cycle instead, and the benches' clock has a 50 % duty cycle. The table gives t_e in both phases from ``signoff sim signoff/jasclsdelta.toml clockgen`` at the sign-off corners and ``signoff sim scripts/crossings.toml clockgen --samples 0`` at the crossings, on commit fba34ec (ramp to a threshold) and on commit 9e00103 (charge balance).

   .. list-table::
      :header-rows: 1

      * - Corner
        - t_e, ramp to a threshold
        - t_e, charge balance
      * - tt
        - 83.2, 84.9 ns
        - 81.1, 82.7 ns
      * - ss_cold
        - 92.4, 94.8 ns
        - 81.0, 82.3 ns
      * - ff_hot
        - 73.4, 74.4 ns
        - 82.1, 83.8 ns
      * - ss, 1.62 V, 85 C
        - 76.3, 77.2 ns
        - 82.0, 83.7 ns
      * - ff, 1.62 V, 85 C
        - 67.4, 67.9 ns
        - 80.7, 82.0 ns
      * - ff, 1.98 V, -40 C
        - 88.8, 92.4 ns
        - 80.0, 81.7 ns
      * - ss, 1.62 V, -40 C, passives low
        - 73.0, 73.0 ns
        - 81.2, 82.5 ns
      * - ff, 1.98 V, 85 C, passives high
        - 94.6, 95.8 ns
        - 81.5, 85.0 ns

   Three effects were met on the way. The kit's models are binned by width, and a 7 um diode mirrored 1.5 times the expected current into a 1.5 um output, so every mirror device of the delay is one of two repeated units. A charger that was switched off between its phases read 85 ns at ff_hot against 77 ns at ss_cold, because its channel charge spilled onto the ramp at each edge, so the charger and the sink are steered and never stop. Two NMOS gates added to ibias lengthened the gap at tt from 3.40 and 3.61 ns to 3.74 and 3.71 ns, so the delay takes one small leg from ibias and feeds its sink from a diode of its own. The gap and the bottom-plate delay still grew by up to 0.6 ns (widest gap 4.46 ns at ff_hot against 4.34 ns, and 5.28 ns at ff, 1.98 V and 85 C with the passives high against 4.83 ns), because the old ramp's sink kicked ibias up at each phase edge, which sped up the starved gap stage. Every clock generator row is met at all eight corners.

   After power-up a ramp can start at vdd, and its first discharge can then fill a whole phase. A run at tt with reltol=1e-5 and a 0.05 ns step limit read 102 ns in the first cycle and settled values from the second on (82.58 and 81.11 ns, against 82.70 and 81.08 ns with the bench's settings). After a stop the detector output stays high until the ramp climbs back in the other phase, at least 106 ns ahead of the ramp's next phase edge at all eight corners. With mismatch on (ten fixed seeds at tt, schematic, run outside signoff) t_e spread over 77.2 to 88.3 ns (3.2 % standard deviation), against 76.9 to 92.7 ns (5.2 %) with the old delay. The clock generator bench draws 15.6 uA at tt against 14.0 uA before (cycle 2, the 5 uA bias included).

   ``benches/phases.spice`` now takes the widest gap (4.46 ns), the longest bottom-plate delay (1.81 ns) and the longest t_e (83.8 ns) at the sign-off corners, with the new edge offsets at tt. The integrator bench at tt read 81.135 dB and a 0.0405 mV sample error with them, against 81.161 dB and 0.042 mV with the old timing. The ``dc_test`` bench at tt counted 768 with a 4.55 mV common-mode error, no unstable cycle and 227 CPU-seconds. Two copies of its deck with the supply current averaged, one with each clock generator and run side by side outside signoff, read 324.2 and 326.7 uA for the whole modulator over the counted cycles, 4.62 and 4.55 mV of common-mode error, and 193 and 221 CPU-seconds. The 145 transistors of the new clock generator (99 before) and its slow ramps thus cost about 15 % more CPU time in a modulator bench, which has not been checked against the CI budget. The OTA loop bench, whose start-up run uses the clock generator, read 3, 6 and 6 start-up cycles at tt, ss_cold and ff_hot (2, 6 and 6 in the CI run of commit 338cec0), and the resonator bench read g = 1/576 at tt and 1/517 at ss_cold with the new ideal phases, as before.

Integrator layout
-----------------

Top-plate straps over the other side
   In the first drawing the top-plate straps of the capacitor array ran over the other side's units, and the extraction showed 43 to 46 fF from outn to sumn and from outp to sump. That charge enters each summing node from the wrong side's output. Each unit's top plate is now covered only by its own metal 4, each side's nets leave the array on its own edge, and the bottom plates are tapped through narrow tabs. Those couplings are gone. What is left between the sides is 39.7 fF from outp to outn, 21.8 fF between the shift nodes and 18.3 fF between the summing nodes, while each side's own output to summing-node coupling (about 96 fF) sits in parallel with its Cf.

Output strap facing the other side's summing node
   With the OTA's long output sinks, the drawn integrator lost 5 to 6 dB of gain while the schematic did not (see Flicker noise of the output sinks, under OTA). The cause was in the capacitor array. Each row's positive-side strap runs below it and its negative-side strap above it, so the outn strap above the upper C_LS row faced the sumn strap below the first Cf row, 0.75 um away over the whole array. The extraction held 10.66 fF from outn to sumn against 3.88 fF from outp to sump. Charge from a common-mode move of the outputs then reaches the two summing nodes unequally. The common-mode motion that would have to follow the held state for this to read as a pole error has not been traced, nor why the long sinks make the integrator so much more sensitive to it, because the short sinks with the same straps gave 81.19 dB.

   Copies of the extracted netlist of commit 1cfcc63 were changed one way each and run through the integrator bench at tt from a scratch copy of the project (``signoff sim signoff/jasclsdelta.toml integrator --corner tt``). Averaging a coupling with its mirror image means setting both to their mean.

   .. list-table::
      :header-rows: 1

      * - Netlist
        - ``gain_db`` at tt
      * - As extracted
        - 75.89
      * - cmc to von raised to the 9.07 fF of cmc to vop
        - 75.68
      * - Every coupling of cmc averaged with its mirror image
        - 75.61
      * - Every coupling of sumn and sump averaged with its mirror image
        - 84.02
      * - Every other coupling averaged, those of sumn and sump kept
        - 83.82
      * - As the row above, but outp to top_n halved to 2.38 fF and outn to top_p left at none
        - 76.04
      * - Every coupling averaged with its mirror image
        - 81.79
      * - outn to sumn and outp to sump set to 7.27 fF each
        - 82.30
      * - sumn and sump to vss set to 24.11 fF each
        - 72.57

   The unequal coupling of cmc to the OTA outputs is therefore harmless. Two unequal couplings cost the gain together. The first is the one from outn to sumn. The second is 4.76 fF from outp to top_n, with nothing from outn to top_p, which the same kind of strap gives where the Cs row meets the lower C_LS row. The top plate joins its summing node in phase 2. With every coupling symmetric the small held state decays by 5.9e-5 a cycle. Either coupling alone turns that into a growth of 3.9e-5 to 6.3e-5 a cycle, which still reads near 84 dB, and the two together make the state grow by 1.6e-4 a cycle. The couplings of the summing nodes to vss also differ (21.61 and 26.61 fF), in the direction that offsets part of the loss.

   The first Cf row now sits 3 um further from the C_LS rows (``CF_SPACE`` in ``layout/integrator.py``), which brings outn to sumn down to 7.37 fF and adds 3 um to the cell's height. The same space between the Cs and C_LS rows as well (outp to top_n 1.47 fF) read 81.49 dB at tt and 80.12 dB at ff_hot, against 82.22 and 79.61 dB without it, which is not worth 3 um more. Two other kinds of drawing were tried at tt and not kept, because they read 74.6 to 79.6 dB. One moved the straps of alternate rows to the other side of their row, and the other also cut each strap short at the last unit that it serves. Where they balanced the couplings from the outputs into the summing nodes, they unbalanced others in the array, those of the Cs top plates among them. ``make extract`` passes with 0 shorts, and ``signoff run signoff/integrator.toml --only drc,lvs,pex`` passes. The integrator bench (``signoff sim signoff/jasclsdelta.toml integrator --corner CORNER``) gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - ``gain_db`` before (commit 1cfcc63)
        - 75.89
        - 81.66
        - 73.91
      * - ``gain_db`` with the spaced Cf rows
        - 82.22
        - 80.59
        - 79.61
      * - ``sample_error_mv`` before
        - 0.083
        - 0.058
        - 0.102
      * - ``sample_error_mv`` with the spaced Cf rows
        - 0.073
        - 0.058
        - 0.0865
      * - ``cpu_seconds`` before
        - 59.2
        - 64.1
        - 73.5
      * - ``cpu_seconds`` with the spaced Cf rows
        - 61.1
        - 62.8
        - 65.7

   The gain at ss_cold is set by the large held state (a pole error of 9.3e-5 a cycle), and at ff_hot by the small one, which still grows by 1.0e-4 a cycle. With every coupling of the summing nodes averaged in the new extraction, the bench read 81.55 dB at ff_hot and 80.29 dB at ss_cold, so the drawn figures are within 2 dB of what symmetric summing nodes would give.

Fingers in the extraction
   Magic extracts every finger of the drawn integrator as its own transistor, 183 against 94 in the schematic, so the extracted integrator bench cost about 1.8 times the schematic's CPU time in CI. ``scripts/merge_fingers.py``, which ``make extract`` runs after the GDS, folds the fingers of each device (same model, l, gate, bulk and source and drain pair) into one transistor with the summed w, ad, as, pd and ps, and keeps every capacitor and MIM device as extracted. Both configurations simulate this netlist. The merged transistor must also carry nf, the finger count. Without it the kit's models treat the device as one finger of the whole width, and the bench read the gain 1.7 dB high. The ``integrator`` bench at tt (``signoff sim signoff/integrator.toml integrator --corner tt``, Magic's own netlist with no ``extracted`` entry) gave:

   .. list-table::
      :header-rows: 1

      * - Netlist
        - ``gain_db``
        - ``sample_error_mv``
        - ``cpu_seconds``
      * - Magic's, 183 transistors
        - 81.259
        - 0.0685
        - 180.8
      * - Merged without nf
        - 82.928
        - 0.067
        - 124.0
      * - Merged with nf (used)
        - 81.305
        - 0.070
        - 124.8

   The kit scales its process-corner threshold shift by the whole width, not the finger's, so at the outer corners a merged device is not exactly its fingers. In a DC check of 16 fingers of 8 um against one device of 128 um (pfet_01v8_lvt, l=0.5 um, 0.9 V from source to gate and to drain), the drain current with nf=16 agreed to 6 digits at tt and differed by 0.55 % at ss and 0.33 % at ff. Without nf it differed by 1.4 %, 0.33 % and 2.2 % at tt, ss and ff. The bench has not been compared at ss_cold and ff_hot.

Area over the plan
   The capacitor array is 4 columns by 5 rows of units, one kind a row (Cs, C_LS, C_LS, Cf, Cf), with both sides of each row on one centroid and the same number of edge units, and no dummies. The cell is 81.5 x 204.8 um (16,690 um2, with the halved Cg, the longer OTA sinks and the spaced Cf rows), over the plan's 0.1 x 0.1 mm and about 16 % over the restated 0.12 x 0.12 mm. It grew by 7.5 um in height when the OTA's output sinks were lengthened, and by 3 um when the Cf rows were spaced off the C_LS rows. Moving the CMFB capacitors from below the OTA into the empty middle of the feedback-switch rows would save about 11 um of height. This has not been drawn.

Model bench
-----------

CPU time of the model bench
   The model bench must stay within 7 CPU-minutes a corner, because the model fault reruns it at every corner, and its transistor DC run alone is as long as a ``modulator_dc`` run. Its first cut took 486.6 CPU-seconds at tt (``signoff sim signoff/jasclsdelta.toml model --corner tt``, commit 4ebee9a, other simulations running beside it), and after the charge-balance clock generator 496.5 s, of which the DC run took 438 s. The block runs were cut from 70 s to 38 s: decays of five cycles in place of eight, reltol=5e-4 in place of 2e-4 (the pole errors moved by 0.3 %), and, for a while, a supply ramp of four cycles in place of eight in the block runs alone (16 % less, the pole errors within 2 % at tt), which was taken back because the block run then stopped at ff_hot with 'Timestep too small' at the first phase edge. Three other settings were tried on the block runs and not kept: gear without a step limit read the small-state pole error 43 % low, bypass=1 moved the pole errors by 16 to 36 %, and reltol=1e-3 moved the small-state pole error by 10 % for 14 % less time. On the DC run, vntol=1e-5 changed nothing, abstol=1e-10 saved 4 %, reltol=2e-3 saved 17 % but moved the DC gain error from 0.00 to 0.43 %, and a 4.5 ns step limit saved 7 % with more latch jumps. bypass=1, which skips a device's evaluation while its terminal voltages move less than the tolerance, saved 24 % (70 % of a modulator run's time is device evaluation) and kept the first integrator within 0.16 mV of a tight run over 40 cycles, so the modulator benches use it. With it the bench took 417 CPU-seconds at tt (commit 6cd3c01, before the shorter ramp of the block runs: 352 s of them the DC run, 50 s the block runs and 14 s the model in Icarus). After the OTA's longer sinks the block run stopped the solver at the first phase edge at ff_hot, and a 1e12 ohm shunt on every node of that deck let it run; it also cut the block run to 30 s at tt and 52 s at ff_hot. The whole bench then took 352 CPU-seconds at tt and 394 s at ff_hot (commit e7cfd85, ``signoff sim``), of which the DC run took about 310 and 330 s.

   The CI runs of commits 1fe9d03 and b98fbac missed that budget with the same benches. In the run of b98fbac the model bench took 380 to 398 CPU-seconds in the spec runs and 425 to 448 s in the model fault's reruns, and in the run of 1fe9d03 428 to 496 s. The same 40-cycle deck took 36 s on one day and 41 to 50 s alone on the next, so the CPU time that CI prints moves by 15 to 40 % with the host's load, and the bench needs a margin of that size. The DC run is about 85 % of the bench. The attempts below were made on that run's decks from the CI run of 1fe9d03, rerun by hand outside signoff, four to seven at a time. Iterations are ngspice's transient iteration counts, which repeat exactly from run to run. A decision change is a change of ``dout`` later than 0.05 of a cycle after the rising clock edge, where no decision is made. The six 3 ns DC runs of the model bench in that CI had none.

   .. list-table::
      :header-rows: 1

      * - Change to the DC run
        - Newton iterations against the bench's settings
        - Run
        - Result
      * - Step limit 6 ns in place of 3 ns
        - -16 % at tt, -14 % at ss_cold (first 40 cycles)
        - Whole runs at the three corners, with and without the model fault
        - Not taken. Decisions changed 82 to 96 ns after the rising clock edge, where the estimation subphase ends, in five of the six runs (nine times in one), and once near the end of the phase
      * - Step limit 8 ns
        - -22 % at tt, -17 % at ss_cold (first 40 cycles)
        - The same six runs
        - Not taken. The same decision changes in all six runs, and up to 27 latch jumps at ff_hot
      * - Step limit 4 ns with trtol=30
        - -13 % at tt, -23 % at ss_cold (first 40 cycles)
        - The same six runs
        - Not taken. One decision change in each ss_cold run
      * - trtol=35 with a 6 or 8 ns limit
        - -21 to -33 % (first 40 cycles)
        - The same six runs for each
        - Not taken. The decision changes of the longer limits at ss_cold and ff_hot, the DC gain at tt three estimator steps (0.185 %) higher in both, and a least-squares fit of the first integrator's update over 40 cycles at tt put its input-to-DAC ratio 0.1 to 0.16 % above a run at reltol=1e-4 and 0.5 ns, against 0.04 % with the bench's settings
      * - Clock as a behavioural trapezoid, which sets no breakpoints
        - -25 % at tt (first 40 cycles)
        - 40 cycles at tt
        - Not taken. Without the breakpoints the edges were stepped over, and the second integrator's fitted coefficient moved by 0.6 %
      * - trtol=30 with the 3 ns limit
        - -3.7, -16.3 and -8.1 % at tt, ss_cold and ff_hot (whole runs)
        - Whole runs at the three corners
        - Taken. DC gains within two estimator steps of the bench's settings, no decision change, latch jump or unstable cycle
      * - 20 settling cycles a level in place of 40 (368 cycles in place of 408)
        - -10 %
        - The agreement recomputed from the recorded runs with 20 settling cycles
        - Taken. The OTAs' output common mode settles within 2 mV 9 to 12 cycles after the first clock edge (``ota_loop`` in the CI run of 1fe9d03). Over the 24 recorded runs without the fault the agreement read 0 to 0.247 % with 40 settling cycles and 0 to 0.185 % with 20

   With the two changes taken the model bench took 376 CPU-seconds at tt alone (``signoff sim signoff/jasclsdelta.toml model --corner tt`` on the same day as the 50 s deck), of which 313 s were the DC run. In the ``.ci/run`` of commit 8a3932d it took 330 to 361 s in the spec runs and 310 to 329 s in the fault's reruns, and the DC runs showed no decision change and no unstable cycle. The ``modulator_dc`` bench keeps its own sequence and settings, because its rows judge the DC gain itself.

Noise estimate and the OTA's flicker noise
   The first noise estimate referred the differential output noise of the frozen integrating network to the input through the gain from the references, which counted the OTA's own noise three times over (the noise gain of 1.5 against a signal gain of 0.5), while a switched-capacitor integrator passes low-frequency OTA noise to the input at a gain of about one. The bench now takes the noise across both feedback capacitors, whose charge the integrator keeps, and cross-checks the in-band part against the OTA's input-referred noise (within 10 % at tt). At tt the in-band noise was then 1.07e-9 V^2 from the OTA's flicker noise, 3.9e-10 V^2 folded from the wideband part and 1.3e-10 V^2 of kT/C, seven times the plan's budget for the OTA. A first change of device sizes one at a time in the noise deck pointed at the PMOS folding sources (W=256, L=1 cut the in-band output noise from 16.2 to 4.4 uV), but that run left their reference device at L=0.5, which cut the sources' current from 88 to 48 uA and starved the output sinks. With the currents kept, each device's share showed the NMOS output sinks at 93 % of the total. The OTA note above gives the change that was made.

Held output beyond the rails
   The block run that drives the first integrator to its output limit holds 1.98 V differential at tt, with one output at 1.87 V and the other at -0.11 V. The level shift adds the CLS capacitor's charge to the OTA output, so the held output can pass the rail by up to about 0.1 V, where the switches' junctions just begin to conduct. The model takes this limit as its clip level. In normal operation at -6 dBFS the states stay under 1.4 FS (1.1 V), so only overload reaches it.

Full scale of the dynamic range
   The model runner first took full scale as the largest level at which neither state reaches its swing limit and the SNDR stays within 6 dB of its -6 dBFS figure. That gave -2 dBFS at tt and a dynamic range of 76.05 dB, which no change of the noise could lift above 78 dB, because the noiseless loop's floor alone leaves 77.1 dB against -2 dBFS. The SNDR criterion measures overload distortion, not stability. The datasheet now defines the dynamic range in the usual way for audio converters, against the 0 dBFS sine (0.32 V^2) when the loop still follows it (output tone within 0.5 dB of the input), and the model bench prints the level that it used. At 0 dBFS the second integrator reaches its limit and the loop stays bounded.

Replay of the DC run on the model
   The model replays the transistor DC run from empty states, with the same 180 cycles at +0.25 FS and 180 at -0.25 FS after the supply ramp. The bitstreams already differ at the first cycle, because the transistor integrators integrate through the supply ramp (phase 2 holds while the clock is still), so they start the first clocked cycle away from zero. In the ``.ci/run`` of commit 8a3932d the DC gains agree within 0.06 % at tt and ff_hot and 0.25 % at ss_cold (four steps of 0.062 %), inside the row's 0.3 %. The estimator's own error from the starting state is of that size (design review, finding 8), so a few steps either way at one corner are expected.

Closed since the first cut
--------------------------

DC gain over mismatch at ff_hot
   Two of the three ff_hot mismatch samples of the first cut missed the 1 % limit (1.05 and 2.53 %), and at ss_cold every sample failed its measurement because bits changed at the sample point inside phase 2. Both came from the solver jumps of the SR latch described above, which the DAC followed. With the decision held on a sampled node and the solver settings above, the CI run of commit e4c5961 gave 0.00 to 0.19 % in all nine samples, with no unstable cycle.

SR latch jumps that remain
   The post script of ``modulator_dc`` prints ``latch_jumps``, the changes of the SR latch while the comparator's clock is low. In the same CI run four of the ten runs showed 2 to 13 of them (13 in ff_hot sample 2). Reading their times from the tables, all but one came in the first nanosecond after the rising clock edge, with the comparator clock still at 0 V, and one in the middle of phase 2. Both set inputs are high then. The first of the 13 in ff_hot sample 2 (cycle 2, 4.0041 us) was rerun from the start of that run's deck to 6 ns past the edge, once with the bench's settings and once with reltol=1e-5 and a 0.05 ns step limit (203 s), saving the comparator's outputs, set inputs, latch nodes, the phases and the hold node. With the bench's settings q fell from 1.98 V to 0.27 V in one 0.24 ns step as the clock rose, 0.6 ns before the comparator's clock, with both set inputs at 1.98 V. With the tight settings q held through the clock edge, and the comparator's evaluation then cleared it at 4.0050 us, the same decision that the bench's run reached. The jumps at the clock edge are therefore solver jumps on the bistable latch, and they reach nothing, because the comparator's decision overwrites the latch before p1 rises and the hold gate turns on. The one change in the middle of phase 2 has not been rerun. In the CI run of commit 9f6720a (trtol=20, 3 ns steps, rebuilt clock generator) seven of the ten runs showed 2 to 54 such changes, most at 0.68 to 0.72 of a cycle, where the ramp detector ends phase 2's estimation subphase, and a few at the clock edge. The first one of ff_hot sample 1 (cycle 8.683) was rerun from the start of that run's deck to cycle 8.75, with the bench's settings and with reltol=1e-5 and a 0.05 ns step limit (about 6 CPU-minutes), saving the latch, its set inputs, the comparator clock, the hold node, trk, ser, the detector and both ramps. The tight run has no such change, the held bits at the end of every p1 are the same in both runs, and the first integrator's state at the end of every cycle agrees within 0.2 mV. In the CI run of commit 338cec0 (trtol=25) nine of the ten runs showed 1 to 12 such changes, none of them with an unstable cycle. The tight run also showed that the bench's settings place the end of the estimation subphase up to 4.5 ns early (68.8 to 71.7 ns against 73.3 ns in phase 1, 265.0 to 268.2 ns against 268.8 ns into the cycle in phase 2), because the slow ramps cross the detector's threshold within a few long steps. trtol=7 with 2 ns steps, the earlier setting, places it up to 1.4 ns early, at about 1.6 times the Newton iterations of the bench's settings. A t_e 6 % short gives the OTA more of the level-shift subphase, and the held bits and integrator states above show that no figure moved with it. The subphase latches of the clock generator are bistable too and are not counted by any figure, so a run that shows unexpected CLS timing must be checked against a tighter rerun of its window.

   In the CI run of commit 1fe9d03, whose ``modulator_dc`` figures equal those in the results table, ff_hot sample 3 changed q and dout together at cycles 11.217 and 279.217, each in one 3 ns step with the comparator's clock high, about 85 ns into phase 1. At cycle 11 that is the step in which trk fell at the end of the estimation subphase, and the comparator's outputs swapped rails in it. Neither ``latch_jumps`` (comparator clock low) nor ``unstable_cycles`` (from 0.5625 of a period on) counts a change there, and the second one lies inside the sinc2 window of the negative run. That run's deck was rerun to cycle 11.45 three times, saving the comparator's outputs, set inputs and tail, the latch, the hold node, p1, trk and the second integrator's outputs: with the bench's settings, with a 1 ns step limit, trtol=7 and bypass=0, and with reltol=1e-5, trtol=1 and a 0.1 ns step limit. Only the bench's settings flipped the latch at cycle 11. The whole deck with the middle settings (1,086 s of analysis, run outside signoff) read a gain error of 0.00 % and an offset of -0.216 %, against 0.0617 % and -0.201 % in the CI run, with no such change and no latch jump. That sample's figure in the CI run therefore rests on two solver jumps, and it moves by one step of 0.0617 % without them, inside the 1 % limit.
