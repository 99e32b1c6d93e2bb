# kerbp

kerbp is a 10.7 MHz fs/4 bandpass sigma-delta modulator, a hard macro on SKY130
for the IF of an FM receiver in a wireless microcontroller. It digitises a
200 kHz channel at 10.7 MHz, sampled at fs = 42.8 MHz, with a fourth-order loop
of two double-delay single-opamp switched-capacitor resonators with double
sampling: two interleaved paths, A and B, share each OTA, and each path has its
own 1-bit comparator and DAC. Path B's first sampling capacitors carry a 4-bit
trim of the A to B path mismatch. The macro runs from 1.8 V (1.62 to 1.98 V,
-40 to 85 C).

This is the third stage: the whole specification is built. Every block is a
transistor circuit, the corners and their crossings are closed, and the first
resonator's unit capacitor array (`kerbp_res1_caps`) is drawn by a gdstk
script, clean in Magic DRC and netgen LVS, and extracted. A real-number
SystemVerilog model of the loop (`model/`) takes its parameters from
transistor block simulations at each corner and gives the peak SNDR and the
trim. The tester's trim procedure (`kerbp/trim.py`), the decimation and
spectra (`kerbp/decimate.py`), the encoder's self-checking bench and its
stock OpenROAD flow, and the datasheet (doc/datasheet.rst) are in.
`signoff/pending` lists the second resonator's array, which is not drawn
yet, the 100-sample mismatch run of `res1_paths`, which was not repeated
after its sharing runs moved to their own operating point, the held-noise
check `res1_noise`, which misses its aim, and the specification's row
`image_after_trim` with the project's `res1_trim_reach` and
`res1_trim_span`, because 3 of the trim bench's 120 draws give no figure
(doc/failures.rst).

The amplifier bench loads each OTA with its resonator's own networks, so the
amplifier rows and the model's amplifier parameters are the design's. The
model takes the noise that the storage pair keeps, and the noise that the
summing node carries into the next transfer, from `.noise` of that circuit.
OTA1 was resized for noise and the first resonator's summing-side storage
switches were made smaller (doc/ota.rst). On the corrected bench this raised
the model's peak SNDR from 74.07, 75.68 and 73.78 dB (`signoff sim
signoff/kerbp.toml model` at tt, ss_cold and ff_hot on commit 7ca8496 with
the bench and model changes in the working tree) to 76.88, 77.49 and
74.87 dB (the CI run of 7067416).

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
row names, from the CI run of commit 7067416 on 2026-12-23 (`bash .ci/run`
on a clean clone with an empty HOME, which runs `signoff run` on both
configurations). That run ended SIGNOFF FAIL on signoff/kerbp.toml: 3 of the
trim bench's 120 draws gave no figure, because the amplifier bench found a
wrong operating point on them (signoff/pending), so `image_after_trim`,
`res1_trim_reach` and `res1_trim_span` stand in signoff/pending with their
figures on the other 117 draws and the configuration now ends SIGNOFF OPEN.
signoff/kerbp_res1_caps.toml ended SIGNOFF PASS. A single bench at one corner
is run with `signoff sim signoff/kerbp.toml BENCH --corner C`. "Extracted
array" means schematic transistors with the first resonator's drawn capacitor
array as extracted.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| ota_gain | >= 75 dB | 85.5 dB | ss_cold, 85 C | extracted array in the amplifier bench |
| ota_stability | >= 60 deg | 70.4 deg | ss_cold, -40 C | extracted array in the amplifier bench |
| cmfb_stability | >= 45 deg | 61.9 deg | ss_cold, -40 C | extracted array in the amplifier bench |
| booster_stability | >= 45 deg | 55.6 deg | ff_hot, -40 C | extracted array in the amplifier bench |
| res1_settling | <= 18 ns | 10.83 ns | tt, 85 C | extracted array |
| res2_settling | <= 18 ns | 13.26 ns | ss_cold, 85 C | schematic |
| function_typical | within ±1 dB | -0.11 dB | tt | extracted array |
| stf_tone | within ±1 dB | -0.31 dB | ff_hot | extracted array |
| swing | margin >= 0 mV | 190.4 mV | ff_hot | extracted array |
| power | <= 15 mW | 4.47 mW | tt | extracted array |
| startup | <= 748 ns | 630.8 ns | ss_cold | extracted array |
| trim_centred | within ±0.5 LSB | 0 LSB | all three | extracted array alone |
| peak_sndr | >= 66 dB | 74.87 dB | ff_hot | model |
| peak_sndr_stretch | >= 74 dB | 74.87 dB | ff_hot | model |
| agreement | within ±1 dB | -0.19 dB | ss_cold | model against extracted array |
| image_before_trim (40 seeds a corner) | reported | -68.75 dBc on 117 draws | ss_cold | model, transistor mismatch |
| image_after_trim (40 seeds a corner) | <= -60 dBc | -75.53 dBc on 117 draws, 3 without a figure | ff_hot | model, transistor mismatch |
| image_after_trim_stretch | <= -70 dBc | -75.53 dBc on 117 draws | ff_hot | model, transistor mismatch |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | Icarus, RTL and gate netlist |
| logic_route, logic_slack | 0, >= 0 ns | 0, 0.207 ns | slow and fast Liberty | stock OpenROAD flow |

The peak SNDR is 76.88 dB at tt and 77.49 dB at ss_cold in the same run, all
at -1 dBFS. Rows of the project's own:

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| sndr_tone_position (worst of nine tones, 10.61 to 10.79 MHz) | >= 66 dB | 70.23 dB at 10.70 MHz | ff_hot | model |
| tone_side (image of the tone about fs/4) | <= -20 dBc | -29.63 dBc | tt | extracted array |
| phase_gap, phase_gap_return | 0.5 to 1 ns | 0.638 ns | ff_hot | schematic |
| early_lead | 0.2 to 0.5 ns | 0.298 ns | ff_hot | schematic |
| sampling_skew (systematic) | ±2 ps | +0.002 ps | ss_cold | schematic |
| sampling_skew_spread (mean and 3 sigma, 10 samples) | ±4.5 ps | -0.03 ps | ff_hot | schematic, mismatch |
| sample_first | >= 0.05 ns | 0.131 ns | ff_hot | schematic |
| sample_held | >= 0.1 ns | 0.321 ns | ss_cold | schematic |
| storage_phases_open | <= 0 ns | -0.644 ns | ff_hot | schematic |
| summing_side_first | >= 0.05 ns | 0.276 ns | ff_hot | schematic |
| cmclk_match | <= 5 ps | 0.1 ps | ff_hot | schematic |
| comparator_decision | <= 1 ns | 0.615 ns | ss_cold | schematic |
| comparator_offset_each (every one of 100 draws a corner) | ±20 mV | -9.26 mV | ff_hot | schematic, mismatch |
| comparator_offset_spread (mean and 3 sigma, 100 draws a corner) | ±20 mV | 11.55 mV | tt | schematic, mismatch |
| res1_trim_reach (every draw, part of the end code's reach) | -1 to +1 | +0.48 on 117 draws | ss_cold | extracted array, mismatch |
| res1_trim_span (mean and 3 sigma, part of the reach) | -1 to +1 | -0.59 to +0.69 on 117 draws | ss_cold | extracted array, mismatch |

The held-noise bench `res1_noise` (doc/resonator.rst) is not a CI row: on
one run at tt its seeded transistor transient holds 2.4 dB less noise than
the model's prediction from the transfer phase, so the model's amplifier
noise is pessimistic by up to that, and each transient costs 27 CPU minutes.

The modulator record reads the 10.867 MHz tone at -0.11 dB (tt), -0.09 dB
(ss_cold) and -0.31 dB (ff_hot) from the design's linear STF, where the
ideal 1-bit loop reads -0.29 dB. The paragraphs below on the tone's image and
on path A against path B are from the CI run of commit 3edf5d1 and the
mismatch run of commit 0fd4706, before the amplifier and summing-node
changes of this release, and are kept as they were.

A 256-sample record's image bin
says little about the path mismatch. The ideal 1-bit loop, with no mismatch at
all, gives -56.9 dBc at the median and -29.0 dBc at the worst over 360
starting phases of the same tone (`benches/loop_image.py`). A fit of each slot
class's resonator coefficients on the three records of the same CI run
(`benches/path_fit.py`) finds RES1's four classes alike within 0.3% in pole,
input and DAC gain at tt and ff_hot. At ss_cold, where the fit leaves 0.8 mV
rms against 0.2 to 0.3 mV, they spread by 0.4% in pole and 1.9% in input gain,
and the spread does not follow the path. The row `tone_side` (at most -20 dBc)
therefore only guards the output pairing, and the path mismatch is measured by
the block simulations of the `trim` bench and by `res1_paths`.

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

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && . .venv/bin/activate && make model

sets up the Python package and runs the real-number model on its typical
parameters (`kerbp/typical.json`) in Icarus Verilog, in about half a minute:
the SNDR in the 200 kHz channel at eleven input levels, the peak, the
dynamic range and the -6 dBFS tone against the STF. It first prints the run
that the typical parameters came from. `make typical` writes them again from
the `model` bench at tt (about two minutes).

    make tone

builds the encoder netlist and the first resonator's capacitor array (GDS in
`build/gds/`) and runs the modulator's transistor tone record at tt on the
array's extraction, with the model on the same stimulus, printing its
figures (`tone_dbfs`, `stf_error_db`, `image_dbc`, `swing_margin_mv`,
`power_mw`, `model_tone_dbfs`, `agreement_db`). It takes about a quarter of
an hour.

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
Icarus Verilog, Verilator, OpenROAD with its stock flow scripts in
`$FLOW_HOME`, GNU make and patch, Python 3.11 with numpy, matplotlib and
gdstk (from the package index) and the SKY130 kit in `$PDK_ROOT`.

## CPU time

From the CI run of commit 7067416 on a clean clone, 2026-12-23 on this
machine (8 cores), one ngspice thread a run. The whole CI took 58.1 minutes,
over the 45-minute bound of this release and the 30-minute aim. `signoff run
signoff/kerbp.toml` spent 44.2 minutes on its rows and 2.8 on its three
planted faults, and `signoff run signoff/kerbp_res1_caps.toml` about 5
minutes. The amplifier bench now carries both resonators' networks, the
trim bench adds an offset search and an SNDR record a draw, and the model
bench sweeps nine tone positions.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator (swing sweep, 288-sample record, block simulations and model), CPU | 21.72 min | 22.13 min | 21.82 min |
| model (block simulations, eleven levels and nine tone positions), CPU | 1.33 min | 1.97 min | 1.33 min |
| trim, one draw (block simulations, offset search, Verilator build, 8 records), CPU | 1.48 to 2.24 min | 1.49 to 2.54 min | 1.23 to 2.02 min |
| encoder_flow, wall | about 75 s, once | | |

The modulator record uses trapezoidal integration, which halved its CPU time
against gear with smaller errors against a tight reference (design review,
T5). The record and the model's block simulations together now take about
22 CPU minutes a corner on a fully loaded machine, over the record's
15-minute budget. The configuration doubles every time-out (`patience = 2`).

## Layout of the project

- `spice/`: one hand-written subcircuit per block, with the reasons for its
  sizes beside the devices. Leaf cells are listed in `signoff/kerbp.toml`;
  `kerbp_res1`, `kerbp_res2` and the top level `kerbp` are included by the
  benches.
- `rtl/`: the encoder in SystemVerilog, its Yosys script, and the converter
  of the synthesised netlist to a SPICE subcircuit of kit cells.
- `model/`: the real-number model of the loop and its testbench.
- `benches/`: ngspice decks, the command benches (modulator, path A against
  path B, held amplifier noise, model, trim, encoder bench and flow), the
  block simulations that give the model its parameters, the writer of the
  typical parameter set, and the crossing and Monte Carlo scripts.
- `flow/`: the encoder's stock-flow configuration and constraints.
- `kerbp/`: the measurement code (spectrum, STF, image, SNDR, record
  capture, settling, decimation), the trim procedure, the model's runner,
  its typical parameters (`typical.json`, written by `make typical`) and the
  behavioural 1-bit loop.
- `tests/`: its tests, the inputs that the project writes in `tests/cases/`,
  and the planted faults in `tests/faults/`.
- `layout/`: the gdstk script that draws `kerbp_res1_caps`.
- `tables/`: the sizing sweeps and their recorded results.
- `doc/`: the datasheet with its curves and their generator
  (`doc/plots.py`), the design notes (OTAs, resonators, timing, the drawn
  array, corners and mismatch, the model), the design review and the design
  failures.
