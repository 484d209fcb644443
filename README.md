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

Every figure below is from a schematic simulation on the kit's models, in the `.ci/run` of commit ffee836 (`signoff run`, nominal unless a mismatch sample is named), the last one run here. No layout is drawn and no model is built yet, so no figure is extracted or from the model. Rows not met, and parts not built, are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Integrator effective gain, CLS on (`integrator.gain_db`) | >= 60 dB (extracted) | 72.7 dB | 77.8 dB | 67.9 dB |
| Integrator gain, CLS off (`integrator.gain_cls_off_db`) | reported | 46.7 dB | 46.3 dB | 67.9 dB_OFF |
| OTA phase margin, integrating phase | >= 60 deg | 97.3 deg | 88.2 deg | 94.0 deg |
| OTA common-mode loop phase margin | >= 60 deg | 107.8 deg | 95.1 deg | 99.4 deg |
| OTA hold-phase margin (own row) | >= 45 deg | 75.8 deg | 51.4 deg | 80.4 deg |
| Modulator DC gain error, typical | <= 0.5 % | 0.185 % (0.185 %) | | |
| Modulator DC gain error, three mismatch samples | <= 1 % | 0.37, 0.62, 0.56 % (not rerun) | measurement fails in all three (a bit changes at the sample point) | 0.31, 1.05, 2.53 % (sample 3 rerun: 0.062 %) |
| Power, without the bench reference and clock | <= 1.0 mW | 0.580 mW (0.579 mW) | | |
| Resonator coefficient g (own row) | 1/1300 to 1/500 | 1/566 | 1/605 | 1/796 |
| Comparator decision at 1 mV (own row) | <= 20 ns | 0.71 ns | 1.26 ns | 0.53 ns |
| DC-test count, sinc2 share of ones times 1,024 (own row) | 760 to 776 | (767.68) | (767.53) | (767.68) |
| DC-test summing-node common mode from vcm (own row) | <= 50 mV | 0.11 mV (0.51 mV) | (5.08 mV) | (3.60 mV) |
| Cycles in which dout moves outside the clock-high half (own rows) | 0 | (0 in modulator_dc and dc_test) | (0 in dc_test) | (0 in dc_test) |
| SNDR at -6 dBFS, DR, model agreement | 76 dB, 78 dB, 0.3 % | model not built | | |
| Test counter bench, reset, routing, slack | 0, 0, 0, >= 0 ns | not built | | |

Offset is untrimmed and only reported: -0.02 % of full scale at tt, and up to 0.49 % in the tt mismatch samples. The bitstream's weighted means at tt follow the input (about +0.25 and -0.25 FS). With CLS on the integrator's pole error is 1.3e-5 a cycle at a held state of 0.55 V per side and -2.3e-4 (a slow growth) at 0.1 V; with CLS off it is 4.6e-3.

Figures in parentheses come from `signoff sim` runs of one bench at one corner on the later commit that holds the comparator decision on a sampled node and runs the modulator benches with gear integration, KLU and a 2 ns step limit (see the design notes). Of the mismatch samples of `modulator_dc` only the third at ff_hot has been rerun since (0.062 %, no unstable cycle, 881 CPU-seconds), so the row `dc_gain_corners` stays open.

The modulator benches print `unstable_cycles`, the cycles in which dout is away from a rail or changes between 0.5625 of a period after the rising clock edge and the next edge, read from the table at every time point. The first cut showed 7 to 12 such cycles in 400 at tt, from solver jumps of the comparator's SR latch. After the change the tt `modulator_dc` run and the `dc_test` runs at every corner show none, and `latch_jumps` (jumps of the SR latch while the comparator resets) is 0 as well.

The `modulator_dc` run (408 cycles with the supply ramp) took 968 CPU-seconds at tt and 815 at ss_cold, and the 200-cycle `dc_test` run 489, 402 and 450 CPU-seconds at tt, ss_cold and ff_hot, with up to seven other simulations on the 8-core machine. This is above the budget of 6 CPU-minutes a run. The corners beyond tt, ss_cold and ff_hot (ss hot, ff at low supply, passives against transistors) have not been run.

## Using it

You need the machine's tools: `signoff` (the project's sign-off command, which this project does not contain), ngspice, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`. `scripts/install` adds the Debian and Python packages that are missing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the modulator on transistors at the typical corner. It prints the DC gain, offset and power:

    make modulator

Run the unit tests and then the whole sign-off (this is what CI runs):

    make check

While designing, run one bench at one corner with `make sim BENCH=integrator CORNER=ss_cold`. The DC-gain bench takes about 14 to 16 CPU-minutes a run, and `make modulator` runs four of them (the typical corner and three mismatch samples).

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
