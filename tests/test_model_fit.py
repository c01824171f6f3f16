import math
import re
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

FIN = 19.625e9
AMPLITUDES = [0.3, 0.1, 0.5, 0.2, 0.6]  # one a level of a block run


def tone(amplitudes, ends=fit.FRONT_ENDS, phase=0.0, harmonic=1, end=None, step=0.1e-12):
    """A column set whose column s holds amplitude_i cos(k w t + phase) up to the end of level i."""
    end = ends[-1] + 0.2e-9 if end is None else end
    time = numpy.arange(0.0, end + step / 2, step)
    level = numpy.select([time <= value for value in ends[:-1]], amplitudes[:-1], amplitudes[-1])
    signal = level * numpy.cos(2 * math.pi * harmonic * FIN * time + phase)
    return {"time": time, "s": signal, "fin_hz": numpy.full_like(time, FIN)}


# WINDOWS

def test_phasor_of_known_tone():
    columns = tone(AMPLITUDES, phase=0.7, harmonic=2)
    value = fit.level_phasors(columns, "s", FIN, fit.FRONT_ENDS[0])[1]
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.atan2(value.imag, value.real) == pytest.approx(0.7, abs=1e-2)


@pytest.mark.parametrize("ends", [fit.FRONT_ENDS, fit.BACK_ENDS])
def test_amplitudes_follow_the_levels_in_order(ends):
    assert fit.level_amplitudes(tone(AMPLITUDES, ends), "s", FIN, 1, ends) == pytest.approx(AMPLITUDES, rel=1e-3)
    backwards = AMPLITUDES[::-1]
    assert fit.level_amplitudes(tone(backwards, ends), "s", FIN, 1, ends) == pytest.approx(backwards, rel=1e-3)


def pwl_levels(name):
    """(end, level) of each level of a block run's drive, from its pwl."""
    deck = (ROOT / "model" / f"{name}.sp").read_text().replace("\n+", " ")
    numbers = [float(value) for value in re.search(r"pwl\(time, ([^)]*)\)", deck)[1].split(",")]
    pairs = list(zip(numbers[0::2], numbers[1::2]))
    return pairs[1::2]


@pytest.mark.parametrize("name, ends", [("front", fit.FRONT_ENDS), ("back", fit.BACK_ENDS)])
def test_level_ends_match_the_runs(name, ends):
    assert [end for end, _ in pwl_levels(name)] == pytest.approx(ends)
    assert f"tran 0.2p {ends[-1] * 1e9:.1f}n 0 0.2p" in (ROOT / "model" / f"{name}.sp").read_text()


def test_levels_match_the_front_run():
    assert [level for _, level in pwl_levels("front")] == pytest.approx(fit.LEVELS)
    assert fit.LEVELS[0] == 1.0


def test_window_outside_the_run_fails():
    columns = tone(AMPLITUDES, end=2.0e-9)
    with pytest.raises(fit.FitError):
        fit.level_phasors(columns, "s", FIN, fit.FRONT_ENDS[2])


def test_missing_column_fails():
    with pytest.raises(fit.FitError):
        fit.level_phasors(tone(AMPLITUDES), "absent", FIN, fit.FRONT_ENDS[0])


# DRIVE CURVES

DRIVE, OUTPUT = [0.1, 0.2, 0.4], [0.01, 0.04, 0.08]  # a square law, then a linear span


def test_curve_passes_its_points():
    for x, y in zip(DRIVE, OUTPUT):
        assert fit.curve(DRIVE, OUTPUT, 2, x) == pytest.approx(y, rel=1e-12)


def test_curve_is_straight_in_db_between_points():
    assert fit.curve(DRIVE, OUTPUT, 2, 0.15) == pytest.approx(0.0225, rel=1e-9)
    assert fit.curve(DRIVE, OUTPUT, 2, 0.3) == pytest.approx(0.06, rel=1e-9)


@pytest.mark.parametrize("order, expected", [(1, 0.005), (2, 0.0025)])
def test_curve_under_its_lowest_point_follows_the_order(order, expected):
    assert fit.curve(DRIVE, OUTPUT, order, 0.05) == pytest.approx(expected, rel=1e-9)


def test_curve_over_its_highest_point_keeps_the_last_slope():
    assert fit.curve(DRIVE, OUTPUT, 2, 0.8) == pytest.approx(0.16, rel=1e-9)
    assert fit.curve([0.1, 0.2], [0.04, 0.02], 1, 0.4) == pytest.approx(0.01, rel=1e-9)


def test_curve_without_drive_is_zero():
    assert fit.curve(DRIVE, OUTPUT, 2, 0.0) == 0.0


def test_curve_fit_sorts_the_levels_by_drive():
    assert fit.fit_curve([0.2, 0.4, 0.1], [0.04, 0.08, 0.01]) == ([0.1, 0.2, 0.4], [0.01, 0.04, 0.08])
    assert fit.fit_curve([0.4, 0.1, 0.2], [0.08, 0.01, 0.04]) == ([0.1, 0.2, 0.4], [0.01, 0.04, 0.08])


@pytest.mark.parametrize("drive, output", [([0.3, 0.0], [0.2, 0.1]), ([0.3], [0.2]), ([0.3, 0.2], [0.2, float("nan")]),
                                           ([0.3, 0.2, 0.1], [0.2, 0.1]), ([0.3, 0.2], [0.2, -0.1]), ([0.3, 0.3], [0.2, 0.1])])
def test_curve_fit_refuses_bad_points(drive, output):
    with pytest.raises(fit.FitError):
        fit.fit_curve(drive, output)


# FREQUENCY RESPONSE

def test_response_is_zero_at_fit_and_follows_a_slope():
    frequency = numpy.linspace(35e9, 43e9, 9)
    magnitude = 10 ** ((frequency - 2 * fit.FIT_HZ) / 1e9 / 20)  # 1 dB a GHz of output
    values = fit.response_db(frequency, magnitude, 2)
    assert numpy.interp(fit.FIT_HZ, fit.GRID_HZ, values) == pytest.approx(0.0, abs=1e-9)
    assert values[-1] - values[0] == pytest.approx(2 * (fit.GRID_HZ[-1] - fit.GRID_HZ[0]) / 1e9, rel=1e-6)
    assert values[-1] > values[0]


def test_response_short_of_the_grid_fails():
    with pytest.raises(fit.FitError):
        fit.response_db(numpy.linspace(36e9, 40e9, 5), numpy.ones(5), 2)


def test_response_with_zero_magnitude_fails():
    with pytest.raises(fit.FitError):
        fit.response_db(numpy.linspace(35e9, 43e9, 9), numpy.zeros(9), 2)


# WAKE-UP

def test_first_order_recovers_dead_time_and_constant():
    time = numpy.arange(0, 80e-9, 0.05e-9)
    edge, dead, tau = 20e-9, 3e-9, 2e-9
    current = numpy.where(time > edge + dead, 5e-3 * (1 - numpy.exp(-(time - edge - dead) / tau)), 0.0)
    found = fit.first_order(time, current, edge)
    assert found[0] == pytest.approx(dead, abs=0.1e-9)
    assert found[1] == pytest.approx(tau, rel=0.03)


def test_first_order_of_a_falling_current_fails():
    time = numpy.arange(0, 80e-9, 0.05e-9)
    with pytest.raises(fit.FitError):
        fit.first_order(time, numpy.where(time > 20e-9, 0.0, 5e-3), 20e-9)


# SPURS

def test_spurs_from_leak_and_transfer():
    front = [1e-3, 1.0, 0.0, 0.0]
    back = [0.5e-2, 0.5, 0.0, 0.0]
    output = [2e-5, 3e-3, 1e-4, 0.2]
    found = fit.spurs(front, back, output)
    assert found["spur_dbc_0"] == pytest.approx(20 * math.log10(1e-3 * 1e-4 / 1e-2), abs=1e-9)
    assert found["spur_dbc_1"] == pytest.approx(20 * math.log10(3e-3 / 0.2), abs=1e-9)
    assert found["spur_dbc_2"] == pytest.approx(20 * math.log10(1e-3 * 5e-4 / 1e-2), abs=1e-9)
    assert found["spur_dbc_2"] > found["spur_dbc_0"]


def test_spurs_grow_with_the_leak():
    output = [2e-5, 3e-3, 1e-4, 0.2]
    low = fit.spurs([1e-4, 1.0, 0, 0], [1e-2, 1.0, 0, 0], output)["spur_dbc_0"]
    high = fit.spurs([1e-3, 1.0, 0, 0], [1e-2, 1.0, 0, 0], output)["spur_dbc_0"]
    assert high - low == pytest.approx(20.0, abs=1e-9)


def test_spurs_without_a_carrier_fail():
    with pytest.raises(fit.FitError):
        fit.spurs([1e-3, 1.0, 0, 0], [1e-2, 1.0, 0, 0], [1e-5, 1e-3, 1e-4, 0.0])


# AGAINST THE CHAIN

MODEL = {"model_pout_dbm": 2.5, "model_wake_dbm": 2.25, "model_pout_low_dbm": -1.0}


def test_errors_at_both_drives():
    found = fit.errors(MODEL, 2.0, -1.5)
    assert found == pytest.approx({"pout_err_db": 0.5, "wake_err_db": 0.25, "drive_err_db": 0.5})


def test_errors_hold_either_side_of_the_chain():
    assert fit.errors(MODEL, 3.25, 0.0) == pytest.approx({"pout_err_db": 0.75, "wake_err_db": 0.25, "drive_err_db": 1.0})
    assert fit.errors(MODEL, 1.75, -2.0) == pytest.approx({"pout_err_db": 0.75, "wake_err_db": 0.25, "drive_err_db": 1.0})


def test_errors_without_the_low_drive_chain_leave_it_out():
    assert set(fit.errors(MODEL, 2.0)) == {"pout_err_db", "wake_err_db"}


@pytest.mark.parametrize("model, chain, low", [({"model_pout_dbm": 2.5, "model_wake_dbm": 2.25}, 2.0, -1.5),
                                               (MODEL | {"model_pout_low_dbm": float("nan")}, 2.0, -1.5),
                                               (MODEL, float("inf"), -1.5), (MODEL, 2.0, float("nan"))])
def test_errors_of_missing_or_unreadable_outputs_fail(model, chain, low):
    with pytest.raises(fit.FitError):
        fit.errors(model, chain, low)


def test_chain_deck_sets_the_drive_after_the_setup():
    lines = fit.chain_deck(fit.LOW_DBM).split("\n")
    setup = next(index for index, line in enumerate(lines) if "chain_setup.sp" in line)
    assert lines[setup + 1] == ".param pin_dbm=-6"
    assert ".param pin_dbm=0" in fit.chain_deck().split("\n")
    assert not any(re.search(r"(?i)\.include\s+\S*pamquad\.sp", line) for line in lines)


def test_chain_setup_defaults_to_zero_dbm():
    setup = (ROOT / "benches" / "chain_setup.sp").read_text()
    assert re.findall(r"(?m)^\.param pin_dbm=(\S+)$", setup) == ["0"]
    assert setup.count("0.4472*pwr(10, pin_dbm/20)") == 2


def test_low_drive_corners_are_those_of_the_row():
    config = tomllib.loads((ROOT / "signoff" / "pamquad.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "model_drive")
    assert row["figure"] == "model.drive_err_db"
    assert tuple(row["corners"]) == fit.LOW_CORNERS


# MODEL

TABLE = {  # (drive, output) of each stage, V, rising in drive
    0: ([0.27, 0.45, 0.54, 0.89, 1.34], [0.40, 0.54, 0.58, 0.68, 0.75]),
    1: ([0.40, 0.54, 0.58, 0.68, 0.75], [0.51, 0.62, 0.65, 0.72, 0.72]),
    2: ([0.36, 0.47, 0.57, 0.66, 0.80], [0.18, 0.24, 0.28, 0.31, 0.34]),
    3: ([0.18, 0.24, 0.28, 0.31, 0.34], [0.52, 0.58, 0.60, 0.62, 0.63]),
}


def model_parameters():
    parameters = {"fit_hz": fit.FIT_HZ}
    for stage, (drive, output) in TABLE.items():
        parameters |= {f"drive_v_{stage}_{point}": value for point, value in enumerate(drive)}
        parameters |= {f"out_v_{stage}_{point}": value for point, value in enumerate(output)}
        parameters |= {f"response_db_{stage}_{point}": 0.0 for point in range(len(fit.GRID_HZ))}
        parameters |= {f"dead_{stage}": 1.0, f"tau_{stage}": 1.0}
    return parameters | {"spur_dbc_0": -90.0, "spur_dbc_1": -60.0, "spur_dbc_2": -70.0}


def chain_dbm(pin_dbm):
    level = math.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10))
    for stage, order in enumerate(fit.ORDERS):
        level = fit.curve(*TABLE[stage], order, level)
    return 10 * math.log10(level ** 2 / 200 / 1e-3)


@pytest.mark.parametrize("low_dbm", [-6.0, -20.0])
def test_model_follows_the_fitted_curves(tmp_path, monkeypatch, low_dbm):
    monkeypatch.setattr(fit, "LOW_DBM", low_dbm)
    found = fit.model_run(tmp_path, model_parameters())
    assert found["model_pout_dbm"] == pytest.approx(chain_dbm(0.0), abs=1e-3)
    assert found["model_pout_low_dbm"] == pytest.approx(chain_dbm(low_dbm), abs=1e-3)
    assert found["model_pout_dbm"] - found["model_pout_low_dbm"] > 0.1


def test_model_refuses_a_curve_that_does_not_rise(tmp_path):
    parameters = model_parameters() | {"drive_v_2_3": 0.5}
    with pytest.raises(fit.FitError):
        fit.model_run(tmp_path, parameters)
