SNDR attempts
=============

The modulator is a second-order single-bit loop of two delaying integrators with coefficients
of 0.5 and a resonator coefficient g from the second integrator back into the first. In
full-scale units (FS = 0.8 V differential) it updates once a clock:

::

   y1[n+1] = y1[n] + 0.5 (x[n] - v[n]) - g y2[n]
   y2[n+1] = y2[n] + 0.5 (y1[n] - v[n])
   v[n]    = sign(y2[n])

The specification asks for an SNDR of 76 dB at -6 dBFS, OSR 64, on the model at the worst
corner. This loop cannot reach it, and the figures below show why and what was tried.

The bound
---------

A linear model takes the comparator's error as white with the variance of a uniform error
between the two levels, (2 FS)^2/12 = 1/3 FS^2, shaped by (1 - z^-1)^2. The in-band noise is
then (1/3) pi^4/(5 OSR^5) = 6.05e-9 FS^2, and a -6 dBFS sine (0.125 FS^2) gives 73.2 dB.
Moving the two noise zeros from DC to 20 kHz/sqrt(3), the best place for a second-order loop,
cuts the in-band noise to 4/9 of that and gives 76.7 dB. In this loop the zeros lie at
sqrt(g/2) radians a sample, so that place is g = 1/622.

The simulated ideal loop stays about 3 dB below both figures: 70.0 dB without the resonator and
73.3 to 73.5 dB with g = 1/622 or 1/576 (the rows marked "bound" below). The linear figure
assumes a comparator gain of 4, the gain at which this loop's noise transfer function is exactly
(1 - z^-1)^2. A regression of v on y2 in the ideal loop at -6 dBFS gives an effective gain of
2.5 and an error variance of 0.305 FS^2, which raises the in-band noise by (4/2.5)^2 and predicts
69.5 dB without the resonator. The coefficients are fixed by the capacitor ratios and a
single-bit comparator's gain is set by the loop itself, so no setting of the specified loop
raises it. The 76 dB row therefore lies above every figure of the ideal loop, and the 79 dB
stretch row lies further away.

Starting point
--------------

The attempts start from the nominal block figures of the CI run of commit 338cec0. They are
typed in from that run (``model/nominal_338cec0.json``); the figures that CI reports come from
the model bench, which takes its parameters from the block simulations at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Basis
   * - Coefficients b1, b2
     - 0.5, 0.5
     - Cs = 1 pF against Cf = 2 pF
   * - Resonator g
     - 1/576
     - Extracted integrator at tt (1/517 at ss_cold, 1/642 at ff_hot)
   * - Pole error, both integrators, small and large state
     - 1e-4
     - Integrator effective gain of 79.1 to 81.2 dB
   * - Swing limit, both integrators
     - 1.5 FS
     - About the measured limit
   * - Input-referred noise, both integrators
     - 2e-4 FS rms a sample
     - Placeholder for the .noise estimate

One run at -6 dBFS moves by about 0.5 dB with the tone bin and the starting phase. Every figure
in the table is therefore the mean of eight draws: four seeds, each of which also turns the
sine's starting phase by 45 degrees, and the tone bins 25 and 27. The SNDR itself is measured as
in the model bench (a Hann-windowed FFT of 65,536 cycles after 1,024 settling cycles, noise from
bin 3 to 20 kHz without the tone's five bins).

Attempts
--------

All rows are made by ``make sndr-attempts``. You can run the rows of one attempt with
``python3 scripts/sndr_study.py attempts --attempt a`` (or ``b``, ``c``, ``bound``).

(a) The resonator coefficient
   g was swept over its window of 1/1300 to 1/500, with the corner values of the extraction.
   Every g in the window gives 71.8 to 73.0 dB, against 69.8 dB without the resonator. The
   spread between 1/700 and 1/500 is within the spread of the draws, so the capacitor corners
   cost nothing measurable.

(b) The decision
   A decision taken half a cycle later, at the end of phase 1, reads the same held y2 and gives
   the same bits, so the phase order offers no other timing within one cycle. A full cycle of
   delay in the feedback adds a pole to the loop, which changes the specified loop, and was not
   run. The comparator's offset and hysteresis were run instead, as the model parameters
   ``offset`` and ``hysteresis`` referred to y2. An offset up to 0.2 FS leaves the figure within
   the draws' spread, because the second integrator absorbs it. Hysteresis only costs SNDR:
   1 dB at 0.05 FS and 20 dB at 0.2 FS.

(c) The integrators
   Leakage, clipping and noise were removed one after another. A pole error of 1e-3 (60 dB
   gain, the specification's limit) or a swing limit of 2 FS changes nothing measurable at
   -6 dBFS. The noise placeholder costs 0.7 dB. Perfect integrators give 73.5 dB, which is the
   ideal loop with the same g.

.. generated attempts: begin

Written by ``make sndr-attempts`` on commit b22be59. Each figure is the mean of 8 draws at -6 dBFS (4 seeds, tone bins 25 and 27, 65536 points after 1024 settling cycles).

.. list-table::
   :header-rows: 1
   :widths: 8 52 12 12 12

   * - Attempt
     - Change from the nominal set
     - SNDR, mean (dB)
     - Lowest draw (dB)
     - Highest draw (dB)
   * - bound
     - ideal loop, g = 0
     - 70.03
     - 69.52
     - 70.73
   * - bound
     - ideal loop, g = 1/622 (zeros at 20 kHz/sqrt(3))
     - 73.30
     - 72.29
     - 73.96
   * - bound
     - ideal loop, g = 1/576
     - 73.53
     - 73.04
     - 74.30
   * - nominal
     - none (g = 1/576)
     - 72.75
     - 72.48
     - 73.19
   * - a
     - g = 0 (no resonator)
     - 69.82
     - 69.38
     - 70.94
   * - a
     - g = 1/1300
     - 71.83
     - 71.35
     - 72.13
   * - a
     - g = 1/1000
     - 72.30
     - 71.50
     - 72.86
   * - a
     - g = 1/800
     - 72.63
     - 71.99
     - 73.36
   * - a
     - g = 1/700
     - 72.99
     - 72.45
     - 73.38
   * - a
     - g = 1/642 (ff_hot)
     - 72.68
     - 72.27
     - 73.19
   * - a
     - g = 1/517 (ss_cold)
     - 72.59
     - 72.13
     - 73.13
   * - a
     - g = 1/500
     - 72.57
     - 72.26
     - 73.10
   * - b
     - comparator offset 0.01 FS
     - 73.21
     - 72.47
     - 73.58
   * - b
     - comparator offset 0.05 FS
     - 72.99
     - 72.27
     - 73.61
   * - b
     - comparator offset 0.2 FS
     - 72.88
     - 72.43
     - 73.52
   * - b
     - comparator hysteresis 0.01 FS
     - 72.90
     - 72.38
     - 73.54
   * - b
     - comparator hysteresis 0.05 FS
     - 71.83
     - 71.52
     - 72.42
   * - b
     - comparator hysteresis 0.2 FS
     - 52.49
     - 51.01
     - 54.80
   * - c
     - no leakage
     - 72.79
     - 72.39
     - 73.29
   * - c
     - no leakage, no clip
     - 72.79
     - 72.39
     - 73.29
   * - c
     - no leakage, no clip, no noise
     - 73.53
     - 73.04
     - 74.30
   * - c
     - no noise
     - 73.42
     - 72.81
     - 74.36
   * - c
     - swing 2 FS
     - 72.75
     - 72.48
     - 73.19
   * - c
     - pole error 1e-3 (60 dB)
     - 72.78
     - 72.45
     - 73.26

.. generated attempts: end

Conclusion
----------

The best figure within the specified loop is 73.5 dB at -6 dBFS, with perfect integrators and
g = 1/576. With the nominal block figures the model gives 72.75 dB, and 73.0 dB at g = 1/700.
The SNDR row stays listed as pending at 76 dB with its best figure printed. The route past the
limit is the MASH second stage that the specification names as later work, which cancels the
first stage's quantization error after the modulator.

Dynamic range
-------------

The model runner (``python3 -m jasclsdelta.model_run``) takes the full-scale level as the
largest of 0, -1, ..., -6 dBFS at which, over 65,536 cycles, neither state reaches its swing
limit and the SNDR stays within 6 dB of its figure at -6 dBFS. DR is the power of a sine at that
level (0.32 V^2 at 0 dBFS) over the in-band noise at -60 dBFS, averaged over four seeds and
the tone bins 25 and 27. With the nominal set, the first integrator reaches the 1.5 FS limit at
-3 dBFS, so full scale is -4 dBFS and DR is 74.8 dB (SNDR 72.5 dB and HD3 -85.4 dBc in one draw,
14 CPU-seconds for the whole set). The model's default parameters (no leakage or noise, a 2 FS
limit, g = 1/650) hold -2 dBFS and give 77.5 dB.
Note that -4 dBFS reaches the limit within the longer record of the spectra below, so the
swing limit, not the noise floor, sets the dynamic range of the nominal set.

Spectra
-------

The long spectra are made by ``make spectra`` and the datasheet's plots by
``python3 scripts/plot_model.py`` (nominal set, 65,536 points, one draw a level).

.. image:: model_spectrum.png

.. image:: model_sndr_level.png

.. generated spectra: begin

Written by ``make spectra`` on commit b22be59, from the nominal set and the ideal loop with the same g, 262144 points after 1024 settling cycles, tone bin 103, seed 1.

.. list-table::
   :header-rows: 1

   * - Level (dBFS)
     - SNDR (dB)
     - HD3 (dBc)
     - In-band noise (V^2)
     - Peak |y1| (FS)
     - Peak |y2| (FS)
     - Ideal loop SNDR (dB)
   * - -90
     - -6.90
     - -15.9
     - 3.81e-09
     - 0.524
     - 0.509
     - -3.51
   * - -80
     - 2.01
     - -18.5
     - 2.56e-09
     - 0.541
     - 0.518
     - 3.63
   * - -70
     - 10.93
     - -32.6
     - 2.41e-09
     - 0.602
     - 0.548
     - 14.21
   * - -60
     - 19.95
     - -27.5
     - 3.17e-09
     - 0.834
     - 0.666
     - 20.31
   * - -50
     - 29.11
     - -35.4
     - 3.91e-09
     - 0.835
     - 0.664
     - 29.58
   * - -40
     - 40.28
     - -56.8
     - 2.99e-09
     - 0.846
     - 0.670
     - 40.33
   * - -30
     - 50.97
     - -68.0
     - 2.55e-09
     - 0.878
     - 0.679
     - 51.59
   * - -20
     - 60.96
     - -83.8
     - 2.56e-09
     - 0.983
     - 0.716
     - 61.81
   * - -10
     - 70.35
     - -88.9
     - 2.94e-09
     - 1.135
     - 0.802
     - 71.43
   * - -6
     - 72.68
     - -87.3
     - 4.32e-09
     - 1.368
     - 1.047
     - 73.37
   * - -4
     - 72.93
     - -80.8
     - 6.46e-09
     - 1.500 (clipped)
     - 1.312
     - 73.21
   * - -3
     - 72.07
     - -77.2
     - 9.91e-09
     - 1.500 (clipped)
     - 1.385
     - 72.16
   * - -2
     - 65.55
     - -71.2
     - 5.60e-08
     - 1.500 (clipped)
     - 1.500
     - 69.43
   * - -1
     - 63.62
     - -65.1
     - 1.10e-07
     - 1.500 (clipped)
     - 1.500
     - 63.56
   * - 0
     - 42.87
     - -50.4
     - 1.63e-05
     - 1.500 (clipped)
     - 1.500
     - 43.97

.. generated spectra: end
