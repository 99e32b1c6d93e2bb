#!/usr/bin/env python3
"""kerbp modulator tone record"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kerbp import model, rawfile, record, spectrum  # noqa: E402
from kerbp.ngspice import write_spiceinit  # noqa: E402
from parameters import model_parameters  # noqa: E402

FS = spectrum.FS
SLOT = 1 / FS
RELEASE = 300e-9
DISCARD = 32
SAMPLES = 256
TONE = 65 * FS / SAMPLES
AMPLITUDE = 0.15
VCM_IN = 0.8
MODEL_FIRST_SLOT = 33
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def say(text):
    print(f"modulator: {text}", flush=True)


def ngspice(deck, name):
    path = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.sp"
    write_spiceinit(path.parent)
    path.write_text(deck)
    log = path.with_suffix(".log")
    started = time.process_time()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)],
                            cwd=path.parent, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        sys.exit(f"modulator: ngspice failed on {name}: exit {result.returncode} {errors[:3]}")
    return text


def children_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


def swing_limits():
    deck = (ROOT / "benches" / "ota_swing.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in deck[1:]]
    text = ngspice("\n".join([deck[0], header(), *body]) + "\n", "swing")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in ("swing1_mv", "swing2_mv"):
            values[match.group(1).lower()] = float(match.group(2))
    if set(values) != {"swing1_mv", "swing2_mv"}:
        sys.exit(f"modulator: the swing sweep printed {sorted(values)}, not swing1_mv and swing2_mv")
    return values


def tone_deck(stop):
    levels = [f".include {ROOT}/spice/{name}.sp" for name in ("kerbp_res1", "kerbp_res2", "kerbp")]
    saves = ("v(douta) v(doutb) v(clkout) v(xdut.r1p) v(xdut.r1n) v(xdut.r2p) v(xdut.r2n) "
             "v(xdut.p1e) v(xdut.p2e) v(xdut.samp) v(vinp_s) v(vinn_s) v(vdda) v(vddd) v(vrefp) v(vrefn) v(vcm) v(ibias) "
             "i(vsupa) i(vsupd) i(vsrefp) i(vsrefn) i(vscm)")
    return f"""kerbp whole modulator, coherent tone at 10.867 MHz
{header()}{chr(10).join(levels)}
* supplies and references behind their source impedances
vsupa vdda_s 0 {{vdd}}
rsupa vdda_s vdda 0.5
vsupd vddd_s 0 {{vddd}}
rsupd vddd_s vddd 0.5
vsrefp vrefp_s 0 1.10
rsrefp vrefp_s vrefp 10
vsrefn vrefn_s 0 0.50
rsrefn vrefn_s vrefn 10
vscm vcm_s 0 0.80
rscm vcm_s vcm 10
* 10 uA into the IBIAS pin from a high-impedance source
ibias vdda_s ibias 10u
rbias vdda_s ibias 10meg
* 42.8 MHz clock, 100 ps edges, 50 ohm
vclk clk_s 0 pulse(0 {{vddd}} {SLOT / 2:.6e} 100p 100p {SLOT / 2 - 100e-12:.6e} {SLOT:.6e})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 200e-12:.6e} {{vddd}})
rrst rst_s rst_n 50
* input tone, 0.3 V differential peak (-6 dBFS), 100 ohm a side
vinp vinp_s 0 sin({VCM_IN} {AMPLITUDE} {TONE:.10e} 0 0 90)
rinp vinp_s vinp 100
vinn vinn_s 0 sin({VCM_IN} {-AMPLITUDE} {TONE:.10e} 0 0 90)
rinn vinn_s vinn 100
* trim at mid-code 1000b
vt3 trim3 0 {{vddd}}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdda vddd 0 clk rst_n vinp vinn vrefp vrefn vcm ibias trim3 trim2 trim1 trim0 douta doutb clkout kerbp
cdouta douta 0 20f
cdoutb doutb 0 20f
cclkout clkout 0 20f
* Trapezoidal integration with a 1 ns step bound. Against a reference run with
* reltol 1e-4 and a 0.2 ns bound, the resonator outputs at the first 36
* sampling instants after release are within 130 uV (RES1) and 560 uV (RES2)
* at tt, where gear gave 460 uV and 1.2 mV in twice the CPU time.
.options method=trap reltol=1e-3 klu
.tran 1n {stop:.6e}
.control
set num_threads=1
save {saves}
run
set filetype=binary
write tone.raw {saves}
.endc
.end
"""


def decision_instants(time, early, threshold, edges):
    """Last fall of a path's early phase before each capture edge, the instant
    at which the bit captured there was decided. Each must lie between one and
    two slots before its edge."""
    falls = record.crossings(time, early, threshold, rising=False)
    index = np.searchsorted(falls, edges) - 1
    if np.any(index < 0):
        raise spectrum.RecordError("a capture edge comes before any fall of the early phase")
    instants = falls[index]
    lead = (np.asarray(edges) - instants) / SLOT
    if np.any((lead < 1) | (lead > 2)):
        raise spectrum.RecordError(f"the early phase falls {lead.min():.2f} to {lead.max():.2f} slots "
                                   "before the capture edges, not 1 to 2")
    return instants


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            sys.exit(f"modulator: {key} is not set; run this bench through signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])

    say(f"swing sweep at {corner}")
    limits = swing_limits()

    edges = (DISCARD + SAMPLES) // 2
    stop = RELEASE + (edges + 3) * 2 * SLOT
    say(f"tone record at {corner}: {stop * 1e6:.2f} us")
    ngspice(tone_deck(stop), "tone")
    data = rawfile.read(Path(os.environ["SIGNOFF_DIR"]) / "tone.raw")
    t = data["time"]

    bits, capture_edges = record.capture(t, data["v(clkout)"], [data["v(douta)"], data["v(doutb)"]],
                                         vddd / 2, RELEASE, edges)
    stream = spectrum.interleave(bits[:, 0], bits[:, 1])
    (Path(os.environ["SIGNOFF_DIR"]) / "bits.txt").write_text("".join(f"{int(v)}\n" for v in stream))
    kept = stream[DISCARD:]
    tone_dbfs = spectrum.tone_dbfs(kept, TONE, SAMPLES)
    input_dbfs = 20 * np.log10(2 * AMPLITUDE / spectrum.FULL_SCALE_V)
    stf_error = tone_dbfs - (input_dbfs + spectrum.stf_db(TONE))
    image = spectrum.image_dbc(kept, TONE, SAMPLES)

    start, stop_record = capture_edges[DISCARD // 2 - 1], capture_edges[-1]
    instants = np.concatenate([record.crossings(t, data["v(xdut.p1e)"], vddd / 2, rising=False),
                               record.crossings(t, data["v(xdut.p2e)"], vddd / 2, rising=False)])
    instants = np.sort(instants[(instants > start) & (instants < stop_record)]) - 50e-12
    peaks = {}
    for name, plus, minus in (("ota1", "v(xdut.r1p)", "v(xdut.r1n)"), ("ota2", "v(xdut.r2p)", "v(xdut.r2n)")):
        vcm = record.sample(t, data["v(vcm)"], instants)
        sides = np.concatenate([record.sample(t, data[plus], instants) - vcm,
                                record.sample(t, data[minus], instants) - vcm])
        peaks[name] = 1e3 * np.max(np.abs(sides))
    margin = spectrum.swing_margin_mv({"ota1": limits["swing1_mv"], "ota2": limits["swing2_mv"]}, peaks)

    pairs = [(data["v(vdda)"], -data["i(vsupa)"]),
             (data["v(vddd)"], -data["i(vsupd)"]),
             (data["v(vrefp)"], -data["i(vsrefp)"]),
             (data["v(vrefn)"], -data["i(vsrefn)"]),
             (data["v(vcm)"], -data["i(vscm)"]),
             (data["v(ibias)"], np.full_like(t, 10e-6))]
    power = record.average_power(t, pairs, start, stop_record)

    # Run the model on the same stimulus. Its first kept decision, path A's,
    # ends slot 33 after its reset. DOUTA at a capture edge holds the decision
    # clocked at the fall of p2e that ended the previous odd slot, 1.5 slots
    # earlier, so the record's own fall of p2e sets the tone's phase.
    say(f"model on the same stimulus at {corner}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    values, _ = model_parameters(folder / "blocks", say)
    compiled = model.compile_model(folder / "model", values)
    first = decision_instants(t, data["v(xdut.p2e)"], vddd / 2, capture_edges[DISCARD // 2:])[0]
    phase = 2 * np.pi * TONE * (first - (MODEL_FIRST_SLOT + 1) * SLOT) + np.pi / 2
    modelled = model.record(compiled, folder / "model", 2 * AMPLITUDE, TONE, SAMPLES, discard=DISCARD,
                            phase=phase, seed=1, name="tone")
    model_dbfs = spectrum.tone_dbfs(modelled, TONE, SAMPLES)

    print(f"tone_dbfs = {tone_dbfs:.4f}")
    print(f"model_tone_dbfs = {model_dbfs:.4f}")
    print(f"agreement_db = {model_dbfs - tone_dbfs:.4f}")
    print(f"stf_error_db = {stf_error:.4f}")
    print(f"image_dbc = {image:.2f}")
    print(f"swing1_mv = {limits['swing1_mv']:.1f}")
    print(f"swing2_mv = {limits['swing2_mv']:.1f}")
    print(f"peak1_mv = {peaks['ota1']:.1f}")
    print(f"peak2_mv = {peaks['ota2']:.1f}")
    print(f"swing_margin_mv = {margin:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {children_minutes():.2f}")


if __name__ == "__main__":
    main()
