# Design failures

Each entry is a failure met while the tripler was brought up, with its cause and the fix. Figures name the run that showed them. All are schematic runs.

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

## Tuner pairs in triode at 1.08 V (tuner_headroom, attempt 1)

With the LO divided to 0.155 V per pin, the conducting tuner pairs still enter triode near the LO peaks at 1.08 V: -98 mV at ss_cold and -86 mV at ff, 85 C (`make review`).

- Cause: the pair's source sits about 0.25 V below VDD and its drain at the summing node (0.57 V at ss_cold), which leaves too little for the pair's Vdsat plus the LO swing at 1.08 V.
- Not fixed yet. The project's own tuner_headroom row stays pending.
