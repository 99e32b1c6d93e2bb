import numpy as np
import pytest

from kerbp import loop, model, spectrum

FS = spectrum.FS
# the design's nominal capacitors and instants, not the typical set's
IDEAL = model.NOMINAL | {"NOISE_ON": 0, "GAIN1": 1e15, "LOOP1": 1e15, "GAIN2": 1e15, "LOOP2": 1e15,
                         "UNITY1": 1e15, "UNITY2": 1e15, "SLEW1": 1e18, "SLEW2": 1e18}


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return model.compile_model(folder, IDEAL), folder


def test_ideal_model_is_the_loop_equations(ideal):
    # The first path A decision that the bench writes ends slot 1, whose
    # first resonator transfer took the input at the end of slot 0.
    compiled, folder = ideal
    count, amplitude, tone, phase = 4000, 0.3, 10.76e6, 0.3
    bits = model.record(compiled, folder, amplitude, tone, count, phase=phase)
    index = np.arange(count + 4)
    x = amplitude / spectrum.FULL_SCALE_V * np.sin(2 * np.pi * tone * (index + 1) / FS + phase)
    decisions, _, _ = loop.run(x)
    assert np.array_equal(bits, decisions[1:1 + count])


def test_ideal_model_reads_the_tone_as_the_loop_does(ideal):
    compiled, folder = ideal
    count = 256
    tone = 65 * FS / count
    bits = model.record(compiled, folder, 0.3, tone, count, discard=32, phase=np.pi / 2)
    error = spectrum.tone_dbfs(bits, tone, count) - (-6.0206 + spectrum.stf_db(tone))
    assert -0.45 < error < -0.15


def test_path_delay_makes_its_image(tmp_path):
    # A path B instant late by dt gives an image of omega dt / 2 in
    # quadrature; 40 ps is well above the loop's own image.
    count, tone = 1070 * 32, 10.76e6
    compiled = model.compile_model(tmp_path, IDEAL | {"DELAY_B": 40e-12})
    bits = model.record(compiled, tmp_path, 0.3, tone, count, discard=500)
    image = spectrum.image_ratio(bits, tone, count)
    expected = 2 * np.pi * tone * 40e-12 / 2
    assert abs(image) == pytest.approx(expected, rel=0.2)
    assert abs(image.imag) > 3 * abs(image.real)


def test_trim_ends_move_the_image_in_opposite_directions(tmp_path):
    count, tone = 1070 * 32, 10.76e6
    compiled = model.compile_model(tmp_path, {})
    low, high = (spectrum.image_ratio(model.record(compiled, tmp_path, 0.3, tone, count, discard=500,
                                                   code=code, seed=3), tone, count) for code in (0, 15))
    step = 2 * np.pi * tone * 2.5e-12 / 2
    assert 5 * step < abs(low) < 11 * step and 5 * step < abs(high) < 11 * step
    assert np.real(low * np.conj(high)) < -0.8 * abs(low) * abs(high)


@pytest.mark.parametrize("code", [0b0101, 0b1010, 0b0000])
def test_each_trim_bit_adds_its_own_weight(tmp_path, code):
    # Weights far from binary, so that a swapped or mid-code-linear bit gives other decisions
    weights = {"TRIM_W3": 40e-15, "TRIM_W2": 4e-15, "TRIM_W1": 30e-15, "TRIM_W0": 11e-15}
    compiled = model.compile_model(tmp_path, IDEAL | weights)
    count, amplitude, tone, phase = 4000, 0.3, 10.76e6, 0.3
    bits = model.record(compiled, tmp_path, amplitude, tone, count, phase=phase, code=code)
    cs1b = model.NOMINAL["CS1B"] + sum(weights[f"TRIM_W{bit}"] * ((code >> bit & 1) - (bit == 3))
                                        for bit in range(4))
    index = np.arange(count + 4)
    x = amplitude / spectrum.FULL_SCALE_V * np.sin(2 * np.pi * tone * (index + 1) / FS + phase)
    # The record starts one sample into the loop's, so the loop's even
    # samples are the model's path B
    decisions, _, _ = loop.run(x, g1=cs1b / model.NOMINAL["CH1B"], g1_b=spectrum.G1)
    assert np.array_equal(bits, decisions[1:1 + count])
    linear = model.NOMINAL["CS1B"] + (code - model.MID_CODE) * weights["TRIM_W0"]
    decisions, _, _ = loop.run(x, g1=linear / model.NOMINAL["CH1B"], g1_b=spectrum.G1)
    assert not np.array_equal(bits, decisions[1:1 + count])


def test_noise_follows_its_seed(tmp_path):
    compiled = model.compile_model(tmp_path, {})
    first, again, other = (model.record(compiled, tmp_path, 0.3, 10.76e6, 2000, seed=seed) for seed in (5, 5, 6))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_unknown_or_missing_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path, {"GAIN3": 1.0})
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path, {"UNITY1": float("nan")})


def test_out_of_range_code_fails(ideal):
    compiled, folder = ideal
    with pytest.raises(model.ModelError):
        model.record(compiled, folder, 0.3, 10.76e6, 100, code=16)


def test_a_broken_run_fails(tmp_path, ideal):
    _, folder = ideal
    with pytest.raises(model.ModelError):
        model.record(tmp_path / "missing.vvp", folder, 0.3, 10.76e6, 100)


def test_icarus_and_verilator_agree(tmp_path):
    parameters = {"DELAY_B": 5e-12, "OFFSET_A": 2e-3}
    icarus = model.compile_model(tmp_path / "icarus", parameters)
    verilator = model.compile_model(tmp_path / "verilator", parameters, simulator="verilator")
    first, second = (model.record(compiled, tmp_path, 0.3, 10.76e6, 3000, code=11, seed=9)
                     for compiled in (icarus, verilator))
    assert np.array_equal(first, second)
