import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

FIN = 19.625e9


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def uneven_time(stop, low, high):
    # Uneven steps, as a transient run gives.
    steps = numpy.random.default_rng(7).uniform(low, high, int(2 * stop / (low + high)) + 100)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def chain_waves(spurs=(0.0, 0.0, 0.0), carrier=0.3, stress=(1.2, 1.4), power=(0.01, 0.02)):
    time = uneven_time(3e-9, 0.1e-12, 0.2e-12)
    out = carrier * numpy.sin(2 * math.pi * 4 * FIN * time)
    for harmonic, amplitude in enumerate(spurs, 1):
        out += amplitude * numpy.cos(2 * math.pi * harmonic * FIN * time + 0.3)
    columns = {"time": time, "fin_hz": numpy.full_like(time, FIN), "out": out}
    for index, top in enumerate(stress):
        columns[f"vce_q{index}"] = top * numpy.abs(numpy.sin(2 * math.pi * FIN * time))
        columns[f"vbc_q{index}"] = (top - 1.0) * numpy.sin(2 * math.pi * FIN * time)
    for index, watts in enumerate(power):
        columns[f"pwr_{index}"] = numpy.full_like(time, watts) + 0.001 * numpy.sin(2 * math.pi * FIN * time)
    return columns


def doubler_waves(drive=(0.25, 0.2), pa=0.15, tail=3e-3, ratio=0.9, stress=(1.1, 1.2)):
    time = uneven_time(28 / FIN, 0.1e-12, 0.2e-12)
    second, fourth = (numpy.sin(2 * math.pi * k * FIN * time) for k in (2, 4))
    columns = {"time": time, "fin_hz": numpy.full_like(time, FIN)}
    for name, amplitude, wave in (("in", drive[0], second), ("pb", drive[1], second), ("pa", pa, fourth)):
        # a common-mode part that a side amplitude must leave out
        columns[f"{name}_p"] = 1.2 + amplitude * wave + 0.05 * second
        columns[f"{name}_n"] = 1.2 - amplitude * wave + 0.05 * second
    columns["iout"] = tail * (1 + ratio * fourth)
    columns["idd"] = numpy.full_like(time, 7.9e-3)
    for index, top in enumerate(stress):
        columns[f"vce_q{index}"] = numpy.full_like(time, top)
        columns[f"vbc_q{index}"] = numpy.full_like(time, top - 0.9)
    return columns


def edge(time, at, rise=0.1e-9):
    return 1.2 * numpy.clip((time - at) / rise, 0, 1)


def wake_waves(taus=(10e-9, 20e-9, 15e-9, 30e-9), edges=(100e-9, 110e-9, 110e-9, 120e-9), stop=400e-9):
    time = uneven_time(stop, 0.05e-9, 0.2e-9)
    columns = {"time": time, "en_bias": edge(time, edges[0]), "en_dbl": edge(time, edges[1]), "en_pa": edge(time, edges[3])}
    for (stage, level), tau, start in zip({"buf": 4e-3, "d40": 5e-3, "d80": 7e-3, "pa": 8e-3}.items(), taus, edges):
        columns[f"i_{stage}"] = level * numpy.where(time > start, 1 - numpy.exp(-(time - start) / tau), 0.0)
    columns["vce_q0"] = numpy.full_like(time, 0.9)
    return columns


def pdown_waves(currents=(2e-6, 3e-6), iref=1.3):
    time = uneven_time(300e-9, 0.05e-9, 0.2e-9)
    columns = {"time": time, "v_iref": numpy.full_like(time, iref), "vce_q0": numpy.full_like(time, 0.45)}
    for index, amps in enumerate(currents):
        # a start-up spike that the quiet window must leave out
        columns[f"idd_{index}"] = amps + 1e-3 * numpy.exp(-time / 5e-9)
    return columns


def test_known_carrier_gives_its_power():
    found = figures.chain(chain_waves(carrier=0.3))
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(0.3 ** 2 / 200 / 1e-3), abs=0.05)


def test_spur_is_the_worst_of_three_in_either_order():
    for spurs in ((0.03, 0.01, 0.003), (0.003, 0.01, 0.03), (0.001, 0.03, 0.001)):
        assert figures.chain(chain_waves(spurs=spurs))["spur_dbc"] == pytest.approx(-20.0, abs=0.1)


def test_stress_is_the_largest_device_in_either_order():
    for stress in ((1.2, 1.4), (1.4, 1.2)):
        found = figures.chain(chain_waves(stress=stress))
        assert found["vce_peak_v"] == pytest.approx(1.4, abs=0.005)
        assert found["vbc_fwd_v"] == pytest.approx(0.4, abs=0.005)


def test_power_adds_the_rails():
    assert figures.chain(chain_waves(power=(0.01, 0.02)))["pdc_mw"] == pytest.approx(30.0, abs=0.05)


def test_doubler_reads_each_side_at_its_own_harmonic():
    found = figures.doubler(doubler_waves(drive=(0.25, 0.2), pa=0.15, ratio=0.9))
    assert found["vef_base_v"] == pytest.approx(0.25, rel=0.01)
    assert found["vpp_base_v"] == pytest.approx(0.2, rel=0.01)
    assert found["vpa_base_v"] == pytest.approx(0.15, rel=0.01)
    assert found["i2f_ratio"] == pytest.approx(0.9, rel=0.01)
    assert found["idd_ma"] == pytest.approx(7.9, rel=0.01)
    for stress in ((1.1, 1.2), (1.2, 1.1)):
        assert figures.doubler(doubler_waves(stress=stress))["vce_peak_v"] == pytest.approx(1.2, abs=0.001)


def test_doubler_without_core_current_fails(tmp_path):
    columns = doubler_waves()
    columns["iout"] = numpy.zeros_like(columns["time"])
    assert figures.main(["doubler", "--data", str(write(tmp_path / "doubler.dat", columns))]) == 2


def test_wake_reads_each_stage_after_its_own_edge():
    # 100 ns after its edge a stage with tau has exp(-100 ns / tau) left to settle.
    found = figures.wake(wake_waves())
    assert found["settle_pct"] == pytest.approx(100 * math.exp(-100 / 30), rel=0.02)


def test_wake_picks_the_worst_stage_in_either_order():
    first = figures.wake(wake_waves(taus=(30e-9, 10e-9, 10e-9, 10e-9)))
    second = figures.wake(wake_waves(taus=(10e-9, 10e-9, 10e-9, 30e-9)))
    assert first["settle_pct"] == pytest.approx(second["settle_pct"], rel=0.02)
    assert first["settle_pct"] == pytest.approx(100 * math.exp(-100 / 30), rel=0.02)


def test_wake_counts_from_the_enable_not_from_zero():
    # The PA settles from 120 ns; read from time zero it would look settled.
    found = figures.wake(wake_waves(taus=(5e-9, 5e-9, 5e-9, 40e-9)))
    assert found["settle_pct"] == pytest.approx(100 * math.exp(-100 / 40), rel=0.02)


def test_pdown_sums_the_rails_over_the_quiet_end():
    found = figures.pdown(pdown_waves(currents=(2e-6, 3e-6)))
    assert found["idd_ua"] == pytest.approx(5.0, abs=0.01)
    assert found["viref_v"] == pytest.approx(1.3, abs=0.001)


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "chain.dat", chain_waves())
    assert figures.main(["chain", "--data", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "pout_dbm = " in printed and "spur_dbc = " in printed


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_out", "short", "no_stress", "no_fin", "uneven_row"])
def test_bad_chain_input_fails(tmp_path, damage):
    columns = chain_waves()
    if damage == "no_fin":
        del columns["fin_hz"]
    path = tmp_path / "chain.dat"
    if damage == "no_out":
        del columns["out"]
    if damage == "no_stress":
        columns = {name: values for name, values in columns.items() if not name.startswith("vce_")}
    if damage == "short":
        columns = {name: values[:2000] for name, values in columns.items()}
    if damage != "missing":
        write(path, columns)
    lines = path.read_text().split("\n") if damage != "missing" else []
    if damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
    if damage == "uneven_row":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    if lines:
        path.write_text("\n".join(lines))
    assert figures.main(["chain", "--data", str(path)]) == 2


@pytest.mark.parametrize("damage", ["no_enable", "never_enabled", "too_short", "dead_stage"])
def test_bad_wake_input_fails(tmp_path, damage):
    columns = wake_waves(stop=400e-9 if damage != "too_short" else 200e-9)
    if damage == "no_enable":
        del columns["en_pa"]
    if damage == "never_enabled":
        columns["en_dbl"] = numpy.zeros_like(columns["time"])
    if damage == "dead_stage":
        columns["i_d80"] = numpy.zeros_like(columns["time"])
    path = write(tmp_path / "wake.dat", columns)
    assert figures.main(["wake", "--data", str(path)]) == 2


@pytest.mark.parametrize("damage", ["no_iref", "no_rails", "too_short"])
def test_bad_pdown_input_fails(tmp_path, damage):
    columns = pdown_waves()
    if damage == "no_iref":
        del columns["v_iref"]
    if damage == "no_rails":
        columns = {name: values for name, values in columns.items() if not name.startswith("idd_")}
    if damage == "too_short":
        keep = columns["time"] < 150e-9
        columns = {name: values[keep] for name, values in columns.items()}
    path = write(tmp_path / "pdown.dat", columns)
    assert figures.main(["pdown", "--data", str(path)]) == 2
