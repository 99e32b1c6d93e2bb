# kerbp

kerbp is a 10.7 MHz fs/4 bandpass sigma-delta modulator, a hard macro on SKY130
for the IF of an FM receiver in a wireless microcontroller. It digitises a
200 kHz channel at 10.7 MHz, sampled at fs = 42.8 MHz, with a fourth-order loop
of two double-delay single-opamp switched-capacitor resonators with double
sampling: two interleaved paths, A and B, share each OTA, and each path has its
own 1-bit comparator and DAC. Path B's first sampling capacitors carry a 4-bit
trim of the A to B path mismatch. The macro runs from 1.8 V (1.62 to 1.98 V,
-40 to 85 C).

This is the second stage. Every block is a transistor circuit, the corners
and their crossings are closed, and the first resonator's unit capacitor array
(`kerbp_res1_caps`) is drawn by a gdstk script, clean in Magic DRC and netgen
LVS, and extracted. Every bench that holds the first resonator simulates that
extraction. Path A against path B is measured on 100 mismatch samples at each
corner, and the trim reaches 4.8 sigma or more of it at both ends
(doc/corners.rst). The model, the trim procedure, the encoder's flow and the
datasheet come in the next stage (see `signoff/pending`).

Every figure below says where it comes from: the **model**, the
**schematic** (hand-written SPICE transistors with junction areas and
estimated wire loads), or an **extracted** layout. In this release a figure
marked "extracted array" comes from schematic transistors with the first
resonator's drawn capacitor array as extracted by Magic (capacitance only);
the second resonator's array is still a schematic with estimated loads.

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

Each value is the worst over the corners, temperatures and samples that its
row names, from the CI run of commit a046f5c on 2026-12-23 (`bash .ci/run`
on a clean clone, which runs `signoff run` on both configurations). A
single bench at one corner is run with `signoff sim signoff/kerbp.toml BENCH
--corner C`. "Extracted array" means schematic transistors with the first
resonator's drawn capacitor array as extracted.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| ota_gain | >= 75 dB | 84.3 dB | ss_cold, 85 C | schematic |
| ota_stability | >= 60 deg | 79.9 deg | ss_cold, -40 C | schematic |
| cmfb_stability | >= 45 deg | 78.4 deg | ss_cold, -40 C | schematic |
| booster_stability | >= 45 deg | 55.6 deg | ff_hot, -40 C | schematic |
| res1_settling | <= 18 ns | 17.02 ns | ss_cold, 85 C | extracted array |
| res2_settling | <= 18 ns | 13.26 ns | ss_cold, 85 C | schematic |
| function_typical | within ±1 dB | -0.10 dB | tt | extracted array |
| stf_tone | within ±1 dB | -0.27 dB | ss_cold | extracted array |
| swing | margin >= 0 mV | 275.6 mV | ff_hot | extracted array |
| power | <= 15 mW | 4.47 mW | tt | extracted array |
| startup | <= 748 ns | 630.8 ns | ss_cold | extracted array |
| trim_centred | within ±0.5 LSB | 0 LSB | all three | extracted array alone |
| peak_sndr | >= 66 dB | not measured | | model (not built) |
| agreement | within ±1 dB | not measured | | model (not built) |
| image_after_trim | <= -60 dBc | not measured | | model (not built) |
| logic_bench, logic_reset, logic_route, logic_slack | 0 / 0 / 0 / >= 0 ns | not measured | | encoder benches (not built) |

Rows of the project's own:

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| tone_side (image of the tone about fs/4) | <= -20 dBc | -29.98 dBc | tt | extracted array |
| phase_gap, phase_gap_return | 0.5 to 1 ns | 0.638 ns | ff_hot | schematic |
| early_lead | 0.2 to 0.5 ns | 0.298 ns | ff_hot | schematic |
| sampling_skew (systematic) | ±2 ps | +0.002 ps | ss_cold | schematic |
| sampling_skew_spread (mean and 3 sigma, 10 samples) | ±4.5 ps | -0.03 ps | ff_hot | schematic, mismatch |
| sample_first | >= 0.05 ns | 0.131 ns | ff_hot | schematic |
| sample_held | >= 0.1 ns | 0.321 ns | ss_cold | schematic |
| storage_phases_open | <= 0 ns | -0.644 ns | ff_hot | schematic |
| summing_side_first | >= 0.05 ns | 0.268 ns | ff_hot | schematic |
| cmclk_match | <= 5 ps | 0.1 ps | ff_hot | schematic |
| comparator_decision | <= 1 ns | 0.615 ns | ss_cold | schematic |
| comparator_offset_a, comparator_offset_b | ±20 mV, 6 samples | 5.97 mV, 6.44 mV | ss_cold | schematic, mismatch |
| comparator_offset_spread (mean and 3 sigma, 100 samples) | ±20 mV | 11.55 mV | tt | schematic, mismatch |
| res1_trim_reach | -8 to +7 LSB, 6 samples | -1.60 LSB | ss_cold | extracted array, mismatch |
| res1_trim_span (mean and 3 sigma, 6 samples) | -8 to +7 LSB | -2.99 to +2.14 LSB | ss_cold | extracted array, mismatch |

The modulator record reads the 10.867 MHz tone at -0.10 dB (tt), -0.27 dB
(ss_cold) and -0.09 dB (ff_hot) from the design's linear STF, where the ideal
1-bit loop reads -0.29 dB. The tone's image about fs/4 reads -30.0 dBc at tt,
-55.8 dBc at ss_cold and -30.4 dBc at ff_hot. A 256-sample record's image bin
says little about the path mismatch. The ideal 1-bit loop, with no mismatch at
all, gives -56.9 dBc at the median and -29.0 dBc at the worst over 360
starting phases of the same tone (`benches/loop_image.py`). A fit of each slot
class's resonator coefficients on the three records of the same CI run
(`benches/path_fit.py`) finds RES1's four classes alike within 0.3% in pole,
input and DAC gain at tt and ff_hot. At ss_cold, where the fit leaves 0.8 mV
rms against 0.2 to 0.3 mV, they spread by 0.4% in pole and 1.9% in input gain,
and the spread does not follow the path. The row `tone_side` (at most -20 dBc)
therefore only guards the output pairing, and the path mismatch is measured by
`res1_paths`.

Path A against path B, from the mismatch bench `res1_paths` and its Monte
Carlo of 100 samples at each corner (doc/corners.rst, commit 0fd4706,
schematic transistors with mismatch on the extracted array): the
sampling skew has a standard deviation of 2.1 ps at tt, 2.6 ps at ss_cold and
0.9 ps at ff_hot, above its 1.5 ps budget at the first two, and the tracking
time constants differ by 0.5, 2.7 and 0.1 ps. Along the trim's direction the
path mismatch has a sigma of 2.2, 3.6 and 1.0 ps, against a trim step of 2.5,
2.6 and 2.4 ps, so codes 0000b and 1111b reach 9.6 and 7.6 sigma at tt, 5.8
and 4.8 sigma at ss_cold, and 20.9 and 16.1 sigma at ff_hot, and no sample
lies outside the span. The image at 10.64 MHz that the mismatch predicts
before trim is -70.2 dBc at its worst (ss_cold). The same run also put 3 of
200 comparator offsets at each corner beyond 20 mV, so the comparator's input
pair was widened, and its offset now has a 3 sigma of 11.4 to 11.6 mV on 100
draws at each corner (`comparator_offset`). On the extracted array the paths'
capacitances at 1000b are equal to the step (`res1_caps`, mid-code error 0 LSB
at every corner), because path B is path A turned half a turn. The trim step
there is 0.971 fF at tt, 0.19% of Cs.

## Commands

On a fresh machine with the tools listed below, from the project's root:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && . .venv/bin/activate && make tone

sets up the Python package, builds the encoder netlist and the first
resonator's capacitor array (GDS in `build/gds/`), and runs the modulator's
transistor tone record at tt on the array's extraction, printing its figures
(`tone_dbfs`, `stf_error_db`, `image_dbc`, `swing_margin_mv`, `power_mw`).

    make test

runs the tests of the measurement code (`pytest` on `tests/`).

`make tables` sweeps the sizing tables (gm/ID, TG on-resistance, gate delay)
at tt, ss_cold and ff_hot; its results are recorded in `tables/`. `make
crossings` runs each block's shortest bench at the crossings of the corners,
and `make mismatch` runs 100 mismatch samples of path A against path B at
each corner; their results are recorded in doc/corners.rst. None of these is
a CI step. `bash .ci/run` is the whole CI.

## Sign-off

The project needs the sign-off command `signoff` (see `signoff help`), which
judges what the project builds. `signoff/kerbp.toml` runs the benches at
every corner that the locked limits name and holds each figure to its row.
`signoff/kerbp_res1_caps.toml` holds the drawn array: Magic and KLayout DRC,
netgen LVS, the row `trim_centred` on its extraction, and the planted layout
fault. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

Other tools: ngspice 45, Magic, Netgen, KLayout, Yosys (with read_slang),
Icarus Verilog, GNU make, Python 3.11 with gdstk (from the package index)
and the SKY130 kit in `$PDK_ROOT`.

## CPU time

From the CI run of commit a046f5c on a clean clone, 2026-12-23 on this
machine (8 cores), one ngspice thread a run. The whole CI took 27.6 minutes,
of which `signoff run signoff/kerbp.toml` took 19.4 minutes for its benches
and `signoff run signoff/kerbp_res1_caps.toml` about 4 minutes, most of it
the planted layout fault.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator (swing sweep and 288-sample record), CPU | 16.4 min | 17.5 min | 15.9 min |
| res1_paths, one sample, CPU | | 2.4 to 2.9 min | 2.4 to 2.9 min |
| comparator_offset, one sample, wall | 1.7 s | | |

The comparator_offset figure comes from a separate run of its 100 tt samples
on one core (`signoff sim signoff/kerbp.toml comparator_offset --corner tt
--samples 100 -j 1`, 2026-12-23, 167 s), not from the CI run.

The modulator record uses trapezoidal integration, which halved its CPU time
against gear with smaller errors against a tight reference (design review,
T5). The figures above come from a fully loaded machine. With fewer runs
beside it the tt record took 12.2 and 13.2 CPU minutes (two `signoff sim`
runs of 2026-12-22), inside its 15-minute budget, so the budget is met only
on a machine that is not fully loaded. The configuration still doubles every
time-out (`patience = 2`).

## Layout of the project

- `spice/`: one hand-written subcircuit per block, with the reasons for its
  sizes beside the devices. Leaf cells are listed in `signoff/kerbp.toml`;
  `kerbp_res1`, `kerbp_res2` and the top level `kerbp` are included by the
  benches.
- `rtl/`: the encoder in SystemVerilog, its Yosys script, and the converter
  of the synthesised netlist to a SPICE subcircuit of kit cells.
- `benches/`: ngspice decks, the command benches of the modulator and of
  path A against path B, and the crossing and Monte Carlo scripts.
- `kerbp/`: the measurement code (spectrum, STF, image, SNDR, record
  capture, settling) and the behavioural 1-bit loop.
- `tests/`: its tests, the inputs that the project writes in `tests/cases/`,
  and the planted faults in `tests/faults/`.
- `layout/`: the gdstk script that draws `kerbp_res1_caps`.
- `tables/`: the sizing sweeps and their recorded results.
- `doc/`: the design notes (OTAs, resonators, timing, the drawn array,
  corners and mismatch), the design review and the design failures.
