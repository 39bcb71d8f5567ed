Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. A second reading of the plan added three more cases. This note keeps the findings with their failing cases, the fixes, and the test or run that covers each one, followed by the figures of the first runs and the budgets redone from them.

The findings, the first-run figures and the budgets below come from schematic simulations of the first cut. The last section, on the redesign, says for each figure whether it is schematic or extracted. The runs are named by their command, all from the project root:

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

Core and tuner redesign
-----------------------

The first cut held its trimmed code badly: with the code trimmed at 27 C and 1.2 V, HRR1 fell to 2.2 dB at ss, 85 C, 1.08 V. The core's feedthrough and the tuner's unit followed different laws. The doubler's r = I2/I0 followed its transconductance parameter against a constant-gm tail current, and the doubler sat 120 to 260 mV inside triode at its current peak. We changed the plan as follows and had it read once more before building it.

- The core has no tail. The doubler pair (2 x 8 um / 0.3 um, sources on VSS) is AC coupled through 300 fF MIMs and idles at 5 uA/um, so it runs near class B under drive. I0 and I2 then come from one device law, and no tail takes headroom from the stack.
- The tuner's legs are NMOS pairs on the core's own switching-pair gates (main axis) or on the doubler's LO (second axis). They inject at the core outputs ahead of cur_buf, so the switching coefficient, the phase and the buffer's delay are common to the feedthrough and the tuner. A leg's tail current goes whole to the straight or the crossed pair, and an unselected leg draws nothing.
- The tuner's unit current comes from a 1:8 replica of the doubler on the same gates, through a filtered PMOS mirror, so it follows the doubler's mean current and conduction angle.
- cur_buf carries the core and the tuner, with fold sources at 20:1 from a four-finger reference. bias_cgm loses its core-tail and tuner outputs.

Two parts of the specification's architecture text are not followed to the letter, and we keep both:

- The doubler idles at 5 uA/um, not at peak gm' (about 20 uA/um for L = 0.3 um, from a DC sweep of one device at tt, ss and ff and -40, 27 and 85 C). With the LO amplitude at the doubler gates (about 0.28 V), a quasi-static analysis of the same sweep gives r that moves by +-7% over -40 to 85 C at 5 uA/um and by +-15% at 20 uA/um, while I2 per unit width is 0.8 of its peak. Tracking of the held code matters more than the last 20% of conversion.
- The unit current-gain buffer still delivers the core's current to the summing node, but the tuner adds its current at the buffer's input, not at its output.

Reading of the changed plan
^^^^^^^^^^^^^^^^^^^^^^^^^^^

One reviewer read the specification, the original plan, a description of the change and the netlists, and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Held HRR1 is shown only at the easy points. The replica follows the doubler's mean current but not the feedthrough term, and the tuner tails run at a Vds that follows VDD while their reference sits at its Vgs.
     - severe
     - The held bench runs all twelve points and prints the feedthrough in LSB and its angle beside the trim point's. A cascode on the replica and tails at L = 1 um were each tried on the schematic and left the supply drift of the feedthrough unchanged (see the failure notes).
     - ``hrr1_held`` row; ``held.feedthrough_*``
   * - C2
     - The doubler and the tuner tails may be in triode at ss, -40 C, 1.08 V with the LO applied, and the series MIMs pass about 0.9 of the LO rather than half of it.
     - severe
     - The doubler margin became a row of our own at 1.08 V and both temperature ends. The MIM comment was corrected.
     - ``doubler_headroom`` and ``tuner_headroom`` rows
   * - C3
     - Gain at 85 C and 1.08 V falls below -8 dB.
     - moderate
     - Measured at the crossings. The output stage was redesigned for the extracted core.
     - ``make crossings``; ``gain`` row
   * - C4
     - With no dump, the common-gate current and the x common mode move with the code, and the fold may starve.
     - moderate
     - The review bench prints the common-gate current's minimum and mean at the trimmed code. No dump was restored.
     - ``review.common_gate_min_ma``
   * - C5
     - Code differences between the paths turn into I/Q phase error.
     - moderate
     - The mismatch bench trims every sample. The trim's share in the worst sample was measured as zero, and the largest share was the fold reference, now four fingers.
     - ``phase_error`` row
   * - C6
     - Wiring on the core outputs and gate nets costs 3fo, and the schematic's 8 fF estimate is far off.
     - moderate
     - The core was drawn and extracted, and every row of the tripler now simulates the extraction.
     - ``core_path`` configuration; every tripler row
   * - C7
     - The plan departs from the specification's text on peak gm' and on where the tuner injects.
     - moderate
     - Both departures are kept, with the evidence above.
     - this note
   * - C8
     - The tuner current exists only while the LO runs, and the start-up bench runs with the LO idle.
     - severe
     - The case was worse than read: the tuner's unit rises with the LO's arrival, and its reference mirror and tail gate settled with a time constant of about 5 ns at ss, 85 C, 1.08 V, so every verify, refinement and band run measured a moving vector (up to 4 main-axis LSB off). The mirror lost its filter capacitor and the tail-gate reference carries four times the current. Each FFT window's halves now agree within 0.05 LSB. See the failure notes.
     - ``settling`` row
   * - C9
     - The rsil resistor of the constant-gm generator may ring or start in a wrong state.
     - moderate
     - The start-up bench passes at both temperature ends at every corner. No loop-gain run was made.
     - ``startup`` row
   * - C10
     - The trimmed main code sits near the 32 carry, where unit mismatch is largest.
     - minor
     - Not fixed. The mismatch bench trims every sample and prints HRR1.
     - ``mismatch`` bench

Cases of the corner closure
^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A code trimmed at 27 C and 1.2 V leaves 2.2 dB of HRR1 at ss, 85 C, 1.08 V.
     - severe
     - The redesign above. The feedthrough now drifts by -4 to +8% in LSB, against 20 to 30%. The remaining misses are at 85 C and 1.08 V, where the core's 3fo falls and the tuner unit drifts with supply. Three attempts are recorded in the failure notes.
     - ``hrr1_held`` row (pending); ``held.feedthrough_*``
   * - D2
     - The doubler sits in triode at its current peak, where r collapses.
     - severe
     - Tail-less doubler with its sources on VSS.
     - ``doubler_headroom`` row at 1.08 V, -40 and 85 C
   * - D3
     - Gain misses -8 dB at ss, 85 C, 1.08 V, a point the three corners omit.
     - severe
     - The output stage gained a fourth and then a fifth gain stage, and the trim's second refinement nulls the output, which also holds the fundamental that the compressed stages make. The crossing is kept as two rows of our own, both met on the extracted core (-6.11 dB and 30.4 dB in the runs of the failure notes, attempt 3).
     - ``gain_slow_hot_low`` and ``hrr1_slow_hot_low`` rows
   * - D4
     - Tuner pairs and tails leave saturation at 1.08 V.
     - severe
     - The pairs moved to the core outputs, one Vgs below the switching gates.
     - ``tuner_headroom`` row at 1.08 V, -40 and 85 C
   * - D5
     - Phase error under mismatch reaches 4.2 deg.
     - severe
     - Shares measured by switching mismatch off block by block. The buffer's single-finger fold reference was the largest share, and it is now four fingers. The output stage's tail reference has more cells.
     - ``phase_error`` row
   * - D6
     - Extraction takes 3fo and gain away from a schematic that barely meets its rows.
     - severe
     - The drawn core was compacted and its dummies moved off the core outputs, and the output stage was redesigned against the extracted core.
     - ``core_path`` row ``s_h3``; ``gain`` and ``hrr1_trim`` rows
   * - D7
     - The drawn core couples the doubler's LO into the two core outputs unequally, so the paths' feedthroughs differ by 14% and the nominal phase error is 1.1 to 1.6 deg.
     - severe
     - The tuner's x tracks swap sides halfway along each pair row, so each output sees each gate net alike (differential coupling under 0.6 fF).
     - ``tripler.feedthrough_*_lsb`` of both paths; ``phase_error`` row
   * - D8
     - Dummy fingers at the ends of the tuner pair rows are tied to one core output, which doubles its junction area and turns the doubler's common-mode 2fo into a differential one.
     - severe
     - Every end dummy is an island of its own on VSS. LVS cannot see this, because shorted dummies are dropped.
     - ``hrr2`` row (printed); ``core_path`` row ``s_h3``
   * - D9
     - The review bench read the tuner's margin from a leg that the code leaves off.
     - moderate
     - Every leg is probed, and only the legs, and the pair sides, that path I's code selects are judged; a judged device counts while it carries a tenth of its own peak current.
     - ``review.margin_tuner_*``
   * - D10
     - A dropped via on one side of a cross-connection leaves the layout one net short.
     - severe
     - Planted as a patch of the layout script.
     - ``core_path`` fault, caught by LVS
   * - D11
     - The sign-off run takes 72 minutes, over the half hour aimed at: Magic extracts each finger as a device (1396 a path), and one held point ran 57 minutes.
     - moderate
     - Runs without mismatch simulate a copy of the extraction with each device's identical parallel fingers written once with m, which gives the same figures to every printed digit; mismatch samples keep the fingers apart, since an instance with m draws once. The small configurations run beside the tripler's, which runs ten jobs at once. Each run of a trim after its first resumes from the state that the previous one left. Two clean-clone runs with the model bench and its fault added took 38.3 and 31.9 minutes, still over the half hour: the per-finger mismatch samples are over half of its job time. Three attempts and their figures are in the failure notes. Later the mismatch samples moved to the combined netlist too, which the kit samples more widely than fingers drawn apart (failure notes, Sign-off run over the hour).
     - ``tests/test_fingers.py``; ``hrr1_trim``, ``gain`` and ``power`` figures at tt against the clean-clone run before the change
   * - D12
     - At ss with bcs passives and 1.08 V, a crossing of the specification's ranges, the doubler left saturation at -40 C and the gain missed -8 dB at 85 C (schematic, before the tuner-reference and output-stage changes).
     - severe
     - Met on the extracted core after those changes; the crossing is now a configuration of our own, signoff/tripler_bcs.toml, with the corner ss_bcs.
     - ``doubler_headroom_bcs``, ``gain_bcs_hot`` and ``hrr1_bcs_hot`` rows

Figures after the redesign
^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted core in both paths, with the bias and the output stage as schematics, from ``signoff run signoff/tripler.toml`` in the clean-clone run of .ci/run of 2026-12-24 on commit eea0186 (build/signoff/tripler). The circuit is the one of the second reading: the tuner's legs cascoded on a bias line, the two paths' output stages coupled in quadrature at G2 and G3, and the unselected legs' tail devices floated by switches on both ends. The trim's refinements null the summing node and the code of the run with the best worse path is kept, and a code step that deselects 16 unit cells or more settles two periods longer (failure notes, Settling at ff with wcs passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 85 C, 1.08 V
   * - feedthrough, path I and path Q (main-axis LSB)
     - 29.6, 29.5
     - 30.3, 30.2
     - 29.5, 29.4
     - 31.8, 31.7
   * - codes CII, CIQ, CQI, CQQ
     - -28, -2, 2, -28
     - -28, -1, 1, -28
     - -29, -1, 1, -29
     - -30, -1, 1, -30
   * - HRR1 after trim, worst of band (dB)
     - 40.8
     - 40.2
     - 31.4
     - 37.2
   * - gain, worst of band (dB)
     - -0.10
     - -4.40
     - 1.89
     - -6.45
   * - HRR2 (dB)
     - 35.1
     - 30.6
     - 37.9
     - 26.3
   * - phase error (deg)
     - 0.01
     - 0.02
     - 0.03
     - 0.01
   * - power (mW)
     - 13.39
     - 8.22
     - 20.71
     - 8.80
   * - settling (main-axis LSB)
     - 0.041
     - 0.045
     - 0.052
     - 0.042

Held code, extracted core, HRR1 worst of band (dB), with the feedthrough at the held point in brackets (main-axis LSB, path I); the trim's feedthrough at 27 C and 1.2 V is beside the process:

.. list-table::
   :header-rows: 1

   * - Point
     - 1.08 V, -40 C
     - 1.08 V, 85 C
     - 1.32 V, -40 C
     - 1.32 V, 85 C
   * - tt (trim 29.6 LSB)
     - 40.4 (29.7)
     - 31.0 (30.9)
     - 35.8 (28.7)
     - 35.9 (29.6)
   * - ss (trim 30.1 LSB)
     - 29.0 (30.3)
     - 21.2 (31.8)
     - 30.1 (29.0)
     - 36.5 (30.1)
   * - ff (trim 29.4 LSB)
     - 33.7 (29.5)
     - 35.2 (30.4)
     - 27.9 (28.8)
     - 31.3 (29.5)

Where the held fundamental comes from, at 813.5 MHz, path I: the output's 3fo over the fundamental that the summing node carries through the coupled output stages, and over the fundamental that the stages make themselves (dB, carried / made):

.. list-table::
   :header-rows: 1

   * - Point
     - 1.08 V, -40 C
     - 1.08 V, 85 C
     - 1.32 V, -40 C
     - 1.32 V, 85 C
   * - tt
     - 42.3 / 36.3
     - 32.2 / 45.7
     - 49.3 / 35.5
     - 51.5 / 38.9
   * - ss
     - 36.3 / 35.2
     - 22.2 / 45.5
     - 48.5 / 33.6
     - 38.4 / 40.1
   * - ff
     - 46.9 / 35.8
     - 40.6 / 43.0
     - 48.8 / 28.1
     - 46.6 / 31.3

Every held point meets the 15 dB row, the worst 21.2 dB at ss, 85 C, 1.08 V, above the 18 dB aimed at. There the carried part sets it (22.2 dB against 45.5 dB made): the feedthrough, in main-axis LSB, grows from 30.1 at the trim point to 31.8 there, and the core's 3fo is lowest at that point (range-crossing record). The made part, which set the held row before the output stages were coupled (failure notes, hrr1_held, attempt 5), is 28 dB or more under 3fo at every point, the least at ff, 1.32 V, -40 C.

The ten mismatch samples at tt give 0.012 to 1.23 deg of phase error (mean 0.28, standard deviation 0.35 deg, sample 7 the worst) and 37.0 to 43.2 dB of HRR1 after trim. They simulate the extraction with each device's identical fingers combined, as the runs without mismatch do; the kit's model then draws each combined device's width and length once, which makes the samples wider than with every finger drawn apart, where the same ten seeds gave 0.026 to 0.806 deg (failure notes, Sign-off run over the hour).

Worst Vds - Vdsat over the LO cycle at 1.08 V, extracted core, trimmed code, each signal device group of path I and of path I's output stage (mV), with the largest peak current per finger in an unselected tuner leg's tail in percent of a selected tail's:

.. list-table::
   :header-rows: 1

   * - Device
     - tt, -40 C
     - tt, 85 C
     - ss, -40 C
     - ss, 85 C
     - ff, -40 C
     - ff, 85 C
   * - doubler pair
     - 63
     - 89
     - 58
     - 85
     - 69
     - 90
   * - switching pair
     - 207
     - 89
     - 253
     - 138
     - 168
     - 51
   * - fold sources
     - 49
     - 52
     - 33
     - 32
     - 65
     - 69
   * - common-gate pair
     - 162
     - 149
     - 172
     - 155
     - 152
     - 136
   * - tuner pairs
     - 317
     - 228
     - 370
     - 285
     - 265
     - 177
   * - tuner cascodes
     - -30
     - -21
     - -30
     - -19
     - -24
     - -18
   * - tuner tails
     - -26
     - -51
     - -26
     - -51
     - -25
     - -51
   * - sink
     - 392
     - 296
     - 441
     - 349
     - 345
     - 254
   * - gain-stage pairs
     - 132
     - 210
     - 229
     - 285
     - 28
     - 132
   * - gain-stage tails
     - 55
     - 11
     - 61
     - 13
     - 50
     - 7
   * - coupler pairs
     - 338
     - 290
     - 394
     - 345
     - 282
     - 241
   * - output pair
     - 15
     - 53
     - 143
     - 155
     - -114
     - -64
   * - output tail
     - 99
     - 31
     - 99
     - 33
     - 102
     - 31
   * - off-leg share (%)
     - 0.15
     - 0.15
     - 0.22
     - 0.16
     - 0.19
     - 0.14

Every group that has a row meets it. Against the plan's 50 mV, these keep less, and why:

- Fold sources, 32 and 33 mV at ss. The common-gate bias sets the fold node, which shares the room at 1.08 V between the fold sources and the switching pair under them; the switching pair keeps only 51 mV at ff, 85 C, so lowering the fold node for the fold sources takes it from the switching pair. The ``fold_headroom`` row holds them at 0 mV or more.
- Gain-stage tails, 7 to 13 mV at 85 C, and output tail, 31 to 33 mV at 85 C. The stage's load drops are set by the gain row at ss, 85 C, 1.08 V (-6.45 dB against -8 dB), and the tails' Vdsat is 0.13 to 0.15 V in weak inversion, which width does not lower (failure notes, Output-stage tails at 85 C and 1.08 V). The ``gain_tail_headroom`` and ``output_tail_headroom`` rows hold them at 0 mV or more.
- Gain-stage pairs, 28 mV at ff, -40 C. The bench prints the group's worst over its ten pairs, and which stage's pair it is was not run down.
- Tuner cascodes (-30 to -18 mV) and tuner tails (-51 to -25 mV) sit inside triode at 1.08 V by choice: the pairs' common source leaves 200 to 280 mV under them, and the reference sees the same drops, so the leg-to-reference ratio holds (second reading of the changed plan, R6).
- Output pair, -114 and -64 mV at ff, and 15 mV at tt, -40 C. The pair steers its 1.0 mA tail between two 780 ohm loads (circuit/out_stage.sp), so at the swing's trough one drain falls by up to 0.78 V, which at 1.08 V takes it under the pair's Vdsat for part of the cycle. Why ff alone goes under was not run down. It is not a row: the conversion gain and HRR1 are read at that output, 1.89 dB and 31.4 dB at ff_hot, and the review bench does not measure them at ff, 1.08 V.

The off-leg share is 0.14 to 0.22% at every point, against the 1% aimed at (failure notes, Current in unselected tuner legs). At ss with bcs passives and 1.08 V (signoff/tripler_bcs.toml, the same run) the doubler keeps 17.2 mV at -40 C and 41.5 mV at 85 C, and at 85 C the gain is -7.20 dB and HRR1 38.8 dB.

Cases of the model and the views
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The model's first cut trimmed its two paths apart at tt (-32 and 8 against -25 and 1), with 6.0 deg of phase error, because it took the output stage's own fundamental from the differential 2fo.
     - severe
     - The stage's block run drives the summing node's common-mode 2fo and 4fo too, and the made fundamental is per volt of common-mode 2fo (failure notes, Model's own fundamental tied to the differential 2fo). Case V4 later traced that fundamental to 2 x 3fo - 5fo.
     - ``model_gain`` row; ``model_hrr1_trim`` row
   * - V2
     - A dead output on both the model and the transistors gives the same failing gain, so a gain difference of zero would pass the model row.
     - severe
     - A dead path on either side gives a failing gain error of 100 dB.
     - ``tests/test_model.py``
   * - V3
     - The output stage's tail reference resistor written 286 um long for 28.6 um starves every tail of the stage, and its gain from the summing node collapses, which a model figure must show.
     - severe
     - Planted as a patch of circuit/out_stage.sp. The model is fitted from that stage, and its own trim then fails the row.
     - ``model_hrr1_trim`` row, fault of signoff/tripler.toml
   * - V4
     - The model's own code is 4 to 9 LSB off the transistors' on the second axis, so the transistors at the model's code give only 20.7, 16.2 and 22.1 dB of HRR1 at tt, ss_cold and ff_hot (clean-clone run, extracted core).
     - moderate
     - The model bench trims the transistors first and fits about their code: the tuner's vectors one LSB above and below it on each axis, the held code's harmonics at seven LO levels, and the output stage driven with the held code's whole summing-node waveform, whose own fundamental follows 2 x 3fo - 5fo. The model's code now lands within 1 LSB of the transistors' on each axis at every corner (main and second axis 0 and 1 LSB at tt and ss_cold, 1 and 1 LSB at ff_hot), where the transistors give 37.6, 36.2 and 30.8 dB against 42.1, 41.3 and 31.7 dB at their own code (model bench in the clean-clone run of .ci/run of 2026-12-24 on commit eea0186, model against extracted core; failure notes, Model's code off the transistors' on the second axis).
     - ``model_code_hrr1`` row; ``model.code_error_main_lsb``, ``model.code_error_second_lsb`` and ``model.level_fund_error_db``, printed by the model bench
   * - V5
     - In the phase-noise decks the frozen LO did not reach the gates, which the LO reaches only through coupling capacitors, so .noise saw a tripler at rest.
     - severe
     - Every net is held at its transient voltage through 1 H to a source, so the operating point is the transient's instant while the inductors stay open at 3fo.
     - ``tests/test_phase_noise.py``; doc/phase-noise.md
   * - V6
     - With the code trimmed at 0 dBm and held, the model's HRR1 falls under 25 dB 6, 4 and 6 dB below that level at tt, ss_cold and ff_hot, and 6 dB above it at ss_cold, where the gain also falls under -8 dB from +5 dBm, while it holds to +6 dBm at tt and ff_hot (make sweep-pin of 2026-12-24, model fitted about the extracted core's trimmed code, cascoded tuner, coupled output stage and the longer settle after large code steps).
     - moderate
     - The specification holds its rows at 0 dBm, and the trim is a procedure of use at the LO level of use; the datasheet's trim section and the sweep record say so. The feedthrough and the tuner's vector follow the LO level by different laws. The datasheet's level table names the swept levels that lie within the model's measured accuracy (case V4).
     - doc/sweep-pin.md (make sweep-pin), model

Second reading of the changed plan
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Two changes were read before they were built into the product: the tuner legs cascoded on a bias line with a twin cascode on the tail reference, and the two paths' output stages coupled in quadrature at G2 and G3. One reviewer read the specification, the plan, this note, the failure notes, a description of both changes and the netlists, and ran block decks of the two coupled output stages driven by a summing-node waveform from a whole-tripler run (schematic). The table keeps the faults and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The model bench's stage block run writes out_stage with its old ports, so ngspice stops, and a lone stage with the coupler inputs tied off gives 1.5 to 2.5 dB less 3fo than the coupled pair, more than the model_gain limit.
     - severe
     - The stage's block run drives both paths' stages, coupled as in the tripler, with path Q's drive a quarter period later.
     - ``model_gain`` row at every corner
   * - R2
     - The new headroom rows fail at 85 C and 1.08 V: stage 3 tail -42 mV, stage 4 tail -24 mV and output tail -25 mV at ff (block run).
     - severe
     - Stages 3 and 4 run on one tail a pair, since the couplers now reject the fundamental there, the load drops of stages 0 to 4 fell by 7 to 15%, and the output tail runs at 1.05 mA.
     - ``gain_tail_headroom``, ``output_tail_headroom`` rows
   * - R3
     - The 15 fF route estimate on the coupled nets costs about 1 dB of 3fo per 10 fF, which moves the gain at ss, 85 C, 1.08 V towards -7 dB.
     - moderate
     - The route is estimated at 50 um (10 fF), as the summing-node route is, and the stages 3 and 4 tails and load drops were set with it. The gain at the crossing is a row.
     - ``gain_slow_hot_low`` row
   * - R4
     - Each path's output now follows the other path's summing node about twice as strongly as its own, so the output-referred refinement, the choice of the best code path by path and the held split solve the wrong system (76 of 200 trims of a linear model of the coupled stages ended more than 1 dB under the best run).
     - moderate
     - The refinements null the summing node, the code of the run with the best worse path is kept whole, and the held split steps one path at a time and solves the coupled outputs.
     - ``tests/test_bench.py``, ``tests/test_solve.py``; ``hrr1_trim`` row
   * - R5
     - With the LO applied Q-leading, the couplers work against 3fo and the output falls, so the tripler reads as dead.
     - moderate
     - The LO sequence is a requirement of the IP, stated in the port table and the datasheet.
     - README, Ports
   * - R6
     - The leg cascodes sit 36 to 50 mV and the tails 23 to 52 mV inside triode at 1.08 V, because the pairs' common source leaves 200 to 280 mV for them, and no bias line fixes that.
     - moderate
     - Kept. The reference sees the same drops, so the leg-to-reference ratio holds within 0.978 to 1.010 over process, supply and temperature. The review bench prints the cascodes' margin beside the tails'.
     - ``review.margin_tuner_cascode_mv``, ``review.margin_tuner_tail_mv``
   * - R7
     - The extracted core grows from 1396 to about 1680 transistors a path, which lengthens the mismatch samples.
     - minor
     - The clean-clone run of .ci/run took about 95 minutes with every finger of the mismatch samples simulated. Mismatch samples now simulate the combined fingers, as the kit samples a device with m, the held points of a process share one trim, and the model bench runs its level runs side by side; the clean-clone run on commit eea0186 took 41.0 minutes (failure notes, Sign-off run over the hour).
     - CI run time
