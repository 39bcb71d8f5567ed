Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. A second reading of the plan added three more cases. This note keeps the findings with their failing cases, the fixes, and the test or run that covers each one, followed by the figures of the first runs and the budgets redone from them.

Every figure below comes from a schematic simulation of the whole tripler. The runs are named by their command, all from the project root:

- ``make corners`` runs ``signoff sim signoff/tripler.toml tripler`` (trim and band at tt, ss_cold and ff_hot).
- ``make review`` runs ``signoff sim signoff/tripler.toml review`` at tt and ss_cold, and at ff_hot with ``--at vdd=1.08`` (ff, 1.08 V, 85 C).
- ``signoff sim signoff/tripler.toml held mismatch startup`` gives the held, mismatch and start-up figures.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One core side carries 2.3 to 2.9 x I0 after each crossing, so fold sources sized for 1.5 x I0 run dry and the common-gate device cuts off.
     - severe
     - Fold sources sized at 1.2 x the simulated per-side peak at tt. The measured peak is 1.65 x I0 at tt, 2.17 x at ss_cold and 1.31 x at ff, 1.08 V, 85 C. At ss_cold the fold current is 0.94 x the peak, yet the common-gate current never falls below 45% of its mean, because the core's capacitance supplies part of the peak.
     - ``make review``: ``review.common_gate_min_ma`` at every corner
   * - 2
     - Feedthrough above the tuner's main-axis full scale clamps the code at 63.
     - severe
     - Full scale is 63 LSB against a feedthrough of 27.7 to 47.4 LSB over the corners (1.33 x at ff_hot). At ff, 1.08 V, 85 C it reaches 50.8 LSB (1.24 x), short of the 1.3 x rule, with no clamp yet.
     - ``make corners``: ``tripler.codes_clamped`` and ``tripler.feedthrough_*_lsb``
   * - 3
     - The tuner's own 3fo opposes the core's and costs gain, which a model without it misses.
     - severe
     - The tuner pairs see the LO divided to 0.155 V per pin, so they switch softly and their 3fo is 7% of their fundamental. The trim's basis run measures both vectors at each corner.
     - ``tripler`` bench basis run; the ``model_gain`` row once the model exists (pending)
   * - 4
     - ``|angle(Q) - angle(I) - 90|`` reads 360 deg on a perfect output whose angles straddle +-180 deg.
     - severe
     - Phase error is ``|arg(H3_Q conj(H3_I) exp(-j90))|``.
     - ``tests/test_measure.py::test_angles_straddling_the_wrap``
   * - 5
     - 0 dBm from 50 ohm can be read per pin or per axis, a factor of 2 in swing.
     - moderate
     - Every bench drives 0.316 V open-circuit through 25 ohm per pin, the weaker reading.
     - the ``tripler`` bench source; ``make sweep-pin`` once the model exists (pending)
   * - 6
     - The constant-gm current falls about 4 dB at ss_cold, and a linear output stage passes the fall on.
     - severe
     - Three gain stages with split, capacitor-joined tails, and an output pair, all with tails set by (VDD - Vgs) over rppd instead of the constant-gm current. Gain is -7.2 dB at ss_cold and 827 MHz (-15.6 dB in the first cut).
     - ``gain`` row at ss_cold
   * - 7
     - C_S was taken as 60 fF, which moves the summing-node pole near 3fo.
     - moderate
     - C_S measured at 192 to 199 fF per side. R_S is 450 ohm, which puts the pole near 2 GHz so the summing node does not favour the fundamental.
     - ``make review``: ``review.c_sum_ff``, ``review.z_sum_ohm``
   * - 8
     - With DC-coupled gates at vdd/2 the tuner pairs' common source needs more than VDD at ss_cold.
     - severe
     - MIM and rppd coupling with the gates biased from a PMOS replica. The pairs still enter triode near the LO peaks at 1.08 V (second review, case 3).
     - ``tuner_headroom`` row (pending)
   * - 9
     - A dead bias draws flat leakage that settles at once, and a capacitive 3fo path gives a small phase error.
     - severe
     - The start-up bench compares its settled current with the operating point forced by .nodeset, and steps EN at both temperature ends. A dead path prints failing figures.
     - ``startup`` row; the planted ``bias_no_startup`` fault; ``tests/test_measure.py::test_dead_waveform_gives_failing_figures``
   * - 10
     - At ff, 85 C, 1.08 V every I x R drop is 1.3 x typical, and a single-ended R_S turns the doubler's 2fo into common mode at S.
     - severe
     - The summing node's DC is taken by two NMOS sinks whose gates sit at the R_S centre tap, so R_S carries no DC and the 2fo common mode sees the sinks' 1/gm. The review run at this point still shows the doubler, the tuner pairs, two gain-stage tails and the output tail below Vdsat, and ``hrr1_held`` fails there.
     - ``make review`` at ff_hot, 1.08 V; ``hrr1_held`` row (pending)
   * - 11
     - The doubler's source rises under drive, against its headroom.
     - moderate
     - Every headroom figure is taken with the LO applied. The doubler sits in triode near its current peak at every corner (-120 mV at tt and ss_cold, -262 mV at ff, 1.08 V, 85 C), where r falls to 0.13. Not fixed in the first cut.
     - ``make review``: ``review.margin_doubler_mv``, ``review.r_i2_i0``
   * - 12
     - A sign-off run needs 200 to 260 whole-tripler transients.
     - moderate
     - One basis transient and one verify transient per trim, and at most two refinements. One transient takes 22 to 28 s, and the spec check of ``signoff run`` took 7.5 minutes on 8 cores.
     - ``make review``: ``review.sim_seconds_per_transient``; the CI run time
   * - R1
     - The summing-node load cannot drive the output stage into limiting at ss_cold, so the gain row is out of reach.
     - severe
     - Held for the first cut (-15.6 dB at ss_cold). Fixed as finding 6, with the sinks at the centre tap of R_S.
     - ``gain`` row at ss_cold
   * - R2
     - Solving the trim through a limiting output stage gives wrong basis vectors.
     - severe
     - The basis is measured at the summing node, where the currents still add linearly, and the code is verified at the output and solved again around the verified code.
     - ``hrr1_trim`` row; ``tests/test_solve.py``
   * - R3
     - The tuner's LO pairs leave saturation near each LO peak at 1.08 V.
     - severe
     - The LO is divided capacitively to 0.155 V per pin at the pair gates. The pairs are saturated at tt (+76 mV) but not at 1.08 V (-98 mV at ss_cold, -86 mV at ff_hot). Still open.
     - ``tuner_headroom`` row (pending)

First-run figures
-----------------

Core and buffer, path I, with the LO applied at the trimmed code (``make review``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff, 1.08 V, 85 C
   * - I0 (mA)
     - 0.370
     - 0.203
     - 0.543
   * - r = I2/I0
     - 0.62
     - 0.87
     - 0.13
   * - per-side peak core current (mA)
     - 0.61
     - 0.44
     - 0.71
   * - fold current (mA)
     - 0.71
     - 0.41
     - 1.03
   * - minimum common-gate current (mA), and its mean
     - 0.27 of 0.52
     - 0.14 of 0.31
     - 0.44 of 0.75
   * - C_S per side (fF), LO idle
     - 192
     - 194
     - 199
   * - \|Z_S\| per side at 3fo (ohm)
     - 228
     - 242
     - 205

Trim at 813.5 MHz (``make corners``). Raw HRR1 is at code zero, before trim.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - raw HRR1 at the output (dB)
     - 0.6
     - -4.7
     - 1.8
   * - raw HRR1 at the summing node (dB)
     - -5.5
     - -4.5
     - -8.4
   * - feedthrough (main-axis LSB)
     - 35.3
     - 27.7
     - 47.4
   * - codes CII, CIQ, CQI, CQQ
     - 35, 6, -6, 35
     - 27, 3, -4, 27
     - 48, 7, -7, 48
   * - HRR1 after trim, worst of band (dB)
     - 32.4
     - 25.2
     - 34.3

Worst Vds - Vdsat over the LO cycle while each device conducts, path I, trimmed code (``make review``, mV):

.. list-table::
   :header-rows: 1

   * - Device
     - ss, 1.08 V, -40 C
     - ff, 1.08 V, 85 C
   * - doubler pair
     - -120
     - -262
   * - switching pair
     - 213
     - 75
   * - core tail
     - 126
     - 35
   * - fold sources
     - 17
     - 76
   * - common-gate pair
     - 199
     - 60
   * - tuner pairs (32-unit legs)
     - -98
     - -86
   * - tuner tails
     - 25
     - 50
   * - summing-node sinks
     - 436
     - 269
   * - gain-stage pairs
     - 355
     - 68
   * - gain-stage tails
     - 17
     - -60
   * - output pair
     - 348
     - 236
   * - output tail
     - 3
     - -67

One whole-tripler transient of 18 LO periods at 813.5 MHz (10 periods of settling after a three-period LO ramp, then an 8-period FFT window resampled to 128 points a period) with the step held under a 64th of the LO period (19.2 ps) has 2822 circuit equations, takes 1283 accepted time points and 27.8 s on one core at tt (22 s at ss_cold).

Budgets redone
--------------

.. list-table::
   :header-rows: 1

   * - Block (tt, per path unless stated)
     - Plan
     - First run
   * - bias_cgm, whole
     - 0.4 mA
     - 0.16 mA at its own supply pin, with its six source outputs
   * - tripler_core + cur_buf
     - 2.4 mA
     - 1.45 mA
   * - vec_tuner
     - 0.8 mA
     - 1.12 mA
   * - out_stage
     - 1.8 mA
     - 2.98 mA
   * - whole tripler
     - 10.4 mA, 12.5 mW
     - 11.2 mA, 13.5 mW

- Gain. The output reaches 0.53 V differential peak at tt and 0.27 V at ss_cold and 827 MHz. The output stage is in soft compression at every corner rather than hard limiting, so the gain at ss_cold (-7.2 dB) follows the core's temperature law more than planned.
- Trim resolution. One main-axis LSB is 23 to 25 dB below 3fo at the summing node and 23 to 35 dB below it at the output. Rounding alone leaves about 26 dB at ss_cold, so ``hrr1_trim`` holds there by 0.2 dB.
- Held code. In ff the feedthrough measured in LSB moves from 39.2 at 27 C and 1.2 V to 47.4 at 85 C and 1.32 V and 50.8 at 85 C and 1.08 V. That is 20 to 30%, against the 14 to 17% drift of the conduction angle that the plan assumed, so a code held from 27 C leaves 2 to 18 dB of HRR1.
- Power. 13.5 mW at tt leaves 0.5 mW to the 14 mW row.
- CPU. A tripler run is 5 or 6 transients, a held run 3 to 5, a mismatch run 3 or 4. The whole sign-off run made 103 whole-tripler transients (28 of them three-segment basis runs) and 12 start-up runs, and its spec check took 7.5 minutes on 8 cores.
