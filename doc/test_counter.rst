Test counter
============

The test counter screens the modulator in production. While you hold ``dc_test`` high, the modulator integrates its DC test input of +0.5 FS, and the counter waits 64 cycles for the loop to settle, counts the ones on ``dout`` over the next 1,024 cycles and latches that count as an 11-bit code. Your tester compares the code with its own window, which catches a broken loop, DAC or comparator without reading the bitstream.

The counter is synchronous logic on the modulator clock ``clk``, written in SystemVerilog. It holds 34 flip-flops (an 11-bit cycle count, an 11-bit count of ones, the 11-bit code and ``done``) and takes 270 cells and a die of 6,183 um² on sky130hd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - clk
     - Input
     - 1
     - Modulator clock, 2.56 MHz. Every register is clocked on its rising edge.
   * - reset
     - Input
     - 1
     - Active high and asynchronous. Clears the counts, ``code`` and ``done`` at once. Release it away from a rising edge of ``clk``.
   * - dc_test
     - Input
     - 1
     - High starts a measurement, low clears it. Must change away from a rising edge of ``clk``, because it is sampled without a synchroniser.
   * - dout
     - Input
     - 1
     - Modulator bitstream. Sampled on the rising edge of ``clk``.
   * - code
     - Output
     - 11
     - Number of ones over the 1,024 counted cycles, 0 to 1,024. Reads 0 while ``done`` is low.
   * - done
     - Output
     - 1
     - High while ``code`` holds a whole count

Timing
------

The modulator changes ``dout`` a few nanoseconds after ``clk`` rises and holds it through phase 2, so the counter samples ``dout`` on the rising edge. The bit that a rising edge captures is the decision of the cycle before.

Number the rising edges from the first one at which ``dc_test`` is sampled high, starting at 0.

.. list-table::
   :header-rows: 1

   * - Rising edges
     - Counter
   * - 0 to 63
     - Settling, no bit is counted
   * - 64 to 1,087
     - Counts the 1,024 bits sampled at these edges
   * - 1,087
     - Latches the count into ``code`` and asserts ``done``
   * - 1,088 on
     - Holds ``code`` and ``done`` while ``dc_test`` stays high

``done`` and ``code`` are therefore valid from the 1,088th rising edge with ``dc_test`` high, 425 us after you raise it. They clear at the first rising edge that samples ``dc_test`` low, or at once when ``reset`` is asserted.

If ``dc_test`` is sampled low at any edge before the count ends, the count is dropped, and the next edge that samples it high is edge 0 again, so the loop settles for 64 cycles once more. A reset in the middle of a count with ``dc_test`` still high restarts it in the same way from the first rising edge after the release. ``done`` never rises on a partial count, and ``code`` reads 0 until it does.

``dc_test`` and the release of ``reset`` are timed as inputs of the ``clk`` domain. If you drive ``dc_test`` from another clock domain, put a two-flip-flop synchroniser ahead of the pin. The loop then settles for two more cycles, which changes no code.

Reading the code
----------------

The code counts the cycles in which the modulator fed back +1 FS, so the mean input over the counted cycles in full-scale units is about

.. math::

   x \approx \frac{2\,\mathrm{code}}{1024} - 1

The DC test input of +0.5 FS gives 768 on an ideal loop. A code of 1,024 (``100 0000 0000``) means that every counted bit was one, which happens only when the loop is overloaded. 0 means that every bit was zero.

Verification
------------

The testbench runs the modulator's real-number model in Icarus and drives one counter from each of eleven models. Three parameter sets are typed in from ``signoff sim`` runs of the model bench: the resonator coefficient of the runs at tt (1/567, commit 4ebee9a), ss_cold (1/510) and ff_hot (1/631, both commit b483ad7), and the tt run's coefficients (0.4993), pole errors (5.0e-5 and 7.2e-5 for the first integrator, 6.7e-5 for the second), swing limit (2.48 FS) and input noise (4.0e-4 and 1.6e-4 FS rms). Each set runs at DC test levels of +0.5, -0.97 and +0.97 FS, set through the model's DC test level, and the nominal set also runs at -1.2 and +1.2 FS, which overload the loop and give codes of 0 and 1,024. The testbench keeps its own record of the bits at every rising edge with ``dc_test`` high, adds up edges 64 to 1,087, and at every falling edge compares ``done`` and ``code`` with it exactly. Its sequence holds ``done`` for 2,100 edges, drops ``dc_test`` in the settling cycles, in the middle of the count, for a single edge and one edge before the end, and pulses ``reset`` in the middle of a count.

The reset test starts the counter with ``dc_test`` high and ``dout`` unknown, asserts ``reset`` between clock edges, and counts every output bit that is not 0 or 1 after that.

The flow script runs the kit's stock OpenROAD flow (ORFS) on sky130hd at the modulator's period of 390.625 ns. It repairs and times two corners, slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C), which on this block gave the least setup slack and the least hold slack of the kit's views. The constraints derate every cell and net delay by 5 % (0.95 early, 1.05 late), add 0.2 ns of setup and 0.05 ns of hold uncertainty, and let the inputs change from the rising edge up to 0.5625 of a period after it. The outputs get half a period. The flow repairs hold with a margin of 0.1 ns. Both corners use the one parasitic extraction that the platform's rules give. The script reads the slack of each corner from a report that the flow writes at its final step, and the routing violations from the detailed router's metrics, where DRC errors and nets that break the antenna rule are added.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - Failed checks of the testbench
     - 0, over 33 codes
     - ``signoff sim signoff/jasclsdelta.toml counter --corner tt``
   * - Unknown outputs after reset
     - 0
     - same run
   * - Codes at +0.5, -0.97 and +0.97 FS
     - 768, 18 to 19, 1,005 to 1,006
     - ``python3 -m jasclsdelta.counter_bench`` with the parameter sets above, model
   * - Routing violations
     - 0
     - ``signoff sim signoff/jasclsdelta.toml flow --corner tt``
   * - Setup slack, slow and fast
     - 167.17 ns and 169.59 ns
     - same run
   * - Hold slack, slow and fast
     - 0.359 ns and 0.110 ns
     - same run
   * - CPU time of the testbenches and of the flow
     - 1.5 s and 111 s
     - both runs above

The setup slack is large because the period is long. The longest path between registers takes about 5 ns at the slow corner, and the rest of the setup slack is the input budget. A copy of the counter with a window of 1,023 cycles fails 14,958 checks of the testbench (``failures = 14958``).

You can run the testbenches with ``make counter`` and the flow with ``make flow``. Both print the same figures, in ``build/counter`` and ``build/counter_flow``.
