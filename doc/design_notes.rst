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
   In the first modulator transients the bitstream changed a few times in every 400 cycles in the middle of phase 2, while the comparator was in reset and both SR latch inputs stayed high. The flips came at the CLS subphase edges, where the second integrator's outputs step by about 0.1 V in a nanosecond. They went away with gear integration, with reltol=1e-4 and with a damped trapezoidal rule (xmu=0.45) in an 8-cycle window that held one of them, so they are an artefact of plain trapezoidal integration on the bistable latch, not of the circuit. Gear cost twice the CPU time and reltol=1e-4 two and a half times, while xmu=0.45 cost nothing extra. The modulator benches run with xmu=0.45, and their post scripts print ``unstable_cycles``, the number of cycles in which the bitstream changed inside the clock-low half. Over the whole 400-cycle run the damped rule did not remove them all: the tt runs of the ``modulator_dc`` bench still showed 7 to 12 such cycles. Gear integration would double the CI time, so the flips stay visible in that figure and remain open, and their cause in the circuit (as against the solver) is not settled.

State that grows at the small held level
   The first integrator bench printed a pole error of -2.3e-4 a cycle (a slow growth) at the 0.1 V held state, and the gain from the larger magnitude came out at about 73 dB at tt. This was first put down to signal-dependent charge injection. Reruns of the shortened bench at tt with reltol of 1e-3, 3e-4, 1e-4 and 1e-5 gave 75.5, 84.9, 84.4 and 84.3 dB, and at 1e-3 alone the small-state pole error turned negative, so the growth came from the solver's default tolerance. The bench runs with reltol=2e-4, which agrees with reltol=1e-5 within 0.06 dB at ss_cold and 0.22 dB at ff_hot. The bench still takes the larger magnitude of the two pole errors, because a growing state is as far from an ideal integrator as a decaying one.

Held states set 0.4 V off
   The integrator bench first reached 0.75 V per side instead of 0.55 V. Phase 2 is static while the supply ramps, so the DAC transfers the ramping references onto Cf before the clock starts. The set cycles now aim 0.4 V short, and the bench prints the held levels it reached.

Transient CPU time
   The first 400-cycle modulator transient took about 13 CPU-minutes at tt, against a plan of 3. About 460 MOSFETs cost 1.2 ms an iteration at about 7 iterations a time point. Repeated unit devices in the OTA and the bias mirrors were merged into single devices of the same total size, which keeps the mismatch statistics, and cut the time by about a quarter.

Integrator benches
------------------

Held output read at the wrong edge
   The first integrator bench printed a sample error of 31 mV at tt and 155 mV at ff_hot. It read the output at the fall of p1d, after trk had risen and the OTA had been switched back onto the output, while the next stage's charge is fixed when its top plate opens at the fall of p1. A rerun that saved the output, the OTA outputs, the summing nodes and the phases over four held cycles showed that the level shift has finished (the output stays within 0.003 mV over the last 80 ns of phase 1), that the held output moves by 0.02 to 0.09 mV, and that the rest comes from the kicks of each edge's own switches in its last nanosecond (0.2 to 0.4 mV at the fall of p2, and 0.1 to 0.55 mV at the fall of p1, which is the next stage's own top-plate injection). The bench now reads the output 2 ns ahead of the fall of p2 and of p1, and prints 0.14, 0.04 and 0.14 mV at tt, ss_cold and ff_hot.

Bound on the sample error
   The next stage samples the held output, so an error there adds to the second integrator's input. A constant part is an offset at the second integrator, which reaches the modulator input divided by the first integrator's gain and is negligible. A part that follows the output's step is an error in the second integrator's input coefficient. The row ``integrator_sample_error`` allows 1 mV, which is 1 % of a 0.1 V step per side, about the step of the first integrator at -6 dBFS. A 1 % coefficient error moves the noise transfer function by about 1 %, under 0.1 dB of in-band noise.

Stability bench on the circuit's cells
   The stability bench first carried four copies of the network through its start-up transient, one for each injection of the two loop breaks, and took 277 CPU-seconds at tt. It now places one copy of the circuit's own sampling branch and CLS feedback cells and selects each injection with ``alter``, which gives the same margins in 157 s. KLU failed the operating point of the AC runs in the level-shift subphase, so the bench turns KLU on only before the transient.

Open at the end of the first cut
--------------------------------

DC gain over mismatch at ff_hot
   Two of the three ff_hot mismatch samples of the ``modulator_dc`` bench missed the 1 % limit (1.05 and 2.53 %, with offsets of 0.73 and 1.16 % of full scale), while the tt samples stayed within 0.62 %. The cause has not been looked for yet.

Bits that change inside phase 2 at ss_cold
   At ss_cold every mismatch sample had one to three bits that were changing at the sample point in the middle of the clock-low half, so the DC-gain measurement refuses the bitstream. This is the same behaviour as the unstable cycles above.

Summing-node common mode below a millivolt
   The DC-test bench prints the first integrator's summing-node common mode from vcm in millivolts. It came out at 0.11 mV, and the sign-off took so small a value for a figure printed without its unit prefix and failed the row. The bench now declares that figure as printed in millivolts.
