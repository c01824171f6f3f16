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
        columns[f"@q.x{index}.qnpn13g2[vbc]"] = (top - 1.0) * numpy.sin(2 * math.pi * FIN * time)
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
        columns[f"@q.x{index}.qnpn13g2[vbc]"] = numpy.full_like(time, top - 0.9)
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


def sparameters(s11, s12, s21, s22, count=50):
    frequency = numpy.linspace(1e9, 200e9, count)
    columns = {"frequency": frequency}
    for name, value in (("s11", s11), ("s12", s12), ("s21", s21), ("s22", s22)):
        values = numpy.broadcast_to(numpy.asarray(value, dtype=complex), frequency.shape)
        columns[f"{name}_re"], columns[f"{name}_im"] = values.real.copy(), values.imag.copy()
    return columns


def test_stab_of_a_matched_attenuator():
    # S11 = S22 = 0, S12 = S21 = 0.5: D = -0.25, K = 1.0625 / 0.5, B1 = 1 - 0.0625
    found = figures.stab(sparameters(0, 0.5, 0.5, 0))
    assert found["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert found["b1_min"] == pytest.approx(0.9375, abs=1e-6)


def test_stab_sees_an_unstable_port_and_an_uneven_one():
    # |S22| above 1 makes B1 negative; B1 is not symmetric in S11 and S22.
    found = figures.stab(sparameters(0.2, 0.1, 2.0, 1.1))
    delta = abs(0.2 * 1.1 - 0.1 * 2.0)
    assert found["b1_min"] == pytest.approx(1 + 0.04 - 1.21 - delta ** 2, abs=1e-6)
    assert found["k_min"] == pytest.approx((1 - 0.04 - 1.21 + delta ** 2) / 0.4, abs=1e-6)


def test_stab_takes_the_least_over_the_sweep_in_either_order():
    rising = numpy.linspace(0.1, 0.9, 50)
    first = figures.stab(sparameters(rising, 0.1, 0.5, 0.1))
    second = figures.stab(sparameters(rising[::-1], 0.1, 0.5, 0.1))
    assert first["k_min"] == pytest.approx(second["k_min"], rel=1e-9)
    assert first["k_min"] == pytest.approx(figures.stab(sparameters(0.9, 0.1, 0.5, 0.1))["k_min"], rel=1e-9)


def test_stab_without_reverse_path_fails(tmp_path):
    path = write(tmp_path / "stab.dat", sparameters(0.1, 0.0, 0.5, 0.1))
    assert figures.main(["stab", "--data", str(path)]) == 2


def kick(tau, stop=400e-12):
    time = uneven_time(stop, 0.05e-12, 0.2e-12)
    mode = numpy.where(time > 20e-12, numpy.exp(-(time - 20e-12) / tau) * numpy.sin(2 * math.pi * 85e9 * (time - 20e-12)), 0.0)
    return {"time": time, "cm": 1.9 + 0.01 * mode}


def test_ring_ratio_of_a_known_decay():
    # envelopes: about exp(-20 ps / tau) early and exp(-330 ps / tau) late
    found = figures.ring(kick(100e-12))
    assert found["cm_ring_ratio"] == pytest.approx(math.exp(-310 / 100), rel=0.15)


def test_ring_ratio_of_a_growing_mode_is_above_one():
    assert figures.ring(kick(-200e-12))["cm_ring_ratio"] > 1


def test_ring_without_kick_or_too_short_fails(tmp_path):
    still = kick(100e-12)
    still["cm"] = numpy.full_like(still["time"], 1.9)
    assert figures.main(["pa_cm", "--data", str(write(tmp_path / "a.dat", still))]) == 2
    assert figures.main(["pa_cm", "--data", str(write(tmp_path / "b.dat", kick(100e-12, stop=120e-12)))]) == 2
