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
   The first integrator bench printed the gain from the larger of the two pole errors, and the pole error at the 0.1 V state came out negative (the state grew by about 2.3e-4 a cycle) while the 0.55 V state decayed by 1.3e-5 a cycle. The signal-dependent part of the charge injection does not cancel in the difference of the two decays, and at the small state it outweighs the leakage. A growing state is as far from an ideal integrator as a decaying one, so the bench now takes the larger magnitude, which gives about 73 dB at tt instead of 98 dB.

Held states set 0.4 V off
   The integrator bench first reached 0.75 V per side instead of 0.55 V. Phase 2 is static while the supply ramps, so the DAC transfers the ramping references onto Cf before the clock starts. The set cycles now aim 0.4 V short, and the bench prints the held levels it reached.

Transient CPU time
   The first 400-cycle modulator transient took about 13 CPU-minutes at tt, against a plan of 3. About 460 MOSFETs cost 1.2 ms an iteration at about 7 iterations a time point. Repeated unit devices in the OTA and the bias mirrors were merged into single devices of the same total size, which keeps the mismatch statistics, and cut the time by about a quarter.

Open at the end of the first cut
--------------------------------

DC gain over mismatch at ff_hot
   Two of the three ff_hot mismatch samples of the ``modulator_dc`` bench missed the 1 % limit (1.05 and 2.53 %, with offsets of 0.73 and 1.16 % of full scale), while the tt samples stayed within 0.62 %. The cause has not been looked for yet.

Bits that change inside phase 2 at ss_cold
   At ss_cold every mismatch sample had one to three bits that were changing at the sample point in the middle of the clock-low half, so the DC-gain measurement refuses the bitstream. This is the same behaviour as the unstable cycles above.

Summing-node common mode below a millivolt
   The DC-test bench prints the first integrator's summing-node common mode from vcm in millivolts. It came out at 0.11 mV, and the sign-off took so small a value for a figure printed without its unit prefix and failed the row. The bench now declares that figure as printed in millivolts.
