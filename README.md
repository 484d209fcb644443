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

The figures below come from the `.ci/run` of commit 338cec0 on a clean clone with an empty HOME (`signoff run` of both configurations, nominal unless a mismatch sample is named). "Extracted" figures simulate the drawn integrator from Magic's capacitance extraction with each transistor's fingers merged, driven by ideal phase sources timed from the clock generator and loaded by a second drawn integrator; both configurations gave the same values. "Schematic" figures simulate the blocks' SPICE netlists with their wire estimates. The modulator rows ("modulator") simulate both integrators from the extraction and the comparator, clock generator and bias on the schematic. No figure comes from the model, which is not built yet. Rows not met, and parts not built, are listed in `signoff/pending`.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Integrator effective gain, CLS on (`integrator_gain`) | >= 60 dB | extracted | 81.2 dB | 79.1 dB | 79.6 dB |
| Integrator gain, CLS off (reported) | | extracted | 45.4 dB | 44.5 dB | 45.2 dB |
| Sample error of the held output (`integrator_sample_error`, own) | <= 1 mV | extracted | 0.042 mV | 0.058 mV | 0.047 mV |
| Resonator coefficient g (own) | 1/1300 to 1/500 | extracted | 1/576 | 1/517 | 1/642 |
| OTA phase margin, integrating phase | >= 60 deg | schematic | 97.4 deg | 87.9 deg | 94.0 deg |
| OTA common-mode loop phase margin | >= 60 deg | schematic | 108.0 deg | 95.1 deg | 99.4 deg |
| OTA hold-phase margin (own) | >= 45 deg | schematic | 75.8 deg | 51.4 deg | 80.5 deg |
| OTA start-up (`ota_startup`) | <= 20 cycles | schematic | 2 | 6 | 6 |
| Modulator DC gain error, typical | <= 0.5 % | modulator | 0.00 % | | |
| Modulator DC gain error, three mismatch samples | <= 1 % | modulator | 0.06, 0.06, 0.06 % | 0.00, 0.06, 0.12 % | 0.37, 0.06, 0.19 % |
| Cycles with dout moving outside its window (own) | 0 | modulator | 0 (nominal and samples) | 0 (samples) | 0 (samples) |
| Power, without the bench reference and clock | <= 1.0 mW | modulator | 0.584 mW | | |
| DC-test count, sinc2 share of ones times 1,024 (own) | 760 to 776 | modulator | 767.53 | 767.84 | 768.00 |
| DC-test summing-node common mode from vcm (own) | <= 50 mV | modulator | 4.62 mV | 0.05 mV | 11.27 mV |
| Comparator decision at 1 mV (own) | <= 20 ns | schematic | 0.71 ns | 1.26 ns | 0.53 ns |
| Comparator wrong decisions at +/-1 mV (own) | 0 | schematic | 0 | 0 | 0 |
| Non-overlap gap, shorter of the two (own) | >= 2.5 ns | schematic | 3.40 ns | 3.69 ns | 3.83 ns |
| Estimation subphase t_e, both phases (own) | 70 to 100 ns | schematic | 83.2, 84.9 ns | 92.4, 94.8 ns | 73.4, 74.4 ns |
| Bottom-plate delay, shorter of the two (own) | >= 1 ns | schematic | 1.46 ns | 1.71 ns | 1.42 ns |
| Slowest switch-gate edge (own) | <= 1 ns | schematic | 0.62 ns | 0.87 ns | 0.54 ns |
| trk rise after its phase edge, shorter of the two (own) | >= 0 ns | schematic | 2.53 ns | 4.24 ns | 1.85 ns |
| trk held with cls_off, fraction of the supply (own) | >= 0.9 | schematic | 1.00 | 1.00 | 1.00 |
| Drawn integrator area (reported) | | layout | 16,690 um2 (81.5 x 204.8 um) | | |
| SNDR at -6 dBFS, DR, model agreement | 76 dB, 78 dB, 0.3 % | model | not built | | |
| Test counter bench, reset, routing, slack | 0, 0, 0, >= 0 ns | | not built | | |

The offset is untrimmed and only reported: 0.062 % of full scale at tt, and -0.42 to 0.60 % in the mismatch samples. The DC gain error moves in steps of 0.062 %, the resolution of the sinc2 estimator over 160 cycles. It also moves with the solver settings, because the bitstream parts from any other run's after a few dozen cycles: ff_hot sample 1 read 0.06 % with trtol=20 in the CI of 9f6720a and 0.37 % with trtol=25 here. The whole DC-test count over 1,024 cycles, which CI does not run, counted 768 ones at tt on an earlier circuit (commit f2bfccc, `make dc-test-count CORNER=tt`, see the design notes). It has not been repeated since the clock generator was rebuilt.

The corners outside CI (ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at 1.98 V and -40 C, and the passives against the transistors) were run once with `make crossings` on commit c3648af (`doc/crossings.rst`). Of the 75 block rows there, 74 were met. The estimation subphase lasts 67.4 ns at ff, 1.62 V and 85 C, under the clock generator's own window of 70 to 100 ns, and is listed in `signoff/pending`.

CI took 19 minutes wall on 8 cores and 91.2 CPU-minutes over 34 bench runs, against budgets of 30 minutes and 125 CPU-minutes. Each `modulator_dc` run took 337 to 399 CPU-seconds (480 allowed), a `dc_test` run 163 to 180 s, the integrator bench 72 to 99 s on the extraction and the planted CLS fault 61 to 68 s a corner. ngspice's own "Total analysis time" is wall time, so every bench prints `cpu_seconds`, its process's CPU time, and `.ci/run` sums those. The CPU time of a run depends on how busy the other cores are: the CI of commit b0c0012, with the same circuits and trtol=20, put one `modulator_dc` run at 487 s and failed. The solver settings, their check against tight runs and the other changes that brought the runs into the budget are in the design notes.

The SR latch of the comparator changed state while the comparator was held in reset in nine of the ten `modulator_dc` runs (`latch_jumps` of 1 to 12), mostly where the ramp detector ends phase 2's estimation subphase and a few at the clock edge. One of each kind was rerun from the start of its run with a tight solver, and neither happened there; the held bits and the first integrator's states matched (design notes). None reaches a figure, because the hold node that drives dout and the DAC is isolated through phase 2 and the comparator's next decision overwrites the latch before p1 rises (`unstable_cycles` is 0 in every run).

## Using it

You need the machine's tools: `signoff` (the project's sign-off command, which this project does not contain), ngspice, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`. `scripts/install` adds the Debian and Python packages that are missing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the modulator on transistors at the typical corner. It prints the DC gain, offset and power:

    make modulator

Run the unit tests and then the whole sign-off (this is what CI runs):

    make check

While designing, run one bench at one corner with `make sim BENCH=integrator CORNER=ss_cold`. The DC-gain bench takes about 6 CPU-minutes a run, and `make modulator` runs four of them (the typical corner and three mismatch samples). These targets first draw the integrator, extract it and merge its fingers (`make extract`), which every simulation of the integrator needs.

The whole DC-test count (64 cycles to settle, 1,024 counted), which CI does not run, should take about 17 CPU-minutes at one corner, scaled from the 200-cycle run in CI:

    make dc-test-count CORNER=tt

The datasheet is in `doc/datasheet.rst`, the design review of the plan in `doc/design_review.rst`, and the design failures met so far, with their causes and fixes, in `doc/design_notes.rst`.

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
