"""Tests of the block-figure reductions, on synthetic records."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocksim  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def one_pole_tables(folder, number, dc, pole):
    """Injection tables whose double-injection loop gain is dc / (1 + j f / pole)."""
    frequency = np.logspace(1, 10, 217)
    loop = dc / (1 + 1j * frequency / pole)
    # equal voltage and current ratios X give (X - 1) / 2, so X = 2 T + 1
    ratio = 2 * loop + 1
    returned = ratio / (1 + ratio)
    write_table(Path(folder) / f"ota{number}_voltage.txt",
                {"frequency": frequency, "back_re": ratio.real, "back_im": ratio.imag,
                 "forward_re": np.full_like(frequency, 3e4), "forward_im": np.zeros_like(frequency)})
    write_table(Path(folder) / f"ota{number}_current.txt",
                {"frequency": frequency, "returned_re": returned.real, "returned_im": returned.imag})


def test_loop_figures_of_a_one_pole_loop(tmp_path):
    one_pole_tables(tmp_path, 1, 1e4, 1e4)
    figures = blocksim.loop_figures(tmp_path, 1)
    assert figures["gain"] == pytest.approx(3e4)
    assert figures["loop_gain"] == pytest.approx(1e4, rel=1e-3)
    assert figures["unity_hz"] == pytest.approx(1e8, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=0.5)


def test_loop_that_never_crosses_unity_fails(tmp_path):
    one_pole_tables(tmp_path, 2, 0.5, 1e4)
    with pytest.raises(blocksim.SimulationError, match="never falls through 1"):
        blocksim.loop_figures(tmp_path, 2)


def steps(rise, fall, size=1.06):
    """Differential output that slews at rise V/s up and fall V/s down after each step."""
    time = np.linspace(0, blocksim.STEP_STOP, 45001)
    up = np.clip((time - blocksim.STEP_AT[0]) * rise, 0, size)
    down = np.clip((time - blocksim.STEP_AT[1]) * fall, 0, size)
    wave = up - down
    return {"time": time, "v(outp1)": 0.8 + wave / 2, "v(outn1)": 0.8 - wave / 2}


def test_step_slew_takes_each_direction():
    slopes, moved = blocksim.step_slew(steps(2.5e8, 2e8), 1)
    assert slopes["rise"] == pytest.approx(2.5e8, rel=1e-3)
    assert slopes["fall"] == pytest.approx(2e8, rel=1e-3)
    assert moved == pytest.approx([1.06, -1.06], abs=1e-6)


def test_step_that_is_not_followed_gives_its_movement():
    slopes, moved = blocksim.step_slew(steps(2.5e8, 2e8, size=0.1), 1)
    rate = max(map(abs, moved)) / (blocksim.STEP_AT[1] - blocksim.STEP_AT[0])
    assert slopes == {"rise": pytest.approx(rate), "fall": pytest.approx(rate)}
    assert rate < 0.2 * blocksim.STEP_V / 20e-9


def test_step_larger_than_the_drive_fails():
    with pytest.raises(blocksim.SimulationError, match="more than"):
        blocksim.step_slew(steps(2.5e8, 2e8, size=1.4), 1)


def test_unfinished_step_keeps_its_slope():
    slopes, moved = blocksim.step_slew(steps(2.5e8, 2e8, size=0.5), 1)
    assert slopes["rise"] == pytest.approx(2.5e8, rel=0.02)
    assert slopes["fall"] == pytest.approx(2e8, rel=0.02)


def test_storage_capacitance_averages_each_pair():
    network = [("c1", "caa_s", "caa_o"), ("c2", "caa_o", "caa_s"), ("c3", "cba_s", "cba_o"),
               ("c4", "caa_s", "0"), ("c5", "cab_s", "cab_o"), ("c6", "cbb_s", "cbb_o")]
    values = {"c1": 1e-12, "c2": 1.5e-12, "c3": 2.6e-12, "c4": 9e-12, "c5": 2e-12, "c6": 3e-12}
    assert blocksim.storage_capacitance(network, values, "a") == pytest.approx(2.55e-12)
    assert blocksim.storage_capacitance(network, values, "b") == pytest.approx(2.5e-12)


def test_missing_storage_plate_fails():
    network = [("c1", "caa_s", "caa_o")]
    with pytest.raises(blocksim.SimulationError, match="no capacitor joins"):
        blocksim.storage_capacitance(network, {"c1": 1e-12}, "a")


def test_ngspice_log_problems_are_found():
    found = [line for line in ("Error: measure  tx  when(WHEN) : out of interval",
                               " meas tran tx when v(b)=2 rise=1 failed!",
                               "doAnalyses: TRAN:  Timestep too small; time = 1e-14",
                               "Warning from checkvalid: vector tx is not available or has zero length.",
                               "Note: Starting dynamic gmin stepping",
                               "Warning: redefinition of .subckt kerbp_boost_n, ignored")
             if blocksim.PROBLEMS.search(line)]
    assert len(found) == 4


def trim_network(groups):
    """Both sides of both paths: a bottom-plate unit, the trim groups and
    floating divider nodes tied to ground, each group's own value in F."""
    network, values = [], {}
    for side in blocksim.SIDES:
        elements = [(f"cu_{side}", f"b{side}", f"s{side}", 490e-15),
                    (f"ck_{side}", f"k{side}1", "0", 1e-15), (f"cm_{side}", f"m{side}", f"k{side}1", 1e-15)]
        elements += [(f"cg{bit}_{side}", f"g{side}{bit}", f"s{side}", value) for bit, value in enumerate(groups)]
        for name, first, second, value in elements:
            network.append((name, first, second))
            values[name] = value
    return network, values


def test_trim_weights_are_each_group_bit_zero_first():
    network, values = trim_network([1.1e-15, 2.2e-15, 3.5e-15, 7.0e-15])
    weights = blocksim.trim_weights(network, values)
    assert weights == pytest.approx([1.1e-15, 2.2e-15, 3.5e-15, 7.0e-15], rel=1e-9)
    middle = blocksim.sampling_capacitance(network, values, "b", blocksim.MID_CODE)
    assert middle == pytest.approx(490e-15 + 7.0e-15, rel=1e-9)


def test_white_noise_splits_flicker_below_fs4():
    # flat 10 nV/rtHz to 1 GHz, plus 1/f below a 1 MHz corner
    frequency = np.logspace(3, 9, 6001)
    white = 10e-9
    density = white * np.sqrt(1 + 1e6 / frequency)
    kept, flicker = blocksim.white_noise(frequency, density)
    quarter = blocksim.spectrum.FS / 4
    capped = white ** 2 * (1 + 1e6 / quarter) * (quarter - 1e3)
    above = white ** 2 * (1e9 - quarter + 1e6 * np.log(1e9 / quarter))
    total = white ** 2 * (1e9 - 1e3 + 1e6 * np.log(1e9 / 1e3))
    assert kept == pytest.approx(np.sqrt(capped + above), rel=1e-3)
    assert flicker == pytest.approx(np.sqrt(total - capped - above), rel=0.01)


def test_white_noise_of_a_flat_density_has_no_flicker():
    frequency = np.logspace(3, 9, 601)
    kept, flicker = blocksim.white_noise(frequency, np.full_like(frequency, 5e-9))
    assert kept == pytest.approx(5e-9 * np.sqrt(1e9 - 1e3), rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(3, 6, 100), np.full(100, 1e-9)),              # stops short of fs/4
    (np.logspace(3, 9, 100), np.full(99, 1e-9)),               # lengths differ
    (np.logspace(3, 9, 100)[::-1], np.full(100, 1e-9)),        # falling frequencies
    (np.logspace(3, 9, 100), np.r_[np.full(99, 1e-9), np.nan]),
])
def test_white_noise_refuses_a_garbled_spectrum(frequency, density):
    with pytest.raises(blocksim.SimulationError):
        blocksim.white_noise(frequency, density)


def test_feedback_factor_reads_summing_over_output(tmp_path):
    frequency = np.logspace(1, 10, 217)
    back = np.full(frequency.shape, 0.6 * 3e3, dtype=complex)
    forward = np.full(frequency.shape, 3e3, dtype=complex)
    write_table(tmp_path / "ota1_voltage.txt", {"frequency": frequency, "back_re": back.real, "back_im": back.imag,
                                                "forward_re": forward.real, "forward_im": forward.imag})
    assert blocksim.feedback_factor(tmp_path, 1) == pytest.approx(0.6)
    write_table(tmp_path / "ota2_voltage.txt", {"frequency": frequency, "back_re": 3 * forward.real,
                                                "back_im": back.imag, "forward_re": forward.real,
                                                "forward_im": forward.imag})
    with pytest.raises(blocksim.SimulationError, match="feedback factor"):
        blocksim.feedback_factor(tmp_path, 2)


def test_contributors_rank_device_totals_in_either_order():
    parts = {"onoise_total.m.xcore1.xinp.msky130_fd_pr__nfet_01v8_lvt": 2e-5,
             "onoise_total.m.xcore1.xinp.msky130_fd_pr__nfet_01v8_lvt.id": 1.9e-5,
             "onoise_total.m.xcore1.xinp.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.5e-5,
             "onoise_total.m.xcore1.xsnkp.msky130_fd_pr__nfet_01v8": 3e-5}
    for ordered in (parts, dict(reversed(list(parts.items())))):
        ranked = blocksim.contributors(ordered)
        assert ranked == [("xcore1.xsnkp", 3e-5), ("xcore1.xinp", 2e-5)]
