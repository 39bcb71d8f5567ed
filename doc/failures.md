# Design failures

Each entry is a failure met while the tripler was brought up, with its cause and the fix. Figures name the run that showed them. All are schematic runs unless the entry says otherwise.

## LO started at its peak

The first whole-tripler transients showed a 160 mV differential DC offset and a 2fo tone only 14 dB below 3fo on path I, and a 3 deg phase error at ss_cold. Path Q was clean.

- Cause: the bench's sine sources started at t = 0 with their full value, and LO_I starts at its peak. The operating point charged every coupling capacitor on the LO_I pins to that peak, so the gates carried a 0.316 V DC error that decayed with the gate-bias time constants (10 to 14 ns). The FFT windows saw the decay, and the trim solved against it.
- Fix: the bench raises the LO amplitude from zero over three periods with a raised cosine, starting from the operating point. Offset and 2fo fell to the noise, HRR2 went from 13 dB to 51 dB and the phase error from 3 deg to 0.25 deg (`make typ` and `signoff sim signoff/tripler.toml tripler --corner ss_cold`).

## Refinement held back by the rounding bound

At tt, path I kept a verified code whose residual at the summing node was one LSB (HRR1 15.7 dB at the output), because the residual was just under the rounding bound of half an LSB on each axis.

- Cause: the bound is the worst case of both axes rounding the wrong way, so a code one LSB off on one axis can sit inside it.
- Fix: each refinement solves again around the verified code with the same basis, and tries the new code whenever the solve rounds to a change. The bound only decides when a solve that rounds to no change ends the search.

## Trim resolution lost at the summing node

After trim, HRR1 reached only 15.5 to 22 dB at the output (`signoff sim signoff/tripler.toml tripler` at tt, ss_cold and ff_hot, first cut).

- Cause: with R_S at 2 kohm the summing node was capacitive at both fo and 3fo (pole near 0.4 GHz), so it raised the fundamental three times against 3fo, and the output stage's own roll-off added about 6 dB. One main-axis LSB sat only 22 dB below 3fo at the summing node and 16 dB below it at the output, so rounding alone left HRR1 near 16 to 22 dB.
- Fix: R_S fell to 450 ohm, which puts the summing-node pole near 2 GHz. The output stage's input coupling (90 fF into 1.3 kohm) and its split, capacitor-joined tails make high passes that favour 3fo. One LSB now sits 31 dB below the output 3fo at tt, and HRR1 after trim is 25.2 to 34.3 dB over the corners (`make corners`).

## Gain collapse at ss_cold

The first cut gave -15.6 dB of conversion gain at ss_cold against the -8 dB limit, and -5.2 dB at tt (`signoff sim signoff/tripler.toml tripler --corner ss_cold`).

- Cause: the constant-gm bias falls to 6 uA at ss_cold (10 uA at tt), so the core's 3fo at the summing node fell 4.7 dB and the output stage's gain from the summing node fell from 13.8 dB to 6.8 dB, because its gain stages and limiter tail run from the same bias.
- Fix: the output stage has three gain stages and an output pair, and all its tails follow (VDD - Vgs) over rppd, enabled by IB_OUT. The gain is now -7.2 dB at ss_cold and -1.6 dB at tt, and the tripler draws 13.5 mW at tt (`make corners`).

## Code steps kick the tuner's tail gate

In the trim's basis transient the supply current dipped by 0.5 mA after each code step and recovered over several LO periods, so the basis vectors carried a settling error.

- Cause: each steered leg's tail node jumped between the dump level near VSS and the pair's source level, and the tail devices' gate-drain capacitance kicked the shared tail gate, which only a 10 uA diode restores.
- Fix: the dump current passes through a third copy of the pair, so the tail node stays at the pair's source level in every state. After a step of 8 LSB the tuner settles to 0.012 LSB in five LO periods at tt and ss_cold (block bench of the tuner).

## Fold sources out of saturation at ss_cold

With the real bias currents (6 uA at ss_cold) the buffer's fold sources sat 20 to 25 mV inside triode at ss_cold, in a block bench of the core and buffer.

- Cause: the triode device of the cascode bias tracked the fold's Vdsat too weakly at the low current.
- Fix: the cascode-bias diode runs at over three times the common-gate pair's density, which lowers the input nodes. The fold sources now keep +17 mV at ss_cold with the LO applied (`make review`), and the common-gate pair shrank from 150 um to 102 um, taking 26 fF off each summing node.

## Held code drifts with temperature (hrr1_held, attempt 1)

With the code trimmed at 27 C and 1.2 V, HRR1 is 2.2 to 18.1 dB over -40 and 85 C at 1.08 and 1.32 V, against 15 dB, and 8 of the 12 points miss (`signoff sim signoff/tripler.toml held`). The worst points are at 85 C and 1.08 V.

- Cause: the feedthrough measured in tuner LSB moves by 20 to 30% over temperature and supply (39.2 LSB at 27 C and 1.2 V in ff, 50.8 LSB at 85 C and 1.08 V). The tuner's soft-switched pairs and the core's conduction angle do not follow one law, and at 85 C and 1.08 V the doubler is deep in triode (r falls to 0.13).
- Not fixed yet. The row stays pending.

## Phase error under mismatch (phase_error, attempt 1)

Nominal phase error is under 0.25 deg, but two of the ten mismatch samples exceed 3 deg, with 4.2 deg worst (`make mc`).

- Cause not yet found. In the worst sample 2.6 deg is already present at the summing nodes and the output stage adds 1.6 deg. HRR2 falls to 26 to 34 dB in the mismatch set, so mismatch makes a differential 2fo that the nominal circuit lacks.
- Not fixed yet. The row stays pending.

## Phase error under mismatch (phase_error, attempt 2)

The redesigned core and tuner (025dbae) give 0.44 to 3.56 deg over the ten mismatch samples at tt on the schematic, and sample 7 misses the 3 deg limit (`signoff sim signoff/tripler.toml mismatch --corner tt -j 3 --out build/mc`).

We split sample 7 by rerunning its trim and measurement with the mismatch of chosen devices switched off (mm_ok=0), each with a twin on node 0 that keeps its draws, so every other device sees exactly the numbers of the signoff run. The diagnostic drives lotrim.bench.Trim on the sample's own netlist and header. The figures are signed, positive where Q leads I by more than 90 deg at 3fo. The nominal circuit gives about -0.2 deg at the summing node and 0.0 deg at the output.

| Mismatch kept in | Summing node (deg) | Output (deg) |
|---|---|---|
| every block | +2.27 | +3.56 |
| every block but out_stage | +2.15 | +2.39 |
| cur_buf | +2.28 | +2.52 |
| cur_buf fold reference (XMFR, XMFC) | +1.39 | +1.66 |
| vec_tuner | +0.68 | +0.94 |
| tripler_core | -0.90 | -0.59 |
| bias_cgm | -0.34 | -0.10 |
| out_stage | -0.08 | +1.23 |

- The trim has no share. The second-axis codes are -2 on path I and +2 on path Q in all ten samples, which turn both paths' 3fo alike. Forcing them to one rotation leaves sample 7 at 3.56 deg, and both at zero gives 3.38 deg.
- Cause: the largest share is the buffer's fold current. Each path's 80:1 fold mirror starts from one 3 um finger at L = 0.13 um, and the kit's model gives a 0.13 um device about 2% current spread from its length alone, whatever its width. We have not measured why the buffer's phase follows the fold current so closely. The likely reason is that the common-gate pair nearly starves at the core's current peak.
- Cause, output stage: without its mismatch the ten samples give 0.09 to 2.39 deg, so it added up to 1.9 deg (sample 9). At fixed codes and nominal models, path I's output phase moves by -0.68 deg for 2% less current in every tail of the path, -0.59 deg for +2% on the first load resistor, -0.40 deg for +2% on the gate resistors and 0.12 to 0.23 deg per pair for 2 nm of gate length. Every tail of a path mirrors one four-cell reference (XNT), and the gate resistors were 0.5 um wide with 1.7% spread.
- Fix in out_stage: XNT has 16 cells and the reference runs at 0.19 mA, and the gate resistors are 2 um wide at the same 1.3 kohm. The device count is unchanged, so every other block keeps its draws. The samples now give 0.22 to 3.75 deg (`signoff sim signoff/tripler.toml mismatch --corner tt -j 3 --out build/mc_after`). Against the run without output-stage mismatch, the stage's share fell from 0.78 to 0.56 deg rms over the ten samples, falling in five and rising in five. Sample 9 went from 2.36 to 1.24 deg. Sample 7 rose to 3.75 deg, because its output-stage share comes from the gain pairs (+0.47 deg) and the gate-bias replica (+0.36 deg), which the change leaves alone.
- At tt the tripler bench gives HRR1 30.56 dB before and 30.48 dB after, gain -3.98 dB and -4.10 dB, and power 11.39 mW and 11.76 mW (`signoff sim signoff/tripler.toml tripler --corner tt`). The start-up bench at tt gives 32 ns. The other corners were not run.
- Not fixed yet. Sample 7 keeps 2.39 deg with no output-stage mismatch at all, so out_stage alone cannot meet the row. We propose fold reference and fold sources in cur_buf at L = 0.26 um or longer, with the reference as several fingers and more fold current over the core's peak. That change has not been simulated, because cur_buf is being drawn. Longer gain pairs and a larger gate-bias replica in out_stage have not been tried either. The row stays pending.

## Tuner pairs in triode at 1.08 V (tuner_headroom, attempt 1)

With the LO divided to 0.155 V per pin, the conducting tuner pairs still enter triode near the LO peaks at 1.08 V: -98 mV at ss_cold and -86 mV at ff, 85 C (`make review`).

- Cause: the pair's source sits about 0.25 V below VDD and its drain at the summing node (0.57 V at ss_cold), which leaves too little for the pair's Vdsat plus the LO swing at 1.08 V.
- Not fixed yet. The project's own tuner_headroom row stays pending.

## Held code drifts with temperature (hrr1_held, attempt 2)

The core and tuner were redesigned so that the feedthrough and the tuner's unit share one device law: a tail-less class-B doubler, tuner legs on the core's own switching gates at the core outputs, and a tuner unit set by a replica of the doubler (025dbae). On the schematic, 10 of the 12 held points meet 15 dB, against 4 of 12 before (`signoff sim signoff/tripler.toml held review -j 3 --out build/h4`).

| Point | Feedthrough, trim to held (LSB) | HRR1 held (dB) | Gain (dB) |
|---|---|---|---|
| tt, -40 C, 1.08 V | 30.7 to 33.0 | 20.7 | -4.9 |
| tt, 85 C, 1.08 V | 30.7 to 32.3 | 14.6 | -10.3 |
| ss, -40 C, 1.08 V | 31.8 to 34.5 | 16.3 | -6.0 |
| ss, 85 C, 1.08 V | 31.8 to 33.7 | 8.2 | -11.2 |
| ff, 85 C, 1.08 V | 30.0 to 31.3 | 18.7 | -9.5 |
| every point at 1.32 V | | 17.6 to 32.9 | |

- The feedthrough in LSB now moves by -4 to +8% and its angle by about 1 deg, against 20 to 30% before.
- Cause of the remaining misses: at 85 C and 1.08 V the core's 3fo falls 4.3 dB against -40 C, because the class-B doubler's current follows mobility at a fixed LO amplitude, and the output stage loses its fundamental rejection at 1.08 V. At ss, 85 C, 1.08 V the output stage passes the fundamental and 3fo with equal gain.
- Not fixed by this attempt. The row stays pending.

## Supply drift of the tuner unit (hrr1_held, attempt 3)

From 1.08 to 1.32 V at tt and 27 C the feedthrough falls from 32.5 to 29.3 LSB. Mean currents in the basis run (schematic) show why: the doubler's current rises 12.6%, the replica's 14.7%, and the 32-unit tail's 25.7%, because the tail's Vds follows VDD while its reference sits at its own Vgs. We tried four changes, each in a basis run at 1.08 and 1.32 V (a scratch driver around `lotrim.bench.Trim.basis_run`):

| Change | Feedthrough at 1.08 V / 1.32 V (LSB) | Ratio |
|---|---|---|
| as built | 32.50 / 29.31 | 1.109 |
| replica cascoded by a copy of the switching pair | 33.63 / 30.06 | 1.119 |
| tuner tails and reference at L = 1 um | 31.86 / 28.73 | 1.109 |
| tails and reference three times wider | 30.24 / 26.57 | 1.138 |
| reference drain lowered 80 mV by a series resistor | 31.53 / 28.37 | 1.111 |

- None moved the supply drift, so none was kept. The tail current per unit rises 7 to 12% over the supply range in every variant, which points at the tail's output conductance at the pair-source level rather than at the reference.
- The row stays pending with its best figure.

## Tuner pairs in triode at 1.08 V (tuner_headroom, attempt 2)

The redesign moved the tuner pairs to the core outputs, where their sources sit one Vgs below the switching gates. The review bench gives +189 mV at tt, 85 C, 1.08 V and +329 mV at ss, -40 C, 1.08 V for the pairs, and +39 to +50 mV for the tails, on the schematic (`build/h4`). The row is met.

## Review bench judged an unselected leg

At 1.32 V the tuner's margins read -17 mV for the pairs and -181 mV for the tails. The trimmed main code there was 29, so the 32-unit leg that the bench probed was off, and its leakage counted as conduction.

- Cause: the bench probed only the largest leg and compared each device with its own peak current.
- Fix: every leg is probed, and a device whose peak current per finger is under a tenth of its group's is left out. The tuner then reads +262 mV (pairs) and +215 mV (tails) at tt, 1.32 V.
- That test still failed at ff, -40 C, 1.08 V: the tails read -155 mV (-145 at ss with bcs passives) from unselected legs whose tails sit at VSS (Vds under 10 mV) yet carry 0.03 to 0.7 uA a finger on average and up to 1.2 uA at peak, which is 13% of a selected leg's peak per finger. Now the bench judges the legs that path I's code selects, and for a pair the side that its sign selects, as the select logic does; the current test only picks the instants at which a judged device conducts.

## 3fo lost to the drawn core's wiring

The first drawing of core_path gave 25 mV of 3fo at the summing node against 56 mV on the schematic (`signoff run signoff/core_path.toml`). Each core output carried 265 fF of wiring, 75 fF of it to the other output, from the tuner's long pair rows.

- Fix: the core and buffer were placed over the middle of the tuner, the two outputs on opposite sides of the tuner rows, and long parallel tracks spaced apart. The extracted 3fo rose to 32 mV, and each output now carries 184 fF with 19 fF between them.
- Not fixed in full. With all wiring on the outputs removed the figure is only 40 mV, so most of what is left is coupling inside the wide fold, common-gate and switching devices. The output stage was redesigned for the extracted core instead.

## Phase error under mismatch (phase_error, attempt 3)

The fold reference became four separate fingers, and the bias block's fold outputs four units, so the two paths' fold currents no longer rest on one short device. On the schematic the ten samples give 0.05 to 2.29 deg, and the row is met (`signoff sim signoff/tripler.toml mismatch --corner tt --schematic -j 3 --out build/mc2`). Note that the added devices change every sample's random draws.

## Gain lost on the extracted core

With the extracted core_path the summing node carries less 3fo than on the schematic, and the old output stage gave -7.57 dB at tt, -9.41 dB at ss_cold and -7.91 dB at ff_hot (`signoff sim signoff/tripler.toml tripler --corner tt,ss_cold,ff_hot -j 3 --out build/ext_before`). HRR1 was 27.6, 23.9 and 30.9 dB and the tripler drew 11.75 mW at tt. All figures in this entry are on the extracted core with the schematic out_stage and bias.

- Cause: the gain stages are capacitive at 3fo. Each load sees the next pair's gate and the Cgd cancelling caps, so wide pairs lose more at 3fo than their gm gives back, and the output pair's 28 um gates loaded the last stage most. At ss_cold the output pair's tail current also sets the 3fo swing, so the stage is in soft compression there. The split-tail corners fall with gm at ss, which left almost no fundamental rejection in the stage at ss_cold (0.7 dB in a block bench of out_stage alone).
- Fix in out_stage: a fourth split-tail gain stage, narrower pairs at 22 to 26 uA/um, a 20 um output pair, split-tail caps cut to 60 to 95 fF for rejection at ss, load resistors 2 um wide, and XNT and every tail drawn with two fingers per cell (about 20 mV more tail headroom at 85 C and 1.08 V in the block bench). The output tail stays at 1.4 mA with a 670 ohm load.
- Result (`--out build/ext_final`): gain -2.97 dB at tt, -5.93 dB at ss_cold and -3.03 dB at ff_hot, HRR1 31.6, 28.9 and 34.4 dB, and 12.72 mW at tt. HRR2 rose by 1.8 to 2.3 dB because the stage now rejects 2fo more as well.
- At ss, 85 C and 1.08 V the gain is -11.05 dB and HRR1 18.8 dB (`--corner ss_cold --at temp=85 --out build/ext_ss_hot`), so the gain row would fail there. The summing node carries only 14.5 mV of 3fo at that point against 25 mV at ss_cold, and the output stage gives 22 dB from the summing node. We did not run the old stage at this point. Its block-bench gain there is 4 dB lower.
- Mismatch at tt on the schematic gives 0.19 to 2.73 deg over the ten samples (`signoff sim signoff/tripler.toml mismatch --corner tt --schematic -j 2 --out build/mc_final`), against 2.29 deg worst before. The added devices shift the random draws of every later block, so the samples are not the same as before. A block Monte Carlo of out_stage alone (200 seeds, phase at 3fo from the summing node to the output) gives 0.73 deg rms between two paths, against 0.64 deg for the old stage. The loads fell from 0.33 to 0.25 deg and the pairs stayed at 0.36 deg, while the reference and tails rose from 0.36 to 0.43 deg, because the stage's phase now moves 0.30 deg per percent of tail current against 0.22 deg.
- The review bench at ff, 85 C and 1.08 V gives margin_gain_tail_mv -38.8 and margin_output_tail_mv -30.1, against -48.1 and -63.4 for the old stage on the same extracted core (`signoff sim signoff/tripler.toml review --corner ff_hot --at vdd=1.08 -j 1 --out build/review_hot`). The output pair fell from 305 to 101 mV there, and it sits at -0.7 mV at ff, -40 C and 1.08 V. At ss, 85 C and 1.08 V the tails give -23.6 and -22.9 mV (`--out build/review_sshot`).
- Not fixed: the gain at ss, 85 C and 1.08 V, and the larger tail share of the phase error. Longer tails and XNT at the same W/L would quarter their mismatch. That change moves the split-tail corners and has not been run.

## Held run over its time limit on the extracted core

In `signoff run signoff/tripler.toml -j 6` the held point at ss, 85 C, 1.32 V was stopped at the bench's 30-minute limit and gave no figure. One transient of the extracted tripler took up to 12 minutes there while the machine also ran the crossings, and a held run makes five or six.

- Cause: the extracted core has every finger as its own device (about 1400 per path against 230 on the schematic), so a transient runs four to five times longer.
- Fix: the command benches may take 90 minutes a run. The sign-off run as a whole now takes about an hour on 8 cores, over the half hour aimed at.

## Gain at ss, 85 C, 1.08 V (gain_slow_hot_low, attempt 2)

Attempt 1 is the fourth gain stage in "Gain lost on the extracted core", which left -9.89 dB at this crossing. Attempt 2 added a fifth split-tail gain stage to out_stage, a copy of the fourth (8 um pairs, 120 um tails, 60 fF split cap, 2.1 kohm loads, about 0.86 mW more at tt), with the output pair after it. It was run on the extracted core with `signoff sim signoff/tripler.toml tripler --corner ss_cold --at temp=85 -j 1` and again at -40 C.

- At ss, 85 C, 1.08 V the gain rose to -5.35 dB, which meets the row. HRR1 stayed at 23.4 dB worst of band (28.8, 26.0 and 23.4 dB at 800, 813.5 and 827 MHz), so hrr1_slow_hot_low still misses.
- At ss_cold the gain rose from -5.3 to -2.92 dB, but HRR1 after trim fell from 27.2 to 23.7 dB, under the hrr1_trim limit of 25 dB.
- Cause, not yet confirmed by a run: the larger 3fo swing pushes the last stages into compression, and their third-order products (2 x 2fo - 3fo) put fundamental at the output that the trim, which solves on the summing node, cannot see.
- Not adopted: a change that trades a met hrr1_trim at ss_cold for the gain at the crossing makes the product worse. out_stage stays at four gain stages.

## Trim solved on the output (hrr1_slow_hot_low, attempt 1)

The basis and the refinements were moved from the summing node to the output's fundamental, in case the output stage mixes 2fo and 3fo down to fo where the summing-node trim cannot see it. Run at ss, 85 C, 1.08 V on the extracted core (`signoff sim signoff/tripler.toml tripler --corner ss_cold --at temp=85 -j 1`).

- The output stage compresses under the raw feedthrough: the output's fundamental rose only 3.8 times the summing node's for the main-axis step, against 6.1 times at code zero and 7.2 times near the null. The solve overshot, and after the verify and one refinement the summing node still held 15 mV of fundamental (output HRR1 5.9 dB). The run was stopped there.
- The same runs show no fundamental made in the output stage: across three codes the output's fundamental was the summing node's times 6.1 to 7.2 at 131 to 135 deg, so the summing node is the right place to solve.
- Not adopted. The trim solves at the summing node as before.

## Trim measured before the tuner's unit settled

At ss, 85 C, 1.08 V the trim's refinements moved the code by several LSB from one run to the next, and HRR1 at the trim frequency stayed near 26 dB where rounding alone leaves about 30 dB. A run at one refinement's code, held for 40 LO periods instead of 18 (extracted core, a copy of the bench's deck), showed the summing node's fundamental still moving at the end of the bench's window: the 8-period window after 10 periods of settling read -14.0 + 6.1j mV against -8.46 + 1.07j mV settled, 4.0 main-axis LSB off. Stepping the code from zero after the LO had run for 8 periods gave the same slow path, so the cause was not the code step.

- Cause: the tuner's unit follows the doubler's mean current, which rises as the LO arrives. Two nodes followed it slowly: the replica mirror, whose 0.5 pF filter capacitor gave about 5 ns against the PMOS diode, and the tail gate NB, where a three-cell reference diode at 25 uA drove the gates of all 126 tail cells. With the capacitor removed, the tail gate alone still settled with about 4 LO periods at this corner.
- Fix: the mirror has no filter capacitor, and its output and the tail-gate reference carry four times the current (XRO 8 fingers, XREF 12 cells), about 0.17 mW more at tt. The 2fo ripple on NB is 2 mV and the settled vector is unchanged (-8.48 + 0.98j mV at the same code). The settled point is reached within 12 periods. The bench now settles 12 periods after the LO starts and reads two-period halves of a 4-period window, and the `settling` row holds the drift between the halves under 0.1 LSB.
- Result (`signoff sim signoff/tripler.toml tripler -j 4`, extracted core): drift 0.038 to 0.046 LSB; HRR1 after trim 33.2 dB at tt, 31.1 dB at ss_cold and 36.1 dB at ff_hot (31.2, 27.2 and 35.0 dB before); 26.2 dB at ss, 85 C, 1.08 V, which now meets hrr1_slow_hot_low (23.4 dB before); gain there -10.35 dB (-9.89 dB before); 12.88 mW at tt.

## Fundamental made in the output stage

With a fifth gain stage in out_stage, HRR1 after trim fell at every corner although the summing node was nulled as well as before. At ss_cold, at the same code and the same summing-node residual (0.89 mV), the output carried 21.1 mV of fundamental with a 2/3-current fifth stage against 8.5 mV with four stages, where the stage's gain at fo predicted 3.3 mV and 5.1 mV (`signoff sim signoff/tripler.toml tripler -j 4`, extracted core, trim and verify tables).

- Cause: the late stages compress on 3fo, and with 2fo 23 dB under 3fo they make fundamental of their own (2 x 2fo - 3fo, and the tails' common mode mixing 3fo with 2fo). The summing-node trim cannot see it. Solving on the output alone fails (attempt 1 under hrr1_slow_hot_low), because the stage compresses under the basis run's large fundamental.
- Fix: the first refinement still nulls the summing node. The second takes the two latest runs, both near the null, to learn the stage's gain at fo and the fundamental it makes (output = gain x summing node + made), and moves the summing node to the residual that nulls the output. It costs no transient.
- Result, same runs with this refinement: the 2/3-current stage went from 25.2 to 35.5 dB worst of the three corners, and the full fifth stage from 25.9 to 33.1 dB.

## Gain at ss, 85 C, 1.08 V (gain_slow_hot_low, attempt 3)

Attempt 2 was judged with the unsettled bench above; its HRR1 drop at ss_cold came from the fundamental made in the output stage. With the settled bench and the output-referred refinement, four variants of the fifth stage were run on the extracted core at tt, ss_cold, ff_hot and the crossing (`signoff sim signoff/tripler.toml tripler -j 4`):

| Fifth stage, output pair | HRR1 after trim, worst corner (dB) | Gain at ss_cold (dB) | Gain at the crossing (dB) | HRR1 at the crossing (dB) | Power at tt (mW) |
|---|---|---|---|---|---|
| none, 1.4 mA (four stages, summing-node trim) | 31.1 | -5.39 | -10.35 | 26.2 | 12.88 |
| 0.18 mA tails, 1.4 mA | 33.1 | -2.91 | -5.69 | 30.7 | 13.87 |
| 0.12 mA tails, 1.4 mA | 35.5 | -4.16 | -7.32 | 28.8 | 13.51 |
| 0.14 mA tails, 1.4 mA | 32.5 | -3.50 | -6.49 | 29.7 | 13.66 |
| 0.18 mA tails, 1.2 mA with a 780 ohm load | 29.0 | -3.53 | -6.11 | 30.4 | 13.45 |

- Adopted: the full fifth stage with the output pair at 1.2 mA (last row). It keeps 1.9 dB over the gain limit at the crossing and 4 dB over the HRR1 limit at every corner. Power misses the 13 mW aim of the corner closure by 0.45 mW and meets the 14 mW limit.
- With the settled bench, the output-referred refinement and this output stage, the ten mismatch samples at tt give 0.32 to 2.49 deg of phase error (4.04 deg worst before), so the phase_error row is met, and the held row's worst point rose from 9.96 to 13.1 dB (`signoff run signoff/tripler.toml` in the clean-clone run of .ci/run). The added devices change every sample's random draws, so the samples are not the same as before.

## Sign-off run over its half hour

The clean-clone run of .ci/run took 72 minutes, against the 30 that the work aims at. Its longest job, the held point at ss, -40 C, 1.08 V, took 57 minutes: each of its held transients took 14 to 16 minutes there, against 1 to 3 at the other points, on the same number of time points.

- Cause: Magic extracts every finger of core_path as a device of its own, 1396 transistors a path against 275 distinct ones, and each is a PSP evaluation at every Newton step.
- Fix: runs whose model cards draw no mismatch simulate a copy of signoff's netlist in which the fingers that join the same four nets with the same width, length and junctions are one instance with m (lotrim.fingers); the kit's model scales every current and charge by m. On the extracted core at tt the tripler bench gives the same figures to every printed digit (HRR1 30.1678 dB, gain 0.297975 dB, power 13.4524 mW, as in the clean-clone run) and the held point at ss, -40 C, 1.08 V the same 20.8199 dB, in 4.5 minutes against 57 (`signoff sim signoff/tripler.toml tripler --corner tt` and `... held --corner ss_cold --at temp=-40 --at vdd=1.08`).
- Outcome: the clean-clone run of .ci/run took 38.7 minutes with the change, and 36.2 minutes once the tripler's configuration ran ten jobs at once (224 CPU-minutes). The ten mismatch samples, which simulate every finger, take 14 to 18 minutes each under that load and 57% of the job time. The half hour is not reached; the run's figures are the same as before to every printed digit, and so are the ten samples (0.32 to 2.49 deg).
- Not taken: combining in mismatch samples too. The kit's model draws once for an instance with m, so combined fingers share their width and length draws where Magic's fingers draw apart. With that netlist the ten samples gave 0.43 to 4.81 deg of phase error (sample 9 the worst; with the width and length draws set to zero it gives 1.6 deg), against 0.32 to 2.49 deg with the fingers apart. The mismatch samples keep signoff's netlist as it is; a device whose fingers vary together, as one schematic device's length does in the kit's model, would take the phase error over its limit in that sample.

## Model's own fundamental tied to the differential 2fo

The first cut of the Verilog-A model trimmed its two paths apart at tt: -32 and 8 on path I but -25 and 1 on path Q, where the paths are the same circuit. Its phase error was 6.0 deg against 1.8 deg on the transistors at that code (`signoff sim signoff/tripler.toml model --corner tt`, extracted core).

- Cause: the output stage makes a fundamental of its own, about 23 dB under its 3fo, which the model's trim cancels with an offset at the summing node. The model took that term as a beat of 3fo with the differential 2fo at the summing node. That 2fo is small and differs between the paths by 3 to 7 dB, while the stage's own fundamental comes mainly from 3fo with the doubler's common-mode 2fo, which the stage's block run did not apply.
- Fix: the model bench also writes the summing nodes' common mode, the stage's block run drives its common-mode 2fo and 4fo beside the differential waveform, and the model's made term is per volt of common-mode 2fo at the angle of S3 conj(S2 common). Both paths then trim alike (-32 and 8, -33 and -9 at tt), and the model's gain is within 0.052 dB of the transistors at every corner (`signoff sim signoff/tripler.toml model`, model against extracted core).

## Sign-off run over its half hour (attempts 2 and 3)

After finger combining (Sign-off run over its half hour), the clean-clone run of .ci/run took 36.2 minutes. It is bound by CPU: 8 cores stay busy for most of the run, and the ten mismatch samples of the tripler's configuration, which simulate every finger, are over half of its job time.

- Tried first: reltol 1e-3 in place of 1e-4. The runs took about half the time, but the phase error of mismatch sample 1 went from 1.37 to 2.90 deg and that of sample 2 from 0.65 to 1.89 deg, so the tolerance is part of the measurement. Not kept.
- Attempt 2: every run of a trim after its first starts from the node voltages that the previous run left at a whole LO period (ngspice's wrnodev, read back as .ic), steps its code just after the start and settles 7 periods before its window, where a run from rest settles 12. With 5 periods the settling row read 0.084 LSB, since the charge that a code step injects dies with a time constant of about 2 periods; with 7 it reads 0.033 to 0.051 LSB. A verify or refinement run takes 11 periods in place of 16. On the extracted core the tripler bench gives HRR1 30.2, 37.3 and 37.1 dB and phase error 0.57, 0.18 and 0.09 deg at tt, ss_cold and ff_hot, against 30.2, 29.0 and 37.1 dB and 0.48, 0.13 and 0.07 deg from rest: the solve is the same, and a refinement that lands one LSB apart picks another code at ss_cold. The ten mismatch samples give 0.007 to 2.56 deg (sample 8 the worst) against 0.32 to 2.49 deg; the phase error of a sample moves by up to a degree with a one-LSB change of the second-axis code, through the tuner's own 3fo.
- Attempt 3: ngspice's KLU solver (`.options klu`) in place of Sparse 1.3. The verify run of mismatch sample 9, every finger, took 104.6 s against 109.8 s, 5% less: the time goes into the PSP evaluations of the 2885 device lines, not into the matrix. Not kept.
- Outcome: with the resumed runs, the model bench (three corners) and its planted fault added, two clean-clone runs of .ci/run of the same circuits and benches took 38.3 minutes (282 CPU-minutes) and 31.9 minutes (238 CPU-minutes), with the same figures to every printed digit; each job took about a fifth less CPU time in the second. There the mismatch samples took 13 to 16 minutes each under the load of ten jobs, the model bench 3.1 to 4.2 CPU-minutes a corner and its fault 2.6 minutes. The half hour is not reached. The remaining ways each change what is measured: a looser tolerance or fewer time points per period move the phase error, and combined fingers in the mismatch samples draw their mismatch once per device instead of once per finger.

## Current in unselected tuner legs

A leg that the code leaves unselected should draw nothing, yet at ff, -40 C and 1.08 V the tails of such legs read up to 1.2 uA a finger at peak on the extracted core, 13.8% of a selected tail's peak per finger (`signoff sim signoff/tripler.toml review --corner ff_hot --at vdd=1.08 --at temp=-40 --out build/rv_ff_cold`). The review bench now prints this share as off_leg_share_pct, and the stretch row off_leg_current aims it at 1%. Without the mend below it read, when found, at 1.08 V on the extracted core (review runs with `--corner tt`, `ss_cold` or `ff_hot` and `--at vdd=1.08 --at temp=T`):

| Process | -40 C | 85 C |
|---|---|---|
| tt | 7.5% | 7.0% |
| ss | 8.2% | 8.0% |
| ff | 13.8% | 6.1% |

- Cause: coupled 2fo, not conduction. We put a 0 V source in series with every tail in a copy of the probe deck. The worst unselected tail (second axis, bit 1) swings ±2.4 uA at 2fo but carries 5 nA on average. The extraction couples its tail node to the tails of the two neighbouring legs (9.9 and 11.8 fF), which are selected and ride at 2fo on their pairs' common source. The unselected tail device holds its node at VSS through its triode channel (about 4 kohm), so the coupled current flows through that channel, and the bench reads ids as a magnitude. The open select switches pass 2 pA and the gate and junction currents are smaller still. The schematic has no wiring and reads 0.9% at ff, -40 C and 1.2% at ss, -40 C, which is mostly the tail bias's own 2fo ripple (about 5 mV at its peak on NB at ss, -40 C) passing through each unselected tail's gate capacitance and channel.
- An unselected leg passes no current between x_p and x_n. Its pairs' common source floats about a threshold under the LO peak and is charged by both pairs, still by 2 mV per LO period at the end of the probe run. Each unselected leg adds 0.005 to 0.04 main-axis LSB of fundamental at the core outputs, mostly the difference between its straight and crossed pairs' gate-drain coupling. All unselected legs together add 0.13 and 0.10 LSB at ff, 0.065 and 0.028 LSB at tt and 0.026 and 0.018 LSB at ss (-40 and 85 C, each at its own trimmed code).
- Effect on the held code: the coupled current loads the selected neighbours' tails at 2fo. With the unselected tails' drains opened in the probe deck at the code -34, 5, the tuner's vector moves by 0.143 LSB at -40 C and 0.117 LSB at 85 C (ff, 1.08 V), 0.06 LSB apart. The feedthrough drifts by 1.5 to 2.3 LSB between the trim point and 85 C at 1.08 V, so this is not what limits the hrr1_held row.
- Mend as first proposed, for the tuner before its cascodes: XTS between the tail node and the tail device's drain and XTF between its source and VSS, each w = n x 1.2 um, l = 0.13 um, ng = n and gated by the leg's magnitude bit, plus XREFS under the reference XREF (w = 14.4 um, ng = 12, gate at VDD), so that the reference cells and the tail cells see the same source drop (about 5 mV at ss, -40 C). An unselected tail device then floats between two open switches, and neither the coupled swing nor the bias ripple has a path through its channel. XTS alone left 0.66 to 0.98% on the extracted netlist and 1.08% on the schematic at ss, -40 C, all of it bias ripple.
- With those three devices added by hand to a copy of that tuner's extracted netlist (runs of lotrim.review, lotrim.bench tripler and lotrim.bench held on that netlist), the share is 0.0001 to 0.01% over the six points at 1.08 V (the most at ff, 85 C), and the patched schematic gives 0.005 to 0.012% (`--schematic`). At the baseline's own codes the tail margin moves by +0.4 to -5.3 mV (59.8 mV at worst, ss, -40 C), and the pairs and the doubler are unchanged. The tripler bench gives HRR1 34.2, 35.6 and 33.6 dB at tt, ss_cold and ff_hot against 30.2, 37.3 and 37.1 dB, gain 0.44, -3.40 and 1.87 dB, settling 0.037, 0.047 and 0.031 LSB and phase error 0.11, 0.14 and 0.88 deg (0.57, 0.18 and 0.09 deg before), and the power at tt is 13.47 mW against 13.46 mW. At ff_hot the two paths kept second-axis codes one LSB apart (7 and -8). The basis vectors keep their ratio and angle to 0.4% and 0.5 deg, and the spread of HRR1 is the trim's rounding: at ff_hot the two refinements stop 1 to 2 LSB from the output null. The held bench at 85 C, 1.08 V gives 17.0, 14.9 and 16.7 dB against 15.5, 13.1 and 16.5 dB with an unchanged feedthrough drift, and its settling at ss rises from 0.053 to 0.079 LSB after the step from the basis code.
- Mend as built (circuit/vec_tuner.sp): every leg has XTS between TAIL and the tail device's drain (SINK) and XTF between its source (FOOT) and VSS, one 2 um finger of l = 0.13 um for each unit cell (w = n x 2 um, ng = n), both gated by MAG. At ss, -40 C, 1.08 V they drop about 4 and 3 mV (schematic, a transient of the core_path bench's circuit at the code -31, -2). The reference gets the same cells, always on: XRS (12 cells) above XREF, and one foot switch XRF (18 cells) under both XREF and the cascode bias tail XVT, which carry 12 and 6 unit currents. XVS (6 cells) above XVT lifts VB_MID, and with it the tails, by a selected leg's two drops, so the tail devices lose 1.6 mV of Vds at that point instead of 11 mV with the reference copies alone (schematic, same transient).
- Layout (layout/core_path.py): the tails now lie under the cascodes, right above the logic, each two-finger slot an island of its own on its leg's source. Each leg's drain and source tracks run along the tail row side by side, with a VSS shield between every two legs, so that no leg's drain runs beside another's. Each leg's XTF and XTS rows sit right above the tails, and only TAIL runs on to the cascode rows. The extraction couples two legs' drains by 0.24 fF at most, against 10 to 16 fF between two legs' tails before. The first drawing put leg 0's drain beside the reference's drain (17 fF). The reference wanders by about 5 mV peak to peak over 4.5 ns while it settles, and the main axis' unselected leg 0 read 1.06% at ff, -40 C and 1.33% at ss, -40 C. A VSS shield between them removed it.

The mend meets the aim at every point run (extracted, 1.08 V). Before is the last commit ahead of the mend (619d49a) run the same way, and each after run is `signoff sim signoff/tripler.toml review --corner C --at vdd=1.08 --at temp=T -j 1` with `--out build/rv_ff_cold`, `rv_ss_cold`, `rv_ss_hot` and `rv_tt_hot`:

| Point | off_leg_share_pct before | after |
|---|---|---|
| ff, -40 C | 4.15% | 0.20% |
| ss, -40 C | 8.32% | 0.17% |
| ss, 85 C | 3.78% | 0.16% |
| tt, 85 C | 5.58% | 0.15% |

The margins move by 1 mV or less, and the trimmed codes are the same except at ff, -40 C, where the second axis moved from 5, -6 to 7, -7:

| Point | Doubler (mV) before, after | Tuner pairs (mV) before, after | Tuner tails (mV) before, after |
|---|---|---|---|
| ff, -40 C | 65.9, 65.3 | 261.6, 261.5 | -25.8, -26.5 |
| ss, -40 C | 57.4, 57.5 | 367.2, 367.6 | -26.9, -26.5 |
| ss, 85 C | 84.6, 84.5 | 283.3, 284.1 | -51.9, -50.9 |
| tt, 85 C | 88.9, 88.9 | 226.7, 227.5 | -51.6, -51.1 |

Note that the review prints the tails' margin negative before and after the mend. It is no row, and it says that the selected tails sit under the model's Vdsat at these points.

- The tripler bench at tt (extracted, `signoff sim signoff/tripler.toml tripler --corner tt --out build/trip_tt -j 1`) gives HRR1 31.2 dB against 30.3 dB, gain 0.45 against 0.28 dB, phase error 0.63 against 1.31 deg, 13.57 against 13.56 mW and settling 0.096 against 0.060 LSB. The codes on path I are -31, 3 against -32, 3.
- Settling at ff_hot, fixed by a longer wait: It reads 0.114 LSB, over its 0.1 (extracted, `signoff sim signoff/tripler.toml tripler --corner ff_hot --out build/trip_ff -j 1`), and 0.056 LSB at ss_cold (`--out build/trip_ss`). The worst window follows the verify run's step from the basis code (0.31 mV of drift at the summing node), and the next follows the basis run's last step, which swaps the main axis' leg 5 for the second axis' leg 5 (0.25 mV). An unselected leg's TAIL no longer sits at VSS. Its own pairs' common source pumps it through the select and cascode island (about 0.8 fF a unit on each side, extracted) and the cascode, which rectifies, so a deselected leg no longer pulls IB_CASC down against the leg being selected. Its SINK and FOOT also share their charge through the floating channel at deselection, which pulls NB down by up to 28 mV.
- Tried and not kept: a switch from TAIL to VSS gated by MAG_B (w = 2 um) holds the settling row (0.073 LSB at ff_hot, 0.069 at tt), but it returns that pumped current to VSS, 0.25 to 0.37 uA a unit at peak at ff, -40 C and 0.64 uA in leg 0 at ss, -40 C (9% of a selected tail's peak), about what the tail devices carried before the mend (extracted, the review probe runs saved with that switch). The bench does not see it, because it passes no tail device. A cascode bias branch of twelve unit currents (XRV as XRO) gave 0.102 LSB at ff_hot for 0.11 mW more.
- Fix: the trim waits one LO period more after each code step, 6 periods in the basis run and 8 in a run that starts from a saved state, which the charge's decay of about two periods turns into a factor of 0.6. With the output stages coupled and the mend drawn, the tripler bench then gives 0.069 LSB at tt and 0.083 LSB at ff_hot (extracted, `signoff sim signoff/tripler.toml tripler --corner tt,ff_hot -j 2 --out build/trip3`), against 0.095 and 0.113 LSB with 5 and 7 periods (`--out build/trip2`). A verify or refinement run takes 12 periods in place of 11.

## Tuner tails held at the reference's Vds (hrr1_held, attempt 4)

The held row missed at ss, 85 C, 1.08 V (13.1 dB). Mean currents in a schematic run at tt and 27 C, with the main-axis code at -32, showed where the tuner's unit left the doubler's current over supply: from 1.08 to 1.32 V the doubler's mean current rose 13.1%, the replica's 15.4%, the tail reference's 15.7% and the 32-unit tail's 25.7%. The tail's Vds followed the pairs' common source from 0.30 to 0.47 V, while the reference sat at its own Vgs (0.44 V), and at 0.5 um the tail's current still moved 4% over the last 90 mV.

- Change: each leg's tail now sits under a cascode on a bias line (IB_CASC), and the reference gets a copy of that cascode, so the reference and every selected tail sit at the same Vds whatever the supply. The select switches stay on VDD-level logic above the cascodes. A first try that drove the select gates from the bias line through the NOR gates failed: the NORs' PMOS, with their wells at VDD and sources on the line, charged a 32-unit select gate over eight LO periods.
- Schematic, tt, 27 C: the tail-to-reference ratio moves by 1.3 to 2.9% from 1.08 to 1.32 V against 8.6% before. On the schematic the held point at ss, 85 C, 1.08 V rose from 13.9 to 16.9 dB and at tt from 14.5 to 15.1 dB (worst of 813.5 and 827 MHz).
- Extracted core, old output stage (`signoff sim signoff/tripler.toml held -j 6 --out build/held_z1`, the drawn cascodes with the first bias line): HRR1 held, worst of band, 26.8 / 16.8 / 25.4 / 31.1 dB at tt, 29.2 / 16.7 / 24.4 / 34.2 dB at ss and 30.3 / 17.5 / 26.8 / 30.6 dB at ff (1.08 V at -40 and 85 C, then 1.32 V at -40 and 85 C). Every point met 15 dB, the worst was 16.7 dB at ss, 85 C, 1.08 V. The two ff runs at 1.32 V printed their HRR1 and then stopped in their last run, because the output stage's netlist changed under them.
- New failure: the bias line settled too slowly. Each code step kicks IB_CASC through the cascodes' gate capacitance, and at 1.5 unit currents the line recovered over about three LO periods, so the settling figure read 0.13 and 0.17 LSB at 85 C and 1.08 V (tt and ss). The branch now runs at six unit currents (XRV, XVD, XVT four times wider), and a schematic trim at tt, 85 C, 1.08 V reads 0.029 LSB against 0.069 LSB.
- What remained: at 85 C and 1.08 V the summing node kept 9 to 22 mV of fundamental. Splitting the output's fundamental (held bench, `hrr1_carried`, `hrr1_made`) showed that nearly all of it was left there by the trim on purpose, to cancel the fundamental that the output stage makes itself at 27 C and 1.2 V (22 to 23 dB under 3fo), which the stage no longer makes at 85 C and 1.08 V (37 to 40 dB under). See attempt 5.
- The cascodes and tails do not both fit at 1.08 V. Over the LO cycle the cascodes sit 18 to 50 mV and the tails 25 to 52 mV inside triode at 1.08 V, because the pairs' common source leaves 200 to 280 mV under it. The reference sees the same drops, so the leg-to-reference ratio still holds within 0.978 to 1.010 over the corners (design review, second reading of the changed plan).

## Model's code off the transistors' on the second axis

In the clean-clone run the model's own trim landed 4 to 9 LSB off the transistors' code on the second axis, and the transistors at the model's code gave 20.7, 16.2 and 22.1 dB of HRR1 at tt, ss_cold and ff_hot. At tt the model trimmed to -32, 8, -9, -33 against the transistors' -33, 3, -4, -33 (`signoff sim signoff/tripler.toml model --corner tt`, model against extracted core, 20.7 dB again).

- Cause, tuner vectors: the model took them from +32 steps about code zero, while the codes sit near -33 on the main axis and within a few LSB of zero on the second. On the extracted core at tt and 0 dBm (a scratch driver around the model bench's deck), the main-axis vector is 2.58 mV/LSB at 151.5 deg from a +32 step and 2.62 mV/LSB at 155.5 deg from a -32 step. The 4 deg alone move the second-axis code by about 2 LSB at a main code of -33. The second-axis vector is 2.52 mV/LSB from the +32 step and 2.61 to 2.72 mV/LSB from 8 LSB steps about the main codes 0 and -32. The tuner's own 3fo is one-sided as well: the summing node carries 31.2 mV of 3fo at code zero, 35.4 mV at +32 and 23.8 mV at -32 on the main axis.
- Cause, output stage: at the trimmed code the summing node keeps 12.8 mV of fundamental (about 5 LSB), which cancels the fundamental that the output stage makes itself. That fundamental comes from 2 x 3fo - 5fo, with a small share from 7fo, and not from the common-mode 2fo that the first cut tied it to (Model's own fundamental tied to the differential 2fo). A block run of out_stage driven with the summing node's waveform at the trimmed code gives the in-situ output fundamental within 0.7 mV when every harmonic up to the seventh is applied. Without 5fo and 7fo it gives -29.2 - 31.9j mV against -0.7 - 4.3j mV in situ, and turning 5fo by 180 deg turns the made part with it, while 10% more 3fo leaves it unchanged. The old stage run drove harmonics 2 to 5 only, with a small test tone in place of the residual fundamental, and referred the made part to the common-mode 2fo; with harmonics 1 to 5 alone the block run misses the in-situ fundamental by 3.8 mV.
- Fix: the model bench first trims the transistors with the product's procedure and then fits about their code. The tuner's vectors are measured per LSB one step above and one step below the held code on each axis, at -6, 0 and +6 dBm, since the binary legs do not step alike on the two sides. The stage is driven with the held code's whole summing-node waveform (harmonics 1 to 9 and the common-mode 2fo and 4fo), alone and with two tones 90 deg apart. Its made fundamental is kept per volt of 5fo at the angle of S3^2 conj(S5).
- A first cut stepped each axis by 2 LSB away from zero only. At ff_hot, where the main code is -31, that step crossed the 32 carry, and the model's code landed 1 LSB off on both paths with 45.9 dB at the transistors. With one step on each side it lands as below.

| Corner | Model code (II, IQ, QI, QQ) | Transistor code | Difference, main / second (LSB) | HRR1, transistors at the model's code (dB) | Model gain error (dB) |
|---|---|---|---|---|---|
| tt | -33, 3, -3, -33 | -33, 3, -3, -33 | 0 / 0 | 43.1 | 0.0004 |
| ss_cold | -34, 1, -1, -34 | -34, 1, -1, -34 | 0 / 0 | 41.3 | 0.0034 |
| ff_hot | -31, 5, -5, -31 | -31, 5, -5, -30 | 1 / 0 | 48.4 | 0.034 |

These come from `signoff sim signoff/tripler.toml model --corner CORNER -j 1 --out build/model_v5_CORNER`, model against extracted-core transistors. At ff_hot the transistors give 48.3 dB at their own code and 48.4 dB at the model's.

## Trim refinements past the second

The model bench needs the transistors' code at its null. After the product's two refinements, path Q at tt kept QI at -4 with 33.5 dB of HRR1 at 813.5 MHz, where -3 gives 43.1 dB (model bench, extracted core). Letting the same procedure run up to five refinements showed a fault of its own: a path whose last two runs lay less than an LSB apart at the summing node fell back to the summing-node null, because the output's gain could not be found from those two runs and the target fell to zero. Path I went from -33, 3 back to -30, -1 at tt and from -31, 5 to -28, -3 at ff_hot.

- Fix: the output-referred refinement takes the output's gain from the latest run whose summing node lies an LSB or more from the last one's. With two refinements that is the run it took before, so the tripler, held and mismatch benches trim as they did. The model bench's transistor trim runs up to five refinements and stops when the code stands.
- Not changed: the product's trim keeps two refinements. A third costs one transient per trim and moves every trim figure, and it has not been run through the tripler bench across the band.
- Later: the output stages were coupled in quadrature (hrr1_held, attempt 5), which makes each path's output follow both summing nodes, so the output-referred refinement was dropped. Every refinement now nulls the summing node and the code of the run with the best worse path is kept. The model bench's transistor trim still runs up to five refinements.

## Model between its fit levels

With the code held, the model first matched the transistors' output fundamental only to 29.7 dB under 3fo at +3 dBm, between its fit levels of 0 and +6 dBm (tt, `--out build/model_v1_tt`).

- Cause: every phasor was interpolated in dB and degrees between three levels 6 dB apart. The held code's 3fo and 5fo at the summing node bend over between 0 and +6 dBm, and the interpolated values at +3 dBm were 9.9% and 16.5% off.
- Fix: the held code is run at seven levels, 2 dB apart from -6 to +6 dBm, and the tuner's vectors at the four levels without steps are interpolated from -6, 0 and +6 dBm. At +3 dBm the interpolation error of 3fo and 5fo falls to 1.0 and 1.7% at tt.
- The stage's gains were first indexed by the summing node's 3fo. At ss_cold that 3fo rises only 0.16 dB from +4 to +6 dBm while the stage's gains still move, so the stage is indexed by LO level like the summing node. The model then no longer compresses on the 3fo that a far code changes, which only its own basis run sees.
- The model's 3fo was 0.16 to 0.2 dB under the transistors' at the held code. Its smooth output lets ngspice take every largest step, and gear at 64 steps a period loses that much on the output capacitance. The model's runs take 512 steps a period, and the gain error fell from 0.17 to 0.0004 dB at tt.
- Result: the worst fundamental difference over -6, -3, 0, +3 and +6 dBm is 50.3, 40.4 and 48.1 dB under the transistors' 3fo at tt, ss_cold and ff_hot, each at +3 dBm (`--out build/model_v5_CORNER`). At ss_cold the output stage bends most between +2 and +4 dBm: with the summing node's true phasors at +3 dBm, the interpolated stage gains alone leave a difference 40.5 dB under 3fo.

## Fundamental made in the output stage from 5fo (hrr1_held, attempt 5)

With the tails held at the reference's Vds (attempt 4), the held row's worst point was 16.7 dB (ss, 85 C, 1.08 V). The held bench's split of the output's fundamental showed that at 85 C and 1.08 V the summing node still carried the residual that the trim had left there at 27 C and 1.2 V. The trim's second refinement nulled the output, so it set the summing node to cancel the fundamental that the output stage makes itself, 21 to 23 dB under 3fo at 27 C and 1.2 V. At 85 C and 1.08 V the stage compresses less and makes 37 to 40 dB under 3fo, so the residual stood uncancelled.

- Cause, found in block runs of the output stage alone, driven at the summing node by the harmonics of a whole-tripler run (extracted core, tt, 1.2 V, 27 C, path I's waveform, scratch decks): with the summing node's fundamental removed, the output still carried 36.7 mV of fundamental (25.5 dB under 3fo). Removing the differential and common-mode 2fo left it unchanged (36.5 mV), while 3fo alone gave 0.07 mV and 3fo with the summing node's 5fo (5.5 mV, 13 dB under its 3fo) gave 37.0 mV. The limiting stages make fundamental as 2 x 3fo - 5fo. Half of it arose in the fourth gain stage and the rest in the output pair, and the output pole below 3fo favours it by another 4 dB. Smaller split-tail caps, a lower fourth-stage load, a wider output pair, a pole at G5 and a different output tail each moved it by 2 dB or less.
- The same split with the trim nulling only the summing node (schematic, the cascoded tuner) gave 32.2 dB at tt, 85 C, 1.08 V but 23.9 dB after trim at tt, under the hrr1_trim limit, so the trim alone could not trade one row for the other.
- Change: the two paths' output stages are coupled in quadrature at G2 and G3 (circuit/out_stage.sp, circuit/tripler.sp). With each node's RC load the couplers make a complex band-pass near 3fo for the output's sequence, while the fundamental and 5fo come in the other sequence, so the limiting stages see little 5fo. The coupler current comes from the tails of the stage that drives the node. The trim's refinements now null the summing node, since the outputs of the coupled stages depend on both summing nodes (design review, second reading of the changed plan, R4).
- Block runs of the two coupled stages (the same drive, six corners) put the stage's own fundamental 35 to 52 dB under 3fo, against 24.5 to 40.9 dB uncoupled. In the whole tripler the coupled stages gave 0.8 dB less gain at ss, 85 C, 1.08 V, so the last two gain stages moved to one tail a pair (the couplers already reject the fundamental before them), which gave 1.5 dB back.
- Result, extracted core with the output stage and bias as schematics (`signoff sim signoff/tripler.toml held tripler review -j 6 --out build/sim1`): HRR1 held, worst of band, 40.9 / 30.0 / 35.3 / 35.2 dB at tt, 33.6 / 26.2 / 30.7 / 38.0 dB at ss and 34.2 / 34.6 / 28.3 / 32.1 dB at ff (1.08 V at -40 and 85 C, then 1.32 V at -40 and 85 C). The worst is 26.2 dB at ss, 85 C, 1.08 V, against the 15 dB row and the 18 dB aimed at. The tripler bench gives HRR1 after trim 39.7, 33.1 and 32.2 dB, gain 0.10, -4.15 and 1.97 dB and settling 0.060, 0.073 and 0.067 LSB at tt, ss_cold and ff_hot, and 13.49 mW at tt; at ss, 85 C, 1.08 V the gain is -6.31 dB and HRR1 32.4 dB.

## Output-stage tails at 85 C and 1.08 V

The review bench gave the gain-stage tails -20 to -38 mV and the output tail -13 to -24 mV at 85 C and 1.08 V, where the stage's load drops leave the pairs' sources under the tails' Vdsat, which is 0.13 to 0.15 V in weak inversion and does not fall with width. With the couplers the split tails of stages 3 and 4, whose sources swing with 3fo, read -26 to -43 mV.

- Fix: stages 3 and 4 run on one tail a pair, the load drops of stages 0 to 4 fell by 7 to 15%, the output tail runs at 1.0 mA in place of 1.2 mA, and the tail reference XNT has 12 cells at 0.17 mA in place of 16 at 0.23 mA. With the couplers, the tuner's cascode bias and the unselected legs' switches the power at tt is 13.39 mW, and the gain at ss, 85 C, 1.08 V is -6.45 dB (extracted, `signoff sim signoff/tripler.toml tripler --corner tt --out build/trip4` and `--corner ss_cold --at temp=85 --out build/trip4s`); with the output tail at 1.05 mA they were 13.50 mW and -6.20 dB.
- Result (`build/sim1`, review bench at 1.08 V): gain-stage tails 7.9 to 61.7 mV and output tail 24.6 to 95.8 mV over tt, ss and ff at -40 and 85 C, against the rows' 0 mV. The least is at ff, 85 C. The fold sources keep 32 mV at ss.

## HRR1 falling across the band (hrr1_typ_stretch, attempt 1)

The stretch row (35 dB at tt, worst of band) stood at 30.2 dB: 37.7, 33.5 and 30.2 dB at 800, 813.5 and 827 MHz with the code trimmed at 813.5 MHz (clean-clone run before this change).

- Run: basis transients of the extracted core at tt at 800, 813.5 and 827 MHz (a scratch driver around `lotrim.bench.Trim.basis_run`, with the output stage as coupled in attempt 5). Against the main-axis vector the feedthrough stands at 29.78, 29.84 and 29.89 LSB and +0.89, +1.00 and +1.11 deg, and the second axis keeps its angle to 0.1 deg. Over the band the summing node's residual therefore moves by about 0.06 LSB in size and 0.06 LSB across, under a tenth of the rounding. The core's and the tuner's phases follow each other, so the slope did not come from the summing node.
- Cause: the old trim left a residual on the summing node to cancel the fundamental that the output stage made from 5fo, and that term moves with frequency through the stages' poles in a way the summing node's does not. Away from 813.5 MHz the two no longer cancelled.
- Attempt: the output stages coupled in quadrature and the trim nulling the summing node (attempt 5 of hrr1_held). In `build/sim1` the tripler bench at tt gives 39.7, 40.3 and 41.7 dB at 800, 813.5 and 827 MHz, and the summing node keeps 1.4 to 1.9 mV of fundamental over the band (0.5 to 0.7 LSB of 2.67 mV), which is the trim's rounding. The stretch row is met there.

## Settling at ff with wcs passives

The range-crossing record found the settling row missed at ff, 1.32 V, 85 C with wcs passives: 0.113 LSB against 0.1 (`make crossings`, extracted core, build/crossings/point5). Each window's drift at that point showed two steps above the rest. The verify run's step from the basis code drifted by 0.307 mV, and the basis run's last step by 0.255 mV, against 0.02 to 0.04 mV for the refinements and the band runs.

- Cause: both steps deselect 32 unit cells on one axis (the second axis from +32 to the trimmed code, and the main axis from +32 to zero). Each deselected leg's floating tail kicks the cascode bias line as at ff_hot (Current in unselected tuner legs), and a step that deselects a few cells leaves little.
- First try: two more periods for the verify run alone gave 0.094 LSB, and the worst window moved to the basis run's last step (`signoff sim benches/crossings.toml tripler --corner ff_wcs -j 1`).
- Fix: every step that deselects 16 unit cells or more on an axis settles two periods longer, in the basis run and in a run resumed from a saved state. The refinements and the band runs, whose steps are small, keep their length. The settling figure is then 0.066 LSB at that crossing, and 0.041, 0.045 and 0.052 LSB at tt, ss_cold and ff_hot (extracted, `signoff sim signoff/tripler.toml tripler --corner tt,ff_hot,ss_cold -j 3`, and the same on benches/crossings.toml at ff_wcs).

## Sign-off run over the hour

The clean-clone run of .ci/run on the cascoded tuner with the longer settle after large code steps took about 95 minutes on 8 cores, against the 60 that the held-code work allows (the run of 2026-12-24 on commit 3468fe5; the machine was restarted before its logs were kept, so its times are the ones read from its run folders while it ran). Its ten mismatch samples, each of which simulated every finger, took about 37 minutes each under the load of ten jobs at once, each held point 16 to 20 minutes and the model bench about 25 minutes a corner.

- Cause: a mismatch sample simulated Magic's extraction with every finger a device of its own, several times the work of the combined netlist (Sign-off run over its half hour); and each of the four held points of a process trimmed again at the same 27 C and 1.2 V, nine trims of twelve that repeat another.
- Fix 1: the held points of a process share one trim. The first of them to take a lock in build/trims trims and keeps the result, under a hash of the model cards at the trim point, the netlist and the lotrim package's source, and the others read it. At tt the four points read the same code (-28, -2, 2, -28), three of them from the kept trim, and the held point at 1.08 V gives 40.45 dB at -40 C and 30.96 dB at 85 C, against 40.4 and 31.0 dB in the run above (`signoff sim signoff/tripler.toml held --corner tt -j 4`, extracted core).
- Fix 2: mismatch samples simulate the combined netlist as well. The kit's mismatch model draws once for an instance with m, with the threshold and mobility-factor spread scaled by 1/sqrt(m W L), which is the spread of the mean of m fingers drawn apart; only the width and length draws keep the spread of one finger, so a combined device varies up to sqrt(m) times more in width and length than its fingers drawn apart. A sample of the combined netlist is therefore wider, which makes the phase-error row harder, not easier. When this was first weighed (Sign-off run over its half hour), the circuit of that time gave 0.43 to 4.81 deg with combined fingers and was kept per finger; the present circuit gives 0.012 to 1.23 deg of phase error and 37.0 to 43.2 dB of HRR1 (sample 7 the worst, `signoff sim signoff/tripler.toml mismatch --corner tt -j 2`, extracted core, combined) against 0.026 to 0.806 deg and 37.1 to 41.2 dB with every finger apart in the run above. A sample took about 6 minutes with eight ngspice runs on the machine, against about 37.
- Run with fixes 1 and 2: the clean-clone run of .ci/run of 2026-12-24 on commit c98eeba took 57.4 minutes. The tripler's configuration checked its rows in 48 minutes and then its two planted faults in 8.6; the model bench, which the row order starts after the held points and the mismatch samples, ended the row checks, and took 22.3, 14.1 and 24.3 CPU-minutes at tt, ss_cold and ff_hot with its runs one at a time. Its tripler, held and review figures agree with those read from the run above to every digit kept from it. The run failed in core_path's configuration (Core bench probing a port as an inner net).
- Fix 3: the model bench's nine transistor runs at the held code (the fit's seven levels and the comparison's -3 and +3 dBm), which depend on nothing but the trimmed code, run four at a time. At tt the bench then gives the same figures to every printed digit as in the run of commit c98eeba, in 9.5 minutes of wall time and 19.1 CPU-minutes, on a machine with up to three more ngspice runs (`signoff sim signoff/tripler.toml model --corner tt -j 1`, extracted core).

- Outcome: the clean-clone run of .ci/run of 2026-12-24 on commit eea0186, with fixes 1 to 3 and the core bench mended, passed in 41.0 minutes on 8 cores with every configuration signed off. The tripler's configuration checked its rows in 34.9 minutes and its planted faults in 5.8; the model bench started 20 minutes into the run and took 23.6, 14.4 and 26.7 CPU-minutes at tt, ss_cold and ff_hot. The figures of the design review's tables and of the model bench equal those of the run of commit c98eeba to the digits printed there.

## Core bench probing a port as an inner net

In the clean-clone run of .ci/run of 2026-12-24 on commit c98eeba, core_path's own row gave no value at any corner: ngspice found no vector v(xload.g3p). Since the output stages were coupled in quadrature, G3P and G3N are ports of out_stage, so the core bench's load ties them to top-level nets and the inner name no longer exists.

- Fix: the bench probes v(g3p) and v(g3n). It then gives 25.2, 26.9 and 23.6 mV of 3fo at the summing node at tt, ss_cold and ff_hot against the row's 19 mV (`signoff sim signoff/core_path.toml core_path -j 3`, extracted core).
