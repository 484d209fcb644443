# jasclsdelta

jasclsdelta is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for SKY130. It is the loop of an audio ADC: a 20 kHz band at OSR 64 from a 2.56 MHz clock, 1.62 to 1.98 V and -40 to 85 C. Its two integrators use correlated level shifting (CLS) around low-gain folded-cascode OTAs, so that integrator leakage stays low without a high-gain OTA.

```
 inp/inn ──Cs──▶ INT1 ──Cs──▶ INT2 ──▶ StrongARM + SR latch ──▶ dout
            ▲   (CLS)  ▲   (CLS) │                 │
            │          │        └── Cg, crossed, into INT1 (resonator)
            └──── reference-switching DAC (vrefp/vrefn) ◀──┘
                     clock generator: p1/p2, p1d/p2d, trk/ser, dp/dn, smp/tst, cmp
```

Every block is a hand-written SPICE subcircuit in `circuit/` on the kit's devices (sky130_fd_pr MOSFETs and cap_mim_m3_1). The benches in `benches/` are plain ngspice decks, and the measurement code in `jasclsdelta/` is Python.

## Results

RESULTS_TABLE

## Using it

You need the machine's tools: `signoff` (the project's sign-off command, which this project does not contain), ngspice, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`. `scripts/install` adds the Debian and Python packages that are missing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the modulator on transistors at the typical corner. It prints the DC gain, offset and power:

    make modulator

Run the unit tests and then the whole sign-off (this is what CI runs):

    make check

While designing, run one bench at one corner with `make sim BENCH=integrator CORNER=ss_cold`. The modulator benches take about 10 to 20 CPU-minutes a run, and `make modulator` runs four of them (the typical corner and three mismatch samples).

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
| dout | Bitstream, stable through phase 2 |
| vdd, vss | Supply, 1.62 to 1.98 V |
