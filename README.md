# kerbp

kerbp is a 10.7 MHz fs/4 bandpass sigma-delta modulator, a hard macro on SKY130
for the IF of an FM receiver in a wireless microcontroller. It digitises a
200 kHz channel at 10.7 MHz, sampled at fs = 42.8 MHz, with a fourth-order loop
of two double-delay single-opamp switched-capacitor resonators with double
sampling: two interleaved paths, A and B, share each OTA, and each path has its
own 1-bit comparator and DAC. Path B's first sampling capacitors carry a 4-bit
trim of the A to B path mismatch. The macro runs from 1.8 V (1.62 to 1.98 V,
-40 to 85 C).

This is the first stage: every block of the modulator is a first-cut
transistor circuit, and the whole modulator does its job at the typical
corner. Nothing is drawn yet; the model, the trim procedure, the encoder's
flow and the datasheet come later (see `signoff/pending`).

Every figure below says where it comes from: the **model**, the
**schematic** (hand-written SPICE transistors with junction areas and
estimated wire loads), or an **extracted** layout. All figures in this
release are schematic figures.

## Block diagram

```
 VINP/VINN ──► RES1 (OTA1, Cs=0.5p, Ch=2.5p, trim) ──► RES2 (OTA2, Cs=0.5p, Ch=2.0p) ──► COMP A, COMP B ──► DOUTA, DOUTB
                  ▲ DAC A/B                                ▲ DAC A/B (decision copies)        │
                  └────────────── decision A, decision B ◄─┴──────────────────────────────────┘
 CLK 42.8 MHz ──► ENCODER (div 2, x1/ix1, x2/ix2, A/B gating; sky130_fd_sc_hd)
              ──► PHASE GENERATOR ──► p1 p2 p1e p2e storage phases, reset, comparator clocks, CLKOUT
              ──► CMFB CLOCKS (CLK in reset, p1/p2 once running) ──► OTA1, OTA2 CMFB
              ──► SUMMING-SIDE STORAGE PHASES (storage phase AND early phase) ──► RES1, RES2
 IBIAS 10 uA ──► BIAS ──► OTA1, OTA2, VCMI     VREFP, VREFN, VCM ──► DAC and common-mode switches
 RST_N ──► encoder, phase generator, resonator reset
```

Pins: VDDA, VDDD, VSS, CLK, RST_N, VINP, VINN, VREFP (1.10 V), VREFN (0.50 V),
VCM (0.80 V), IBIAS (10 uA into the pin), TRIM[3:0] (1000b is mid-code),
DOUTA, DOUTB and CLKOUT (21.4 MHz). Full scale is a differential sine of
0.6 V amplitude. DOUTA and DOUTB are both captured on the rising edge of
CLKOUT, in the middle of the odd slot, and the output stream is A then B.

## Results

Each value is the worst over the corners and temperatures that its row names,
from schematic transistors. "Run" is the command that made it, on
2026-12-22 (`signoff sim signoff/kerbp.toml BENCH`, all corners of the
bench unless `--corner` is given). The full set is printed by `signoff run
signoff/kerbp.toml` in CI.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| ota_gain | >= 75 dB | 79.9 dB | ff_hot, 85 C | schematic | `signoff sim ... ota_ac` |
| ota_stability | >= 60 deg | 78.8 deg | ff_hot, 85 C | schematic | `signoff sim ... ota_ac` |
| cmfb_stability | >= 45 deg | 77.0 deg | ss_cold, -40 C | schematic | `signoff sim ... ota_ac` |
| booster_stability | >= 45 deg | 59.0 deg | ff_hot, -40 C | schematic | `signoff sim ... ota_ac` |
| res1_settling | <= 18 ns | 13.55 ns | ss_cold, 85 C | schematic | `signoff sim ... res1_settle` |
| res2_settling | <= 18 ns | 12.96 ns | ss_cold, 85 C | schematic | `signoff sim ... res2_settle` |
| function_typical | within ±1 dB | -0.26 dB | tt | schematic | `signoff sim ... modulator --corner tt` |
| stf_tone | within ±1 dB | -0.32 dB | ff_hot | schematic | `signoff sim ... modulator` |
| swing | margin >= 0 mV | 281.4 mV | ff_hot | schematic | `signoff sim ... modulator` |
| power | <= 15 mW | 4.33 mW | tt | schematic | `signoff sim ... modulator --corner tt` |
| startup | <= 748 ns | 607.4 ns | ss_cold | schematic | `signoff sim ... startup` |
| peak_sndr | >= 66 dB | not measured | | model (not built) | pending |
| agreement | within ±1 dB | not measured | | model (not built) | pending |
| image_after_trim | <= -60 dBc | not measured | | model (not built) | pending |
| logic_bench, logic_reset, logic_route, logic_slack | 0 / 0 / 0 / >= 0 ns | not measured | | encoder benches (not built) | pending |

Rows of the project's own:

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| tone_side (image of the tone about fs/4) | <= -20 dBc | -56.1 dBc | tt | schematic | `signoff sim ... modulator` |
| phase_gap, phase_gap_return | 0.5 to 1 ns | 0.524 ns | ff_hot | schematic | `signoff sim ... phasegen` |
| early_lead | 0.2 to 0.5 ns | 0.259 ns | ff_hot | schematic | `signoff sim ... phasegen` |
| sampling_skew | ±2 ps | +0.81 ps | tt | schematic | `signoff sim ... phasegen` |
| storage_phases_open | <= 0 ns | -0.496 ns | ff_hot | schematic | `signoff sim ... phasegen` |
| summing_side_first | >= 0.05 ns | 0.091 ns | ff_hot | schematic | `signoff sim ... phasegen` |
| comparator_decision | <= 1 ns | 0.772 ns | ss_cold | schematic | `signoff sim ... comparator` |

At tt the modulator record reads the 10.867 MHz tone at -6.18 dBFS for a
-6 dBFS input, -0.26 dB from the design's linear STF, where the ideal 1-bit
loop reads -6.21 dBFS (-0.29 dB); ss_cold and ff_hot read -0.29 and -0.32 dB.
A least-squares fit of the resonator outputs at the sampling instants of the
records that the modulator bench wrote (an analysis made by hand on those
records, not a bench of the project) gives y[k] = a y[k-2] + b y[k-1] + ...
with a from -0.998 (ss_cold) to -1.009 (RES2 at ff_hot) and |b| at most
0.0014, against -1 and 0 in the loop equations. The first records read
the tone 0.2 to 0.8 dB high, from a resonator coefficient of -1.02; its
cause and fix are in doc/failures.rst.

## Commands

On a fresh machine with the tools listed below, from the project's root:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && . .venv/bin/activate && make tone

sets up the Python package, builds the encoder netlist, and runs the
modulator's transistor tone record at tt, printing its figures
(`tone_dbfs`, `stf_error_db`, `image_dbc`, `swing_margin_mv`, `power_mw`).

    make test

runs the tests of the measurement code (`pytest` on `tests/`).

`make tables` sweeps the sizing tables (gm/ID, TG on-resistance, gate delay)
at tt, ss_cold and ff_hot; its results are recorded in `tables/`, and it is
not a CI step. `bash .ci/run` is the whole CI.

## Sign-off

The project needs the sign-off command `signoff` (see `signoff help`), which
judges what the project builds: it runs the benches of `signoff/kerbp.toml`
at every corner that the locked limits name and holds each figure to its
row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints; this release ends OPEN.

Other tools: ngspice 45, Yosys (with read_slang), Icarus Verilog, GNU make,
Python 3.11 and the SKY130 kit in `$PDK_ROOT`.

## CPU time

From the last CI run on a clean clone, 2026-12-22 on this machine (8 cores),
commit d672085, one ngspice thread a run. The modulator's figure is the CPU
time that its bench prints (`cpu_minutes`); the others are the wall time of
each run with up to eight runs side by side, so they bound its CPU time from
above.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator (swing sweep and 288-sample record) | 28.1 min | 31.0 min | 25.9 min |
| startup | 3.9 min | 4.1 min | 3.5 min |
| res1_settle, one temperature | 30 to 41 s | 29 to 36 s | 34 to 43 s |
| res2_settle, one temperature | 35 to 43 s | 34 to 40 s | 40 to 50 s |
| ota_ac, one temperature (both OTAs) | 10 to 17 s | 9 to 13 s | 15 to 19 s |
| phasegen | 40 s | 41 s | 36 s |
| comparator | 1 s | 1 s | 2 s |

The modulator record misses its budget of 15 minutes a corner by 11 to 16
minutes: its 7.2 us of whole-macro transient needs about 56,000 time steps
at tt, most of them set by the switching edges, not by the 1 ns step bound.
The same records took 21.7 to 24.6 CPU minutes in the CI run of commit
f9a7183 an hour earlier, with the same circuit and settings, so the machine's
speed varies by about a quarter between runs. The three corners run side by
side in CI and set the length of the `signoff run` (32.5 minutes). The whole
CI run took 32.9 minutes, 2.9 minutes over its 30-minute aim on 8 cores,
because of the modulator record; it was 26.8 minutes in the earlier run. The
configuration doubles every time-out (`patience = 2`), so that a loaded
machine does not stop the record at 30 minutes.

## Layout of the project

- `spice/`: one hand-written subcircuit per block, with the reasons for its
  sizes beside the devices. Leaf cells are listed in `signoff/kerbp.toml`;
  `kerbp_res1`, `kerbp_res2` and the top level `kerbp` are included by the
  benches.
- `rtl/`: the encoder in SystemVerilog, its Yosys script, and the converter
  of the synthesised netlist to a SPICE subcircuit of kit cells.
- `benches/`: ngspice decks and the modulator's command bench.
- `kerbp/`: the measurement code (spectrum, STF, image, SNDR, record
  capture, settling) and the behavioural 1-bit loop.
- `tests/`: its tests, the inputs that the project writes in `tests/cases/`,
  and the planted faults in `tests/faults/`.
- `tables/`: the sizing sweeps and their recorded results.
- `doc/`: the design notes (OTAs, resonators, timing), the design review and
  the design failures.
