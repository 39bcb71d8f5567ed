# Quadrature LO frequency tripler

This IP multiplies an 800 to 827 MHz quadrature LO by three, to 2.40 to 2.48 GHz quadrature outputs for the LO port of a mixer, in the 2.4 GHz radio of a wearable health monitor. It removes the fundamental by active vector cancellation instead of a filter. It is built on IHP SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C).

Each of the two paths is a single-balanced sub-harmonic tripler with current reuse: a parallel doubler pair driven by the other LO axis sits under a switching pair driven by the path's own axis. The doubler has no tail and runs near class B. A vector tuner adds a fundamental current at the core outputs, built from both LO axes with a sign and six binary-weighted bits per axis. Its main-axis legs switch on the core's own switching-pair gates, and its unit current comes from a replica of the doubler, so the tuner's vector follows the core's feedthrough over supply and temperature. Each leg's tail sits under a cascode whose twin holds the tail reference at the same Vds, so the unit does not follow VDD through the pairs' common source. A folded common-gate buffer with unit current gain carries the sum to the summing node S. A constant-gm bias with start-up feeds the doubler's gate bias, the buffer and the output stage. The output stage amplifies S and drives 100 fF per side. The two paths' output stages are coupled in quadrature at two of their gain-stage outputs, which makes a complex band-pass near 3fo for the output's sequence and rejects the fundamental and 5fo, which come in the other sequence. This keeps the stage from making fundamental of its own out of 5fo in its limiting stages. The core, tuner and buffer of one path are drawn as one cell, core_path, and every row simulates its extraction.

The output I/Q sequence is reversed against the input. The input's Q lags I by 90 deg, and at 3fo the output's Q leads I by 90 deg, as the third harmonic of a -90 deg phase implies. The LO must be applied in that sequence: with Q leading I at the input, the quadrature coupling of the output stages works against 3fo, and the output falls.

## Block diagram

```
 LOIP/LOIN ──┬──────────────┬────────────────────┐
 LOQP/LOQN ──┼──┬───────────┼──┬─────────────────┼──┐
             │  │           │  │                 │  │
   path I    ▼  ▼ switch LO_I, double LO_Q       ▼  ▼   path Q: switch LO_Q, double LO_I
   ┌───────────── core_path ─────────────┐
   │ ┌──────────────┐ x  ┌─────────┐     │    ┌───────────┐
   │ │ tripler_core │───►│ cur_buf │─────┼─S─►│ out_stage │──► OUTIP/OUTIN (100 fF per side)
   │ └──────────────┘ ▲  └─────────┘     │    └───────────┘
   │ ┌───────────┐    │                  │
   │ │ vec_tuner │────┘ ◄── CII, CIQ     │
   │ └───────────┘                       │
   └─────────────────────────────────────┘
   bias_cgm (constant gm, start-up, EN) feeds both paths
```

## Results

Every figure below comes from ngspice with both paths' core_path extracted from its layout (capacitance only) and the bias and output stage as schematics, from `signoff run signoff/tripler.toml` in the clean-clone run of .ci/run of 2026-12-24 on commit eea0186 (build/signoff/tripler), except the model's rows, which compare the Verilog-A model with those transistors. The datasheet (doc/datasheet.md, written by `make datasheet` from that run) holds the same figures with their plots, the mismatch set, the input-level sweep and the phase-noise estimate. Every run simulates the extraction with each device's identical parallel fingers written once with m, which is the same circuit without mismatch (at tt the figures agree with the finger-by-finger netlist to every printed digit) in a fifth of the time. In a mismatch sample the kit's model draws once for such an instance, with the threshold spread of its fingers' mean and the width and length spread of one finger, so the samples are wider than with every finger drawn apart.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| H3 over every other tone after trim (dB) | >= 0 | 26.4 | 30.6 | 21.7 | met |
| HRR1 after trim, worst of 800, 813.5 and 827 MHz (dB) | >= 25 | 40.8 | 40.2 | 31.4 | met |
| HRR1 with the code held from 27 C and 1.2 V (dB) | >= 15 | 31.0 to 40.4 | 21.2 to 36.5 | 27.9 to 35.2 | met |
| Conversion gain (dB) | >= -8 | -0.10 | -4.40 | 1.89 | met |
| Output phase error (deg) | <= 3 | 0.01 (1.23 worst of ten mismatch samples) | 0.02 | 0.03 | met |
| Bias start-up at -40 and 85 C (ns) | <= 200 | 32.2 to 32.5 | 32.2 to 33.8 | 30.6 to 31.0 | met |
| Power at tt (mW) | <= 14 | 13.39 | | | met |
| HRR2 (dB), printed | | 35.1 | 30.6 | 37.9 | |
| HRR1 at tt, stretch (dB) | >= 35 | 40.8 | | | met |
| Settling drift in the FFT windows (main-axis LSB) | <= 0.1 | 0.041 | 0.045 | 0.052 | met |
| Model gain against the transistors, absolute difference (dB) | <= 1 | 0.107 | 0.116 | 0.048 | met |
| Model HRR1 after the model's own trim (dB) | >= 25 | 38.1 | 36.4 | 30.8 | met |
| HRR1 of the transistors at the model's code (dB) | >= 25 | 37.6 | 36.2 | 30.8 | met |

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives worst case) and ff_hot (ff, 1.32 V, 85 C, passives best case). The held row's range spans -40 and 85 C at 1.08 and 1.32 V; its worst point is ss, 85 C, 1.08 V, where the summing node carries the fundamental that sets it (design review, Figures after the redesign). Rows of our own hold the doubler, the fold sources, the output stage's gain-stage tails and output tail at 0 mV or more of Vds - Vdsat and the tuner pairs at 50 mV, at 1.08 V at both temperature ends (all met; the least are 58, 32, 7, 31 and 177 mV), judge the gain and HRR1 at the ss, 85 C, 1.08 V crossing (-6.45 dB and 37.2 dB, both met), and hold the model's own trim and the transistors at the model's code at 25 dB of HRR1 or more at every corner. A stretch row prints the largest current in the tail of a tuner leg that the code leaves unselected, against a selected one's, with an aim of 1%: 0.14 to 0.22% (failure notes, Current in unselected tuner legs). The trimmed codes, the feedthrough, the held fundamental's split and the headroom of every signal device group are in the design review (Figures after the redesign), which says which groups keep less than the plan's 50 mV and why. The range-crossing record (`make crossings`, extracted core, rerun on 2026-12-24 with the longer settle after large code steps) meets every row of the tripler, review and start-up benches at every crossing; its one non-zero exit is the tt-only power row read at ff with wcs passives (16.3 mW), and the settling figure is 0.066 LSB at that crossing. The crossing of ss transistors with bcs passives at 1.08 V, where the schematic first missed, is signoff/tripler_bcs.toml, a configuration of our own: the doubler keeps 17.2 mV at -40 C and 41.5 mV at 85 C, and at 85 C the gain is -7.20 dB and HRR1 38.8 dB (extracted core, the same clean-clone run).

## Layout

One path's core, tuner and buffer are drawn as the cell core_path by layout/core_path.py, which places the kit's SG13_dev PCells and wires them. `make layout` writes build/layout/core_path.gds and doc/core_path.png, and `make drc lvs pex` runs the checks through `signoff run signoff/core_path.toml`. The doubler, switching, fold and common-gate pairs are interdigitated or common-centroid with dummies, and each tuner axis places its binary legs common-centroid along its rows. Above its logic, each axis has the tail row, the tail switches, the cascodes with the steering switches, and the LO pairs. Every two-finger slot of the tail row is an island of its own, and each leg's floating drain and source run along the row side by side, with a VSS shield between every two legs. Each leg's tail switches sit in two short rows right above the tails, so only the switched tail node runs on to the cascodes. Each leg's cascodes and steering switches are stacked in one island, and the cascode row of leg 4 is placed among the tail switches, because the six stacked rows would be longer than the axis.

![core_path](doc/core_path.png)

| Figure | Value |
|---|---|
| Cell area | 47114 um2 |
| DRC (kit deck), LVS | zero errors, match |
| Wiring capacitance, whole cell | 3932 fF |
| Wiring on each core output (x_p, x_n) | 185 and 184 fF, 19 fF between the two |
| 3fo at the summing node, core_path bench (tt, ss_cold, ff_hot) | 25.2, 26.9 and 23.6 mV extracted, against the row's 19 mV |

These figures come from `signoff run signoff/core_path.toml` in the clean-clone run of .ci/run of 2026-12-24 on commit eea0186 (build/signoff/core_path), the wiring from its extracted netlist. The same bench gives 36.3 mV on the schematic at tt (`signoff sim signoff/core_path.toml core_path --corner tt --schematic --out build/cp_sch`). The row's limit follows from the gain row: 0.25 V of 3fo at the output, through an output stage that gives at least 22.5 dB from the summing node.

The configuration signoff/core_path.toml holds the cell's own row and a planted fault, a dropped Via2 on one leg of the tuner, which LVS must catch.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high runs the tripler, low turns every branch off |
| LOIP, LOIN, LOQP, LOQN | input | quadrature LO, AC-coupled inside, LOQ lagging LOI by 90 deg |
| OUTIP, OUTIN, OUTQP, OUTQN | output | 3fo, differential per axis, 100 fF per side |
| CII6..CII0, CIQ6..CIQ0 | input | path I tuner code on the I and Q axes |
| CQI6..CQI0, CQQ6..CQQ0 | input | path Q tuner code on the I and Q axes |

Codes are static CMOS levels. Bit 6 is the sign (1 is negative) and bits 5..0 the magnitude. Path I cancels mainly with CII and path Q with CQQ.

## Trim

The trim is a product procedure that the benches run at the corner under test. One transient steps the codes through zero, +32 on each path's main axis and +32 on its second axis. The fundamental phasors at the summing node give the feedthrough and the two tuner vectors of each path, and a 2 x 2 solve gives the code, which is rounded and clamped to 63. A verify transient measures the output at that code, and up to two more transients solve again around the verified code, each nulling the summing node. The code of the run whose worse path has the best HRR1 at the output is kept whole, since the coupled output stages make each path's output depend on both summing nodes. The harmonics come from an FFT over a whole number of LO periods resampled to a uniform grid: a 4-period window after 12 periods of settling from the LO's start, or 6 after a code step. Each run after a trim's first starts from the node voltages that the previous run left at a whole LO period, steps its code just after the start and settles 8 periods before its window. A step that deselects 16 unit cells or more on an axis settles two periods longer, because each deselected leg's floating tail kicks the tuner's cascode bias line. The tuner's unit follows the LO's arrival, so the `settling` row holds the change of the summing node's fundamental between the window's two halves under 0.1 main-axis LSB. The measurement refuses a short, truncated, garbled or uneven record. The held bench trims at 27 C and 1.2 V with the process and passives of its corner, which is the same trim at each of its four points, so the first of them to run makes it and the others read it (build/trims, keyed by a hash of the model cards, the netlist and the lotrim package's source).

## Model

model/tripler.va is a Verilog-A model of the whole tripler with the same pins, compiled with OpenVAF. Per path, the summing node carries its fo, 2fo, 3fo and 5fo at a held code, and the change of fo, 3fo and 5fo per LSB one step above and one step below that code on each axis. The output stage's complex gains at fo, 2fo and 3fo, and the fundamental that it makes from 2 x 3fo - 5fo, carry them into 100 fF per side. Every phasor is given at seven LO levels from -6 to +6 dBm and interpolated between them. The LO's phase comes from the quadrature inputs, and the harmonics from its cosine and sine by the multiple-angle identities, since OpenVAF runs continuous time only.

The model bench (`make model-check`, lotrim/model.py) runs at the corner under test:

- It trims the extracted core with the product's procedure, letting the refinements run until the code stands (at most five), and holds that code.
- It fits every parameter from block runs about the held code: the whole tripler at -6, -4, -2, 0, +2, +4 and +6 dBm, with one LSB steps each way on each axis at -6, 0 and +6 dBm, and the two output stages, coupled as in the tripler and driven with the summing node's waveform at each level, the second a quarter period later.
- It trims the model as the product is trimmed, nulling the model's summing node and keeping the tried code whose worse path has the best HRR1 at the model's output, and runs the transistors at the model's code.
- It compares the model's output fundamental with the transistors' at the held code at -6, -3, 0, +3 and +6 dBm, of which -3 and +3 dBm lie between fit levels.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model's code (CII, CIQ, CQI, CQQ) | -28, -1, 1, -28 | -28, 0, 0, -28 | -28, -2, 2, -28 |
| Transistors' code | -28, -2, 2, -28 | -28, -1, 1, -28 | -29, -1, 1, -29 |
| Code difference, main and second axis (LSB) | 0, 1 | 0, 1 | 1, 1 |
| HRR1 of the transistors at the model's code (dB) | 37.6 | 36.2 | 30.8 |
| HRR1 of the transistors at their own code (dB) | 42.1 | 41.3 | 31.7 |
| Gain, model against transistors (dB) | 0.107 | 0.116 | 0.048 |
| Largest fundamental difference, -6 to +6 dBm (dB re 3fo) | -51.9 | -44.6 | -52.4 |
| CPU time (minutes) | 23.6 | 14.4 | 26.7 |

Every figure of the table compares the model with the extracted-core transistors, from the model bench in the clean-clone run of .ci/run of 2026-12-24 on commit eea0186 (build/signoff/tripler/spec/model), where it ran beside the other jobs of the sign-off run with four of its transistor runs at a time. The largest difference sits at -6 dBm at tt and ss_cold and at -3 dBm at ff_hot. The rows model_hrr1_trim and model_code_hrr1 hold the model's own trim and the transistors at the model's code to 25 dB of HRR1 at every corner (30.8 dB at worst, ff_hot). The model serves the input-level sweep (`make sweep-pin`), and the datasheet's level table names the swept levels that lie within this measured accuracy. The product's trim still runs on the transistors (design review, Cases of the model and the views, V4).

## Using it

Two commands are needed on a fresh machine:

- `make typ` runs the whole tripler at typical and prints HRR1, HRR2, gain and phase error.
- `make test` runs the unit tests and then `signoff run` on every configuration in signoff/.

`make corners` runs the tripler bench at every corner, `make mc` the ten-sample mismatch set, `make startup` the start-up bench and `make review` the headroom and first-run figures. `make model-check` runs the model bench at every corner and prints the model's and the transistors' codes, the model's gain error and HRR1, and its fundamental error over LO level. Four targets write records outside CI, failures included: `make crossings` runs the tripler, review and start-up benches on the extracted core at the range crossings that the corners leave out (doc/crossings.md); `make sweep-pin` runs the model from -10 to +6 dBm of LO with the code trimmed at 0 dBm (doc/sweep-pin.md); `make phase-noise` estimates the added phase noise from .noise with the LO frozen at instants of its cycle (doc/phase-noise.md); and `make datasheet` writes doc/datasheet.md and its plots from the last `make signoff` run (SIGNOFF_OUT names another run folder, and SIGNOFF_ABOUT says on its first line which run that is). Each target makes its own virtual environment from requirements.txt (numpy, scipy, pytest, matplotlib).

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout, OpenVAF (for the model), GNU make, Python 3 with venv, and `signoff`, the sign-off command, which runs Magic and netgen itself. `signoff run` prints a verdict on its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in signoff/pending, which `make test` prints.
