# jasclsdelta

jasclsdelta is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for SKY130. It is the loop of an audio ADC: a 20 kHz band at OSR 64 from a 2.56 MHz clock, 1.62 to 1.98 V and -40 to 85 C. Its two integrators use correlated level shifting (CLS) around low-gain folded-cascode OTAs, so that integrator leakage stays low without a high-gain OTA.

```
 inp/inn ──Cs──▶ INT1 ──Cs──▶ INT2 ──▶ StrongARM + SR latch ──▶ p1 hold ──▶ dout
            ▲   (CLS)  ▲   (CLS) │                 │
            │          │        └── Cg, crossed, into INT1 (resonator)
            └──── reference-switching DAC (vrefp/vrefn) ◀──┘
                     clock generator: p1/p2, p1d/p2d, trk/ser, dp/dn, smp/tst, cmp
```

Every block is a hand-written SPICE subcircuit in `circuit/` on the kit's devices (sky130_fd_pr MOSFETs and cap_mim_m3_1). The benches in `benches/` are plain ngspice decks, and the measurement code in `jasclsdelta/` is Python.

## Results

Every row of the specification and of the project's own is held by `signoff`, and the datasheet (`doc/datasheet.rst`) gives each row's figure at every corner with its source and run, in a table that `scripts/results_table.py` writes from the sign-off run (`doc/results.rst`). The last whole CI run was the `.ci/run` of commit 8a3932d on a clean clone with an empty HOME, and it passed. Every row was met at every corner except SNDR (72.2 to 72.7 dB on the model against 76 dB, out of reach within the specified loop, listed in `signoff/pending` with three attempts in `doc/sndr_attempts.rst`). Dynamic range read 79.09, 79.36 and 78.53 dB at tt, ss_cold and ff_hot (standard error of the eight draws 0.2 to 0.4 dB), model agreement 0.06 to 0.25 %. All four planted faults were caught. The bench runs summed to 130.5 CPU-minutes (budget 180), each model bench run took 310 to 361 CPU-seconds (budget 420), and the run took 25 min 24 s wall on 8 cores (budget 30). From that commit on, the model bench's transistor DC run settles 20 cycles a level and takes trtol=30, because the CI runs of commits 9b1372a, ce559aa, 1fe9d03 and b98fbac missed the wall time or the model bench's budget (design notes, "CPU time of the model bench"). The CPU time that CI prints moves by 15 to 40 % with the host's load.

## Using it

You need the machine's tools: `signoff` (the project's sign-off command, which this project does not contain), ngspice, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy and matplotlib, and the sky130A kit under `$PDK_ROOT`. `scripts/install` adds the Debian and Python packages that are missing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the modulator on transistors at the typical corner. It prints the DC gain, offset and power:

    make modulator

Run the unit tests and then the whole sign-off (this is what CI runs):

    make check

While designing, run one bench at one corner with `make sim BENCH=integrator CORNER=ss_cold`. The DC-gain bench takes about 6 CPU-minutes a run, and `make modulator` runs four of them (the typical corner and three mismatch samples). These targets first draw the integrator, extract it and merge its fingers (`make extract`), which every simulation of the integrator needs.

The whole DC-test count (64 cycles to settle, 1,024 counted), which CI does not run, should take about 17 CPU-minutes at one corner, scaled from the 200-cycle run in CI:

    make dc-test-count CORNER=tt

Other targets:

| Target | What it does |
|---|---|
| `make counter` | Test counter bench and reset test in Icarus |
| `make flow` | Test counter through the stock OpenROAD flow on sky130hd |
| `make crossings` | Block benches at the corners outside CI, table in `doc/crossings.rst` |
| `make sndr-attempts`, `make spectra` | SNDR study and long model spectra, tables in `doc/sndr_attempts.rst` |
| `make model-parameters`, `make plots`, `make results RUN="..."` | Model parameters, datasheet plots and results table from the last `make check` |

The datasheet is in `doc/datasheet.rst`, the test counter's guide in `doc/test_counter.rst`, the design review of the plan in `doc/design_review.rst`, and the design failures met so far, with their causes and fixes, in `doc/design_notes.rst`.

## Pins

| Pin | Use |
|---|---|
| inp, inn | Signal at common mode vcm, 0 dBFS = 0.8 V peak differential |
| vrefp, vrefn, vcm | References: vcm = vdd/2, vrefp and vrefn = vcm +/- 0.4 V |
| ibias | 10 uA into the pin |
| clk | 2.56 MHz, 50 % duty, phase 1 while high |
| cls_off | High turns CLS off (every CLS capacitor tracks, the OTA drives the output directly) |
| dc_test | High selects the +0.5 FS DC test input (expected count 768 of 1024) |
| dout | Bitstream, held from the end of phase 1 through phase 2; the DAC uses the same held bit |
| vdd, vss | Supply, 1.62 to 1.98 V |
