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

The figures below come from the `.ci/run` of commit e4c5961 on a clean clone with an empty HOME (`signoff run` of both configurations, nominal unless a mismatch sample is named). "Schematic" figures simulate the blocks' SPICE netlists with their wire estimates. "Extracted" figures simulate the drawn integrator from Magic's capacitance extraction (`signoff/integrator.toml`), still driven by the clock generator's schematic and loaded by the next stage's sampling-branch schematic. No figure comes from the model, which is not built yet. Rows not met, and parts not built, are listed in `signoff/pending`.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Integrator effective gain, CLS on (`integrator_gain`) | >= 60 dB | extracted | 81.3 dB | 79.3 dB | 80.4 dB |
| | | schematic | 84.3 dB | 82.2 dB | 84.0 dB |
| Integrator gain, CLS off (reported) | | extracted | 45.4 dB | 44.6 dB | 45.2 dB |
| | | schematic | 46.5 dB | 45.9 dB | 46.0 dB |
| Sample error of the held output (`integrator_sample_error`, own) | <= 1 mV | extracted | 0.069 mV | 0.045 mV | 0.144 mV |
| | | schematic | 0.138 mV | 0.037 mV | 0.144 mV |
| OTA phase margin, integrating phase | >= 60 deg | schematic | 97.4 deg | 87.9 deg | 94.0 deg |
| OTA common-mode loop phase margin | >= 60 deg | schematic | 108.0 deg | 95.1 deg | 99.4 deg |
| OTA hold-phase margin (own) | >= 45 deg | schematic | 75.8 deg | 51.4 deg | 80.5 deg |
| OTA start-up (`ota_startup`) | <= 20 cycles | schematic | 2 | 6 | 7 |
| Modulator DC gain error, typical | <= 0.5 % | schematic | 0.185 % | | |
| Modulator DC gain error, three mismatch samples | <= 1 % | schematic | 0.12, 0.00, 0.12 % | 0.12, 0.19, 0.12 % | 0.12, 0.06, 0.06 % |
| Cycles with dout moving outside its window (own) | 0 | schematic | 0 (nominal and samples) | 0 (samples) | 0 (samples) |
| Power, without the bench reference and clock | <= 1.0 mW | schematic | 0.579 mW | | |
| Resonator coefficient g (own) | 1/1300 to 1/500 | schematic | 1/608 | 1/631 | 1/733 |
| Comparator decision at 1 mV (own) | <= 20 ns | schematic | 0.71 ns | 1.26 ns | 0.53 ns |
| Comparator wrong decisions at +/-1 mV (own) | 0 | schematic | 0 | 0 | 0 |
| DC-test count, sinc2 share of ones times 1,024 (own) | 760 to 776 | schematic | 767.68 | 767.53 | 767.68 |
| DC-test summing-node common mode from vcm (own) | <= 50 mV | schematic | 0.51 mV | 5.08 mV | 3.60 mV |
| Drawn integrator area (reported) | | layout | 15,785 um2 (81.5 x 193.7 um) | | |
| SNDR at -6 dBFS, DR, model agreement | 76 dB, 78 dB, 0.3 % | model | not built | | |
| Test counter bench, reset, routing, slack | 0, 0, 0, >= 0 ns | | not built | | |

The rows `integrator_gain` and `integrator_sample_error` of `signoff/integrator.toml` are listed as pending although the extracted figures meet them: the sign-off judges a row as extracted only when every cell of its bench is drawn, and the clock generator and the next stage's sampling branch are not.

Both configurations now simulate the drawn integrator from Magic's extraction with the fingers of each transistor merged (`make extract`, see the design notes), so both integrators of every modulator run are the drawn cell. The CI figures above predate this. Single `signoff sim` runs at tt gave:

| Bench | Figure | Schematic | Magic's extraction | Merged extraction |
|---|---|---|---|---|
| `integrator` (`signoff/integrator.toml`) | `gain_db` | 84.46 dB | 81.26 dB | 81.31 dB |
| | `sample_error_mv` | 0.143 mV | 0.069 mV | 0.070 mV |
| | `cpu_seconds` | 117 s | 181 s | 125 s |
| `modulator_dc` (`signoff/jasclsdelta.toml`) | `gain_error_pct` | 0.062 % | not run | 0.062 % |
| | `power_mw` | 0.579 mW | | 0.580 mW |
| | `unstable_cycles` | 0 | | 0 |
| | `cpu_seconds` | 800 s | | 869 s |

The offset is untrimmed and only reported: 0.015 % of full scale at tt, and -0.15 to 0.59 % in the mismatch samples. The DC gain error moves in steps of 0.062 %, the resolution of the sinc2 estimator over 160 cycles. The whole DC-test count over 1,024 cycles, which CI does not run, counted 768 ones at tt (`make dc-test-count CORNER=tt`, see the design notes).

The corners outside CI (ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at 1.98 V and -40 C, and the passives against the transistors) were run once on the schematic with `make crossings`, and every block row was met there (`doc/crossings.rst`).

CI time is over its budget, which is listed in `signoff/pending` as `ci_budget`. That run took 34 minutes wall on 8 cores and 239 CPU-minutes over 28 bench runs (the comparator runs, about 10 s each, printed no CPU time then). Each of the ten `modulator_dc` runs took 748 to 1,150 CPU-seconds, against 480 s allowed a run and most of the 125 CPU-minutes allowed in all. The `dc_test` runs took 358 to 397 s, the integrator bench 180 to 226 s on the schematic and 360 to 440 s extracted, and the planted integrator fault 133 to 138 s a corner. The solver settings that keep the modulator runs sound, and the cheaper ones that were tried, are in the design notes.

The last `.ci/run`, on commit 627374e (the same circuits and benches, with the comparator bench printing its CPU time and corrected comments), ended SIGNOFF OPEN on both configurations in 32.5 minutes wall and 223 CPU-minutes over 31 bench runs, with the `modulator_dc` runs at 800 to 993 CPU-seconds each. It is still over the budget.

The SR latch of the comparator changed state while the comparator was held in reset in four of the ten `modulator_dc` runs (`latch_jumps` of 2 to 13). All but one of these changes came in the first nanosecond after the clock's rising edge, before the comparator's clock rises, and one came in the middle of phase 2. Both set inputs are high then, so no device drives such a change, and they are taken to be solver jumps. They were not rerun with a tighter solver. None reaches a figure, because the comparator's next decision overwrites the latch before p1 ends and the hold node closes, and the hold node that drives dout and the DAC is isolated through phase 2 (`unstable_cycles` is 0 in every run).

## Using it

You need the machine's tools: `signoff` (the project's sign-off command, which this project does not contain), ngspice, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`. `scripts/install` adds the Debian and Python packages that are missing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the modulator on transistors at the typical corner. It prints the DC gain, offset and power:

    make modulator

Run the unit tests and then the whole sign-off (this is what CI runs):

    make check

While designing, run one bench at one corner with `make sim BENCH=integrator CORNER=ss_cold`. The DC-gain bench takes about 6 CPU-minutes a run, and `make modulator` runs four of them (the typical corner and three mismatch samples). These targets first draw the integrator, extract it and merge its fingers (`make extract`), which every simulation of the integrator needs.

The whole DC-test count (64 cycles to settle, 1,024 counted), which CI does not run, takes about 45 CPU-minutes at one corner:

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
