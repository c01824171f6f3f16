import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

FIN = 19.625e9


def tone(amplitudes, phase=0.0, harmonic=1, end=3.4e-9, step=0.1e-12):
    """A column set whose column s holds amplitude_i cos(k w t + phase) in the window of level i."""
    time = numpy.arange(0.0, end + step / 2, step)
    level = numpy.select([time <= fit.LEVEL_ENDS[0], time <= fit.LEVEL_ENDS[1]], amplitudes[:2], amplitudes[2])
    signal = level * numpy.cos(2 * math.pi * harmonic * FIN * time + phase)
    return {"time": time, "s": signal, "fin_hz": numpy.full_like(time, FIN)}


# WINDOWS

def test_phasor_of_known_tone():
    columns = tone([0.3, 0.1, 0.5], phase=0.7, harmonic=2)
    value = fit.level_phasors(columns, "s", FIN, fit.LEVEL_ENDS[0])[1]
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.atan2(value.imag, value.real) == pytest.approx(0.7, abs=1e-2)


def test_amplitudes_follow_the_levels_in_order():
    columns = tone([0.3, 0.1, 0.5])
    assert fit.level_amplitudes(columns, "s", FIN, 1) == pytest.approx([0.3, 0.1, 0.5], rel=1e-3)
    columns = tone([0.5, 0.1, 0.3])
    assert fit.level_amplitudes(columns, "s", FIN, 1) == pytest.approx([0.5, 0.1, 0.3], rel=1e-3)


def test_window_outside_the_run_fails():
    columns = tone([0.3, 0.1, 0.5], end=2.0e-9)
    with pytest.raises(fit.FitError):
        fit.level_phasors(columns, "s", FIN, fit.LEVEL_ENDS[2])


def test_missing_column_fails():
    with pytest.raises(fit.FitError):
        fit.level_phasors(tone([0.3, 0.1, 0.5]), "absent", FIN, fit.LEVEL_ENDS[0])


# DRIVE CURVES

@pytest.mark.parametrize("order", [1, 2])
def test_curve_fit_recovers_known_curve(order):
    drive = [0.3, 0.18, 0.45]
    output = [fit.curve(4.0, 0.5, order, x) for x in drive]
    gain, sat = fit.fit_curve(drive, output, order)
    assert gain == pytest.approx(4.0, rel=0.02)
    assert sat == pytest.approx(0.5, rel=0.02)


def test_curve_fit_passes_the_first_point():
    drive, output = [0.3, 0.18, 0.45], [0.2, 0.15, 0.22]
    gain, sat = fit.fit_curve(drive, output, 1)
    assert fit.curve(gain, sat, 1, 0.3) == pytest.approx(0.2, rel=1e-9)


def test_curve_fit_sees_a_doubled_output():
    drive = [0.3, 0.18, 0.45]
    gain, _ = fit.fit_curve(drive, [2 * fit.curve(4.0, 0.5, 1, x) for x in drive], 1)
    assert gain == pytest.approx(8.0, rel=0.05)


@pytest.mark.parametrize("drive, output", [([0.3, 0.0], [0.2, 0.1]), ([0.3], [0.2]), ([0.3, 0.2], [0.2, float("nan")]),
                                           ([0.3, 0.2, 0.1], [0.2, 0.1])])
def test_curve_fit_refuses_bad_points(drive, output):
    with pytest.raises(fit.FitError):
        fit.fit_curve(drive, output, 1)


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
