"""Converter model tests"""

import math
from itertools import product

import numpy as np
import pytest

from suiva_sar import model
from suiva_sar.spectrum import sndr
from suiva_sar.weights import CAPACITORS_CU, LSB_V, WEIGHTS, convert, ideal_code

CLOCK_PERIOD_S = 1 / model.CLOCK_HZ
DC_INPUTS_V = (-0.8994, -0.4502, -0.2510, 0.0005, 0.1006, 0.1646, 0.4502, 0.8994)
DC_CODES = (51, 281, 383, 512, 563, 596, 742, 972)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print(f"compiling the model into {folder}")
    return model.compile_model(folder)


def centre(offset_lsb):
    """Vid at the centre of the code offset_lsb above 512."""
    return (offset_lsb + 0.5) * LSB_V


def reference(vids, parameters, rng=None):
    """Codes of the model's decision rule, written out in numpy, with the plates ideally sampled."""
    vp = 0.5 + np.asarray(vids, dtype=float) / 2
    vn = 0.5 - np.asarray(vids, dtype=float) / 2
    codes = np.zeros(vp.shape, dtype=int)
    tables = {
        mode: ([parameters[f"offset_{mode}_cm_{k}"] for k in range(1, points + 1)],
               [parameters[f"offset_{mode}_{k}"] for k in range(1, points + 1)])
        for mode, points in (("la", model.LA_POINTS), ("ha", model.HA_POINTS))
    }
    for index, weight in enumerate(WEIGHTS):
        mode = "ha" if index >= 5 else "la"
        offset = np.interp((vp + vn) / 2, *tables[mode])
        noise = parameters[f"noise_{mode}"] * rng.standard_normal(vp.shape) if rng else 0.0
        decision = (vp - vn) + offset + noise > 0
        codes += decision * weight
        if index < model.STEPS:
            vp = np.where(decision, vp - parameters[f"step_p_{index + 1}"], vp)
            vn = np.where(decision, vn, vn - parameters[f"step_n_{index + 1}"])
    return codes.tolist()


def decision_thresholds(last_decision=6):
    """Every threshold of decisions 1 to last_decision that the ideal converter meets, V."""
    thresholds = []
    for k in range(1, last_decision + 1):
        for path in product((0, 1), repeat=k - 1):
            level = sum(size * LSB_V * (1 if bit else -1) for size, bit in zip(CAPACITORS_CU, path))
            sides = [convert(level + sign * LSB_V / 4)[1][: k - 1] for sign in (1, -1)]
            if abs(level) < 1.0 and sides[0] == sides[1] == list(path):
                thresholds.append(level)
    return thresholds


# ideal parameters

def test_ideal_codes_on_dc_inputs(image):
    thresholds = decision_thresholds()
    near = [level + sign * LSB_V / 4 for level in thresholds for sign in (1, -1)]
    ends = [-1.3, -1.0, -511.25 * LSB_V, -510.75 * LSB_V, 510.75 * LSB_V, 511.25 * LSB_V, 1.0, 1.3]
    vids = list(DC_INPUTS_V) + near + ends
    print(f"{len(thresholds)} thresholds of decisions 1 to 6, {len(vids)} inputs")
    codes = model.convert_dc(image, model.ideal_parameters(), vids)
    assert codes[:8] == list(DC_CODES)
    assert codes[-8:] == [0, 0, 0, 1, 1022, 1023, 1023, 1023]
    assert codes == [ideal_code(vid) for vid in vids]
    assert len(thresholds) == 57


def test_ideal_sine_sndr(image):
    conversions, cycles, amplitude = 4096, 2039, 0.995
    codes = model.convert_sine(image, model.ideal_parameters(), amplitude, cycles, conversions)
    result = sndr(codes, cycles=cycles)
    ideal_db = 6.02 * 10 + 1.76 + 20 * math.log10(amplitude)
    print(f"SNDR {result.sndr_db:.2f} dB against {ideal_db:.2f} dB")
    assert result.signal_bin == cycles
    assert abs(result.sndr_db - ideal_db) < 0.4
    assert min(codes) <= 2 and max(codes) >= 1021


def test_ramp_codes(image):
    start, stop, conversions = -1.01, 1.01, 1024
    codes = model.convert_ramp(image, model.ideal_parameters(), start, stop, conversions)
    levels = start + (stop - start) * np.arange(conversions) / conversions
    # the plates lag the ramp by about a microvolt, so samples that close to a code edge are left out
    clear = np.abs(levels / LSB_V - np.round(levels / LSB_V)) > 0.01
    assert clear.sum() > 0.95 * conversions
    assert [code for code, keep in zip(codes, clear) if keep] == [ideal_code(v) for v in levels[clear]]
    assert codes[0] == 0 and codes[-1] == 1023


# DAC steps

def test_gain_error_scales_the_input(image):
    parameters = model.ideal_parameters()
    for name in list(parameters):
        if name.startswith("step_"):
            parameters[name] *= 1.01
    vids = [-0.8994, 0.8994] + [centre(k) * 1.01 for k in range(-500, 500, 37)]
    codes = model.convert_dc(image, parameters, vids)

    # Vid - 1.01 S > 0 exactly when Vid / 1.01 - S > 0, so the codes are those of Vid / 1.01
    assert codes[:2] == [56, 967]
    assert codes == [ideal_code(vid / 1.01) for vid in vids]
    assert codes == reference(vids, parameters)


@pytest.mark.parametrize("sides", ["pn", "p", "n"])
def test_swapped_steps(image, sides):
    parameters = model.ideal_parameters()
    for side in sides:
        parameters[f"step_{side}_9"], parameters[f"step_{side}_10"] = (parameters[f"step_{side}_10"],
                                                                       parameters[f"step_{side}_9"])
    vids = [centre(5)] + [centre(k) + 0.25 * LSB_V for k in range(-40, 40, 3)]
    codes = model.convert_dc(image, parameters, vids)
    assert codes == reference(vids, parameters)
    assert codes != [ideal_code(vid) for vid in vids]

    # Vid of 5.5 LSB leaves +1.5 LSB before decision 9, which now moves 1 LSB and decision 10 moves
    # 2 LSB: 1, 1, 0 for decisions 9 to 11 give code 518 instead of 517
    if sides == "pn":
        assert codes[0] == 518


# comparator offsets

@pytest.mark.parametrize("offset_lsb", [3, -3])
def test_offset_in_ha_shifts_codes(image, offset_lsb):
    parameters = model.ideal_parameters()
    parameters.update(offset_ha_1=offset_lsb * LSB_V, offset_ha_2=offset_lsb * LSB_V)
    vids = [centre(k) for k in range(-450, 450, 23)]
    codes = model.convert_dc(image, parameters, vids)
    offsets = [0.0] * 5 + [offset_lsb * LSB_V] * 6
    assert codes == [convert(vid, offsets)[0] for vid in vids]
    assert codes == [ideal_code(vid) + offset_lsb for vid in vids]


def test_la_offset_within_redundancy_leaves_codes(image):
    parameters = model.ideal_parameters()
    for k in range(1, 6):
        parameters[f"offset_la_{k}"] = 8 * LSB_V
    vids = [centre(k) for k in range(-500, 500, 29)] + [level - LSB_V / 4 for level in decision_thresholds(5)]
    codes = model.convert_dc(image, parameters, vids)
    assert codes == [ideal_code(vid) for vid in vids]


def test_la_offset_interpolated_in_common_mode(image):
    parameters = model.ideal_parameters()

    # offset only above 0.3 V, so -133.3 LSB at decision 1 (0.5 V) and zero from decision 2 (0.287 V)
    levels = (0.0, 0.1, 0.2, 0.3, 0.6)
    offsets = (0.0, 0.0, 0.0, 0.0, -200 * LSB_V)
    for k, (level, offset) in enumerate(zip(levels, offsets), start=1):
        parameters[f"offset_la_cm_{k}"] = level
        parameters[f"offset_la_{k}"] = offset
    vids = [centre(k) for k in range(-20, 200, 7)]
    codes = model.convert_dc(image, parameters, vids)
    expected = [convert(vid, [-200 * LSB_V * 2 / 3] + [0.0] * 10)[0] for vid in vids]
    assert codes == expected == reference(vids, parameters)

    # decision 1 wrong beyond its 76 LSB of redundancy clips the code at 512 + 75
    assert codes[vids.index(centre(99))] == 587
    assert codes[vids.index(centre(134))] == ideal_code(centre(134))


# sampling switch and hold

@pytest.mark.parametrize("vid, shift", [(centre(307), -10), (centre(-308), 10)])
def test_hold_leakage(image, vid, shift):
    # Only a plate above 0.7 V leaks, and the higher plate sits there from r1 to r2, when
    # decision 1 switches it down, so it loses rate x one clock period = 10 LSB.
    parameters = model.ideal_parameters()
    parameters.update(leak_v_1=0.6, leak_rate_1=0.0, leak_v_2=0.7, leak_rate_2=10 * LSB_V / CLOCK_PERIOD_S)
    codes = model.convert_dc(image, parameters, [vid, vid])
    assert codes == [ideal_code(vid) + shift] * 2


@pytest.mark.parametrize("vids, codes", [((-0.5, -0.5, -0.5, 0.5), [259, 256, 256, 765]),
                                         ((0.5, 0.5, 0.5, -0.5), [764, 767, 767, 258])])
def test_incomplete_tracking(image, vids, codes):
    # R_on is zero up to 0.5 V and rises to 2 R at 1 V, so a plate tracking towards 0.75 V sees
    # R = T / (C ln 100) - R_source and keeps 1% of its step, while one tracking towards 0.25 V
    # settles. The plates start at 0 V, so the first frame reads +-0.4925 V (codes 259 and 764).
    # The next two keep 1% of that 7.5 mV shortfall, +-0.499925 V, which stays on code 256 but
    # falls just below the edge of code 768. The last frame steps by 1 V and reads +-0.495 V
    # (codes 765 and 258).
    parameters = model.ideal_parameters()
    resistance = CLOCK_PERIOD_S / (parameters["c_top"] * math.log(100)) - parameters["r_source"]
    parameters.update(ron_v_1=0.0, ron_1=0.0, ron_v_2=0.5, ron_2=0.0, ron_v_3=1.0, ron_3=2 * resistance)
    assert model.convert_dc(image, parameters, vids) == codes


# noise

def test_sampling_noise(image):
    # sqrt(kT/C) on each plate, sqrt(2) of it across them: 1.47 LSB rms at 1 fF and 300 K
    parameters = model.ideal_parameters()
    parameters.update(c_top=1e-15, temperature_k=300.0, seed=11)
    sigma_lsb = math.sqrt(2 * 1.380649e-23 * 300.0 / 1e-15) / LSB_V
    codes = np.array(model.convert_dc(image, parameters, [centre(40)] * 400))
    spread = math.sqrt(sigma_lsb**2 + 1 / 12)
    print(f"code rms {codes.std():.3f} against {spread:.3f}")
    assert abs(codes.mean() - (512 + 40)) < 0.3
    assert abs(codes.std() / spread - 1) < 0.12


@pytest.mark.parametrize("mode, sigma_lsb", [("ha", 1.0), ("la", 40.0)])
def test_comparator_noise(image, mode, sigma_lsb):
    parameters = model.ideal_parameters()
    parameters.update({f"noise_{mode}": sigma_lsb * LSB_V, "seed": 5})
    vid = centre(40)
    codes = np.array(model.convert_dc(image, parameters, [vid] * 400))
    expected = np.array(reference([vid] * 20000, parameters, np.random.default_rng(3)))
    print(f"{mode} noise {sigma_lsb} LSB: code rms {codes.std():.3f} against {expected.std():.3f}")
    assert abs(codes.std() / expected.std() - 1) < 0.15
    assert abs(codes.mean() - expected.mean()) < 0.3 * expected.std() + 0.1


def test_la_noise_inside_redundancy_leaves_codes(image):
    parameters = model.ideal_parameters()
    parameters.update(noise_la=2 * LSB_V, seed=7)
    vids = [LSB_V / 4] * 100 + [level + LSB_V / 4 for level in decision_thresholds(5)]
    codes = model.convert_dc(image, parameters, vids)
    assert codes == [ideal_code(vid) for vid in vids]


# parameter file

def test_parameter_file_round_trip(tmp_path):
    parameters = model.ideal_parameters()
    path = model.write_parameters(tmp_path / "ideal.params", parameters)
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert {name: float(value) for name, value in lines} == pytest.approx(parameters, rel=1e-15, abs=0)
    assert len(lines) == len(model.parameter_names(2)) == 49


@pytest.mark.parametrize("change, problem", [
    (lambda p: p.pop("c_top"), "missing: c_top"),
    (lambda p: p.pop("ron_2"), "missing: ron_2"),
    (lambda p: p.update(step_p_11=0.001), "unknown parameters: step_p_11"),
    (lambda p: p.update(ron_v_3=0.5), "missing: ron_3"),
    (lambda p: p.update(noise_ha=math.nan), "noise_ha is not finite"),
    (lambda p: p.update(vref=math.inf), "vref is not finite"),
    (lambda p: p.update(r_source="10k"), "r_source is not a number"),
    (lambda p: p.update(seed=1.5), "seed must be a whole number"),
    (lambda p: p.update(seed=True), "seed is not a number"),
])
def test_writer_refuses_bad_parameters(tmp_path, change, problem):
    parameters = model.ideal_parameters()
    change(parameters)
    with pytest.raises(ValueError, match=problem):
        model.write_parameters(tmp_path / "bad.params", parameters)
    assert not (tmp_path / "bad.params").exists()


def ideal_lines():
    return [f"{name} {value!r}" for name, value in model.ideal_parameters().items()]


def edited(name, text):
    """Ideal parameter lines with one line replaced, or dropped when text is None."""
    lines = []
    for line in ideal_lines():
        if line.split()[0] == name:
            if text is not None:
                lines.append(text)
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("lines, message", [
    (edited("c_top", None), "parameter c_top missing"),
    (edited("step_n_7", None), "parameter step_n_7 missing"),
    (edited("noise_la", None), "parameter noise_la missing"),
    (edited("vref", "vref"), "is not 'name value'"),
    (edited("vref", "vref 1.0 1.0"), "is not 'name value'"),
    (edited("c_top", "c_top 7.2e-12F"), "c_top value 7.2e-12F is not a finite number"),
    (edited("c_top", "c_top 1.0.0"), "is not a finite number"),
    (edited("r_source", "r_source ten"), "is not a finite number"),
    (edited("noise_ha", "noise_ha nan"), "is not a finite number"),
    (edited("seed", "seed 1.5"), "seed 1.5 is not a whole number"),
    (edited("step_p_3", "stepp_3 0.1"), "unknown parameter stepp_3"),
    (ideal_lines() + ["step_p_11 0.001"], "unknown parameter step_p_11"),
    (ideal_lines() + ["vref 1.0"], "vref given twice"),
    (ideal_lines() + ["ron_v_3 1.5"], "3 on-resistance levels and 2 values"),
    (edited("ron_v_2", "ron_v_2 0.0"), "ron_v_2 must lie above ron_v_1"),
    (edited("offset_ha_cm_2", "offset_ha_cm_2 -0.1"), "offset_ha_cm_2 must lie above"),
    (edited("step_p_1", "step_p_1 -0.4"), "step_p_1 must lie between 0 and vref"),
    (edited("c_top", "c_top 0"), "c_top must be positive"),
    (edited("ron_1", "ron_1 -5"), "ron_1 must not be negative"),
    ([], "on-resistance points"),
])
def test_model_refuses_bad_parameter_file(image, tmp_path, lines, message):
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.convert_dc(image, path, [0.1])


def test_model_reads_comments_and_blank_lines(image, tmp_path):
    path = tmp_path / "commented.params"
    path.write_text("# converter model\n\n" + "\n".join(f"  {line}   # typed in" for line in ideal_lines()) + "\n")
    assert model.convert_dc(image, path, [0.1006, -0.251]) == [563, 383]


def test_model_needs_its_parameter_file(image, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open parameter file"):
        model.convert_dc(image, tmp_path / "absent.params", [0.1])


# runner

def test_codes_file_is_checked(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("512\n513\n")
    assert model.read_codes(path, 2) == [512, 513]
    with pytest.raises(model.ModelError, match="expected 3 codes, got 2"):
        model.read_codes(path, 3)
    for text in ("512\nx\n", "512\n1024\n", "512\n-1\n", "512\n5.5\n"):
        path.write_text(text)
        with pytest.raises(model.ModelError, match="not a code"):
            model.read_codes(path, 2)
    with pytest.raises(model.ModelError, match="no codes"):
        model.read_codes(tmp_path / "absent.txt", 1)


def test_compile_needs_the_kits_cell_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(model.ModelError, match="no cell models at .*nokit"):
        model.compile_model(tmp_path / "image")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(model.ModelError, match="PDK_ROOT is not set"):
        model.compile_model(tmp_path / "image")
    assert not (tmp_path / "image" / "sar_model.vvp").exists()


def test_runner_refuses_bad_requests(image):
    with pytest.raises(ValueError):
        model.convert_dc(image, model.ideal_parameters(), [])
    with pytest.raises(ValueError):
        model.convert_dc(image, model.ideal_parameters(), [0.1, math.nan])
    with pytest.raises(ValueError):
        model.convert_sine(image, model.ideal_parameters(), 0.9, 2048, 4096)
    with pytest.raises(ValueError):
        model.convert_ramp(image, model.ideal_parameters(), -1.0, 1.0, 0)


def test_coherent_frequency():
    assert model.coherent_frequency(2039, 4096) == pytest.approx(2039 / 4096 * 50e3, rel=1e-12)
    with pytest.raises(ValueError):
        model.coherent_frequency(10.5, 4096)


# parameter files read back
def test_parameter_file_reads_back_what_was_written(tmp_path):
    parameters = model.ideal_parameters(seed=7)
    parameters["step_p_3"] = 0.1406
    path = model.write_parameters(tmp_path / "model.params", parameters)
    assert model.read_parameters(path) == parameters


def test_garbled_parameter_file_fails_to_read(tmp_path):
    path = model.write_parameters(tmp_path / "model.params", model.ideal_parameters())
    text = path.read_text()
    for garbled in (text.replace("noise_ha 0.0", "noise_ha zero"), text.replace("vref 1.0", "vref 1.0 V"),
                    text + "vref 1.0\n", text.replace("seed 1", "seed 1.5"), text.replace("c_top", "# c_top")):
        path.write_text(garbled)
        with pytest.raises(ValueError):
            model.read_parameters(path)
    with pytest.raises(ValueError):
        model.read_parameters(tmp_path / "missing.params")


# gain error from the measured steps
def test_gain_error_of_the_ideal_array_is_zero():
    assert model.gain_error_pct(model.ideal_parameters()) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_of_a_known_short_array():
    # 8.5 fF of excess parasitic on the 7168 fF of one side shortens every step alike
    parameters = model.ideal_parameters(vref=0.9)
    short = 7168 / (7168 + 8.5)
    for side in "pn":
        for k in range(1, model.STEPS + 1):
            parameters[f"step_{side}_{k}"] *= short
    assert model.gain_error_pct(parameters) == pytest.approx(8.5 / 7168 * 100, rel=1e-9)
    assert model.gain_error_pct(parameters) == pytest.approx(0.1186, abs=1e-4)


def test_gain_error_catches_a_factor_of_two():
    # steps taken over 1024 units instead of 512, or one side counted twice
    halved = model.ideal_parameters()
    for side in "pn":
        for k in range(1, model.STEPS + 1):
            halved[f"step_{side}_{k}"] /= 2
    assert model.gain_error_pct(halved) == pytest.approx(100.0)
    one_side = model.ideal_parameters()
    for k in range(1, model.STEPS + 1):
        one_side[f"step_n_{k}"] *= 3
    assert model.gain_error_pct(one_side) == pytest.approx(-50.0)


def test_gain_error_weighs_each_side_and_step():
    parameters = model.ideal_parameters()
    parameters["step_p_1"] -= 1e-3
    parameters["step_n_10"] += 1e-3
    assert model.gain_error_pct(parameters) == pytest.approx(0.0, abs=1e-9)
    parameters["step_n_10"] -= 2e-3
    total = 2 * sum(CAPACITORS_CU) / 512
    assert model.gain_error_pct(parameters) == pytest.approx((total / (total - 2e-3) - 1) * 100)


@pytest.mark.parametrize("change", [{"step_p_3": None}, {"vref": None}, {"step_n_10": float("nan")},
                                    {"step_p_1": "0.42"}, {"step_n_2": -0.26}, {"vref": 0.0}])
def test_gain_error_refuses_missing_or_garbled_steps(change):
    parameters = model.ideal_parameters()
    for name, value in change.items():
        if value is None:
            del parameters[name]
        else:
            parameters[name] = value
    with pytest.raises(ValueError):
        model.gain_error_pct(parameters)
