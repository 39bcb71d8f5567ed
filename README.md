# Quadrature LO frequency tripler

This IP multiplies an 800 to 827 MHz quadrature LO by three, to 2.40 to 2.48 GHz quadrature outputs for the LO port of a mixer, in the 2.4 GHz radio of a wearable health monitor. It removes the fundamental by active vector cancellation instead of a filter. It is built on IHP SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C).

Each of the two paths is a single-balanced sub-harmonic tripler with current reuse: a parallel doubler pair driven by the other LO axis sits under a switching pair driven by the path's own axis. A folded common-gate buffer with unit current gain carries the core's current to a summing node, where a vector tuner adds a fundamental current built from both LO axes with a sign and six binary-weighted bits per axis. A constant-gm bias with start-up feeds the core and the tuner, so their currents scale together. The output stage amplifies the summing node and drives 100 fF per side.

The output I/Q sequence is reversed against the input. The input's Q lags I by 90 deg, and at 3fo the output's Q leads I by 90 deg, as the third harmonic of a -90 deg phase implies.

## Block diagram

```
 LOIP/LOIN ──┬──────────────┬────────────────────┐
 LOQP/LOQN ──┼──┬───────────┼──┬─────────────────┼──┐
             │  │           │  │                 │  │
   path I    ▼  ▼ switch LO_I, double LO_Q       ▼  ▼   path Q: switch LO_Q, double LO_I
   ┌──────────────┐   ┌─────────┐     ┌───────────┐
   │ tripler_core │──►│ cur_buf │──►S─►│ out_stage │──► OUTIP/OUTIN (100 fF per side)
   └──────────────┘   └─────────┘  ▲  └───────────┘
                      ┌───────────┐│
   CII, CIQ ─────────►│ vec_tuner │┘
                      └───────────┘
   bias_cgm (constant gm, start-up, EN) feeds both paths
```

## Results

Every figure comes from the schematic in ngspice, with estimated wire loads. None comes from an extracted layout or from the model, which are not built yet. The runs are `signoff sim signoff/tripler.toml tripler` (`make corners`), `held`, `mismatch` (`make mc`), `startup` and `review` (`make review`), and the same figures come out of `signoff run signoff/tripler.toml`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| H3 over every other tone after trim (dB) | >= 0 | 24.1 | 24.6 | 21.4 | met |
| HRR1 after trim, worst of 800, 813.5 and 827 MHz (dB) | >= 25 | 32.4 | 25.2 | 34.3 | met on the schematic |
| HRR1 with the code held from 27 C and 1.2 V (dB) | >= 15 | 5.3 to 15.2 | 2.2 to 12.8 | 8.3 to 18.1 | unmet, pending |
| Conversion gain (dB) | >= -8 | -1.6 | -7.2 | -0.1 | met |
| Output phase error (deg) | <= 3 | 0.02 (4.2 worst of ten mismatch samples) | 0.22 | 0.06 | unmet in mismatch, pending |
| Bias start-up at -40 and 85 C (ns) | <= 200 | 57 to 73 | 80 to 94 | 44 to 57 | met |
| Power at tt (mW) | <= 14 | 13.5 | | | met |
| HRR2 (dB), printed | | 57.7 | 54.8 | 67.1 | |
| HRR1 at tt, stretch (dB) | >= 35 | 32.4 | | | missed |

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives worst case) and ff_hot (ff, 1.32 V, 85 C, passives best case). The held row's range spans -40 and 85 C at 1.08 and 1.32 V. The trimmed codes, the feedthrough and the headroom of every signal device are in doc/design_review.rst.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high runs the tripler, low turns every branch off |
| LOIP, LOIN, LOQP, LOQN | input | quadrature LO, AC-coupled inside |
| OUTIP, OUTIN, OUTQP, OUTQN | output | 3fo, differential per axis, 100 fF per side |
| CII6..CII0, CIQ6..CIQ0 | input | path I tuner code on the I and Q axes |
| CQI6..CQI0, CQQ6..CQQ0 | input | path Q tuner code on the I and Q axes |

Codes are static CMOS levels. Bit 6 is the sign (1 is negative) and bits 5..0 the magnitude. Path I cancels mainly with CII and path Q with CQQ.

## Trim

The trim is a product procedure that the benches run at the corner under test. One transient steps the codes through zero, +32 on each path's main axis and +32 on its second axis. The fundamental phasors at the summing node give the feedthrough and the two tuner vectors of each path, and a 2 x 2 solve gives the code, which is rounded and clamped to 63. A verify transient measures the output at that code, and up to two more transients solve again around the verified code. The code with the best HRR1 at the output is kept. The harmonics come from an FFT over a whole number of LO periods resampled to a uniform grid. The measurement refuses a short, truncated, garbled or uneven record.

## Using it

Two commands are needed on a fresh machine:

- `make typ` runs the whole tripler at typical and prints HRR1, HRR2, gain and phase error.
- `make test` runs the unit tests and then `signoff run` on every configuration in signoff/.

`make corners` runs the tripler bench at every corner, `make mc` the ten-sample mismatch set, `make startup` the start-up bench and `make review` the headroom and first-run figures. Each target makes its own virtual environment from requirements.txt (numpy, scipy, pytest, matplotlib).

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, GNU make, Python 3 with venv, and `signoff`, the sign-off command. `signoff run` prints a verdict on its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in signoff/pending, which `make test` prints.

## Not built yet

The drawn core with DRC, LVS and extraction, the Verilog-A model with `make model-check` and `make sweep-pin`, the datasheet, the phase-noise estimate, and the planted model and layout faults are not built yet. They are listed in signoff/pending with the rows that still miss their limits.
