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


def doubler_waves(drive=(0.25, 0.2), pa=0.15, core=3e-3, conversion=0.6, carrier=0.3, stress=(1.1, 1.2), phase=0.7):
    time = uneven_time(3e-9, 0.1e-12, 0.2e-12)
    second, fourth = (2 * math.pi * k * FIN * time + phase for k in (2, 4))
    columns = {"time": time, "fin_hz": numpy.full_like(time, FIN)}
    for name, amplitude, angle in (("in", drive[0], second), ("pb", drive[1], second), ("pa", pa, fourth)):
        # a common-mode part that a side amplitude must leave out
        columns[f"{name}_p"] = 1.2 + amplitude * numpy.cos(angle) + 0.05 * numpy.sin(second)
        columns[f"{name}_n"] = 1.2 - amplitude * numpy.cos(angle) + 0.05 * numpy.sin(second)
    # The collector current sinks in antiphase with the voltage, and the current into the output
    # capacitance, in quadrature and larger, must drop out.
    columns["v_col"] = 1.5 + 0.3 * numpy.cos(fourth)
    columns["ic_core"] = core * (1 - conversion * numpy.cos(fourth) + 1.4 * numpy.sin(fourth) + 0.3 * numpy.cos(second))
    columns["out"] = carrier * numpy.cos(fourth + 1.0)
    columns["idd"] = numpy.full_like(time, 7.9e-3)
    for index, top in enumerate(stress):
        columns[f"vce_d80q{index}"] = numpy.full_like(time, top)
        columns[f"@q.xdut.xd80.xq{index}.qnpn13g2[vbc]"] = numpy.full_like(time, top - 0.9)
    # other blocks' stress, which the doubler's figures leave out
    columns["vce_pa1"] = numpy.full_like(time, 2.0)
    columns["@q.xdut.xstage.xpa.xq1.qnpn13g2[vbc]"] = numpy.full_like(time, 1.0)
    return columns


def edge(time, at, rise=0.1e-9):
    return 1.2 * numpy.clip((time - at) / rise, 0, 1)


def wake_waves(taus=(10e-9, 20e-9, 15e-9, 30e-9), edges=(100e-9, 110e-9, 110e-9, 120e-9), stop=400e-9, levels=(4e-3, 5e-3, 7e-3, 8e-3)):
    time = uneven_time(stop, 0.05e-9, 0.2e-9)
    columns = {"time": time, "en_bias": edge(time, edges[0]), "en_dbl": edge(time, edges[1]), "en_pa": edge(time, edges[3])}
    for stage, level, tau, start in zip(("buf", "d40", "d80", "pa"), levels, taus, edges):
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
    found = figures.doubler(doubler_waves(drive=(0.25, 0.2), pa=0.15))
    assert found["vef_base_v"] == pytest.approx(0.25, rel=0.01)
    assert found["vpp_base_v"] == pytest.approx(0.2, rel=0.01)
    assert found["drive_ratio"] == pytest.approx(0.8, rel=0.01)
    assert found["vpa_base_v"] == pytest.approx(0.15, rel=0.01)
    assert found["idd_ma"] == pytest.approx(7.9, rel=0.01)
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(0.3 ** 2 / 200 / 1e-3), abs=0.05)


def test_doubler_drive_ratio_is_not_inverted():
    assert figures.doubler(doubler_waves(drive=(0.2, 0.25)))["drive_ratio"] == pytest.approx(1.25, rel=0.01)


def test_conversion_takes_the_in_phase_current_alone():
    for phase in (0.0, 0.7, 2.5):
        assert figures.doubler(doubler_waves(conversion=0.6, phase=phase))["conversion"] == pytest.approx(0.6, abs=0.01)
    assert figures.doubler(doubler_waves(core=5e-3, conversion=0.3))["conversion"] == pytest.approx(0.3, abs=0.01)


def test_conversion_of_a_pair_that_absorbs_power_is_negative():
    assert figures.doubler(doubler_waves(conversion=-0.4))["conversion"] == pytest.approx(-0.4, abs=0.01)


def test_doubler_stress_is_the_worst_dbl80_device_in_either_order():
    for stress in ((1.1, 1.2), (1.2, 1.1)):
        found = figures.doubler(doubler_waves(stress=stress))
        assert found["vce_peak_v"] == pytest.approx(1.2, abs=0.001)
        assert found["vbc_fwd_v"] == pytest.approx(0.3, abs=0.001)


@pytest.mark.parametrize("damage", ["no_core_current", "no_core", "dead_collector", "no_drive", "no_push_push", "no_output"])
def test_bad_doubler_input_fails(tmp_path, damage):
    columns = doubler_waves()
    zero = numpy.zeros_like(columns["time"])
    if damage == "no_core_current":
        columns["ic_core"] = zero
    if damage == "no_core":
        del columns["ic_core"]
    if damage == "dead_collector":
        columns["v_col"] = zero + 1.5
    if damage == "no_drive":
        columns["in_n"] = columns["in_p"]
    if damage == "no_push_push":
        del columns["pb_n"]
    if damage == "no_output":
        columns["out"] = zero
    assert figures.main(["doubler", "--data", str(write(tmp_path / "doubler.dat", columns))]) == 2


def test_wake_reads_each_stage_after_its_own_edge():
    # 100 ns after its edge a stage with tau has exp(-100 ns / tau) left to settle.
    found = figures.wake(wake_waves(), "tt")
    assert found["settle_pct"] == pytest.approx(100 * math.exp(-100 / 30), rel=0.02)


def test_wake_picks_the_worst_stage_in_either_order():
    first = figures.wake(wake_waves(taus=(30e-9, 10e-9, 10e-9, 10e-9)), "tt")
    second = figures.wake(wake_waves(taus=(10e-9, 10e-9, 10e-9, 30e-9)), "tt")
    assert first["settle_pct"] == pytest.approx(second["settle_pct"], rel=0.02)
    assert first["settle_pct"] == pytest.approx(100 * math.exp(-100 / 30), rel=0.02)


def test_wake_counts_from_the_enable_not_from_zero():
    # The PA settles from 120 ns; read from time zero it would look settled.
    found = figures.wake(wake_waves(taus=(5e-9, 5e-9, 5e-9, 40e-9)), "tt")
    assert found["settle_pct"] == pytest.approx(100 * math.exp(-100 / 40), rel=0.02)


DESIGN = (4.57e-3, 8.52e-3, 10.60e-3, 15.51e-3)
FAST = (5e-9, 5e-9, 5e-9, 5e-9)  # settled to 1e-20 by the end of the run


def test_current_error_against_the_design_values():
    # 10 mA against 15.51 mA is 35.5 % low; the other stages are off by 0 to 2 %.
    found = figures.wake(wake_waves(taus=FAST, levels=(4.57e-3 * 1.02, 8.52e-3, 10.60e-3 * 0.99, 10e-3)), "tt")
    assert found["current_err_pct"] == pytest.approx(100 * 5.51 / 15.51, rel=1e-3)


def test_current_error_picks_the_worst_stage_in_either_order():
    first = figures.wake(wake_waves(taus=FAST, levels=(4.57e-3 * 1.03, 8.52e-3 * 0.99, 10.60e-3, 15.51e-3 * 1.01)), "tt")
    last = figures.wake(wake_waves(taus=FAST, levels=(4.57e-3 * 0.99, 8.52e-3, 10.60e-3 * 1.01, 15.51e-3 * 0.97)), "tt")
    assert first["current_err_pct"] == pytest.approx(3.0, rel=1e-3)
    assert last["current_err_pct"] == pytest.approx(3.0, rel=1e-3)


def test_current_error_follows_the_profile_of_the_corner():
    # At slow and hot the design values are 1.215 times the typical ones, so typical currents read 17.7 % low.
    hot = [level * 1.215 for level in DESIGN]
    assert figures.wake(wake_waves(taus=FAST, levels=hot), "slow_hot")["current_err_pct"] == pytest.approx(0.0, abs=1e-3)
    found = figures.wake(wake_waves(taus=FAST, levels=DESIGN), "slow_hot")
    assert found["current_err_pct"] == pytest.approx(100 * (1 - 1 / 1.215), rel=1e-3)
    cold = [level * 0.840 for level in DESIGN]
    assert figures.wake(wake_waves(taus=FAST, levels=cold), "fast_cold")["current_err_pct"] == pytest.approx(0.0, abs=1e-3)


def test_current_error_needs_a_known_corner():
    with pytest.raises(figures.FiguresError):
        figures.wake(wake_waves(taus=FAST, levels=DESIGN), "nokit_corner")
    with pytest.raises(figures.FiguresError):
        figures.wake(wake_waves(taus=FAST, levels=DESIGN), None)


def test_current_error_of_a_stage_on_target_is_zero():
    assert figures.wake(wake_waves(taus=FAST, levels=DESIGN), "tt")["current_err_pct"] == pytest.approx(0.0, abs=1e-3)


def test_pdown_sums_the_rails_over_the_quiet_end():
    found = figures.pdown(pdown_waves(currents=(2e-6, 3e-6)))
    assert found["idd_ua"] == pytest.approx(5.0, abs=0.01)
    assert found["viref_v"] == pytest.approx(1.3, abs=0.001)


def test_pdown_mean_is_over_time_not_samples():
    # 100 MHz pulses of 20 uA and 1 ns over 1 uA give 3 uA, though most samples fall in the pulses.
    starts = numpy.arange(200e-9, 300e-9, 10e-9)
    quiet = numpy.concatenate([numpy.linspace(0, 200e-9, 400, endpoint=False), *(start + numpy.array([-1e-12, 1.001e-9]) for start in starts)])
    loud = numpy.concatenate([start + numpy.linspace(0, 1e-9, 200) for start in starts])
    time = numpy.concatenate([quiet, loud, [300e-9]])
    current = numpy.concatenate([numpy.full(quiet.size, 1e-6), numpy.full(loud.size, 21e-6), [1e-6]])
    order = numpy.argsort(time)
    time, current = time[order], current[order]
    columns = {"time": time, "v_iref": numpy.full_like(time, 1.3), "vce_q0": numpy.full_like(time, 0.45), "idd_0": current}
    assert figures.pdown(columns)["idd_ua"] == pytest.approx(3.0, abs=0.05)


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
    assert figures.main(["wake", "--data", str(path), "--corner", "tt"]) == 2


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


def powerup_waves(absent=(1e-6, 2e-6), present=(3e-6, 4e-6), logic_at=400e-9, stop=700e-9):
    """Two rails that draw one pair of currents before the logic rail rises and another after it,
    with a start-up spike and a step at the logic edge that the windows must leave out."""
    time = uneven_time(stop, 0.05e-9, 0.5e-9)
    columns = {"time": time, "vdd12": 1.2 * numpy.clip((time - logic_at) / 10e-9, 0, 1)}
    for index, (before, after) in enumerate(zip(absent, present)):
        step = numpy.where(time < logic_at, before, after)
        columns[f"idd_{index}"] = step + 1e-3 * numpy.exp(-time / 5e-9) + 1e-3 * numpy.exp(-numpy.clip(time - logic_at, 0, None) / 5e-9) * (time >= logic_at)
    return columns


def test_powerup_reads_the_rails_before_and_after_the_logic_rail():
    found = figures.powerup(powerup_waves(absent=(1e-6, 2e-6), present=(3e-6, 4e-6)))
    assert found["idd_absent_ua"] == pytest.approx(3.0, abs=0.01)
    assert found["idd_present_ua"] == pytest.approx(7.0, abs=0.01)
    assert found["idd_no12_ua"] == pytest.approx(7.0, abs=0.01)


def test_powerup_takes_the_larger_window_in_either_order():
    found = figures.powerup(powerup_waves(absent=(5e-6, 6e-6), present=(1e-6, 1e-6)))
    assert found["idd_no12_ua"] == pytest.approx(11.0, abs=0.01)
    found = figures.powerup(powerup_waves(absent=(1e-6, 1e-6), present=(5e-6, 6e-6)))
    assert found["idd_no12_ua"] == pytest.approx(11.0, abs=0.01)


def test_powerup_window_follows_the_logic_edge():
    found = figures.powerup(powerup_waves(absent=(20e-6, 0.0), present=(1e-6, 0.0), logic_at=300e-9))
    assert found["idd_absent_ua"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("damage", ["no_logic", "logic_from_start", "logic_too_early", "logic_too_late", "no_rails"])
def test_bad_powerup_input_fails(tmp_path, damage):
    columns = powerup_waves()
    if damage == "no_logic":
        del columns["vdd12"]
    if damage == "logic_from_start":
        columns["vdd12"] = numpy.full_like(columns["time"], 1.2)
    if damage == "logic_too_early":
        columns = powerup_waves(logic_at=150e-9)
    if damage == "logic_too_late":
        columns = powerup_waves(logic_at=600e-9)
    if damage == "no_rails":
        columns = {name: values for name, values in columns.items() if not name.startswith("idd_")}
    with pytest.raises(figures.FiguresError):
        figures.powerup(columns)


def test_powerup_reads_the_raw_file_and_the_deck(tmp_path, capsys):
    assert figures.main(["powerup", *raw_bench(tmp_path, "powerup", powerup_waves(), spike=0.1)]) == 0
    found = printed(capsys)
    assert found["idd_no12_ua"] == pytest.approx(7.0, abs=0.01)
    assert found["mos_peak_v"] == pytest.approx(1.4, abs=1e-6)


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


# RAW FILES AND MOS STRESS

def write_raw(path, columns):
    """ngspice's binary raw file: nodes as v(name), the other vectors as i(name)."""
    names = list(columns)
    variables = "".join(
        f"\t{index}\t{'time' if name == 'time' else name}\t{'time' if name == 'time' else 'voltage' if name.startswith('v(') else 'current'}\n"
        for index, name in enumerate(names))
    header = (f"Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(columns['time'])}\nVariables:\n{variables}Binary:\n")
    body = numpy.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(header.encode() + body)
    return path


DECK = """mos stress deck
.subckt bank ref vdd vss
* a comment between the lines
Xone ref o1 vss leg
Xtwo ref o2 vss leg
XMp O1 REF
* a comment inside a continued line
+ vdd vdd sg13_lv_pmos w=2u l=0.13u ; 0.5 mA
Mx o2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XR o2 spare vss rppd w=1u l=2u b=0 m=1
.ends bank
Xdut ref vdd 0 bank
XMbench ref ref vdd vdd sg13_lv_pmos w=1u l=1u as=1p ad=1p ps=4u pd=4u
Vdd vdd 0 1.5
.control
Xfake a b c d sg13_lv_nmos
.endc
.end
"""

CELLS = """* cells
.subckt leg in out vss
XMa out in mid vss sg13_lv_nmos w=1u l=0.13u
+ as=0.3p ad=0.3p ps=2u pd=2u
XMb mid in vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
.ends leg
"""

MOS = {
    "xdut.xone.xma": ("xdut.o1", "ref", "xdut.xone.mid", "0"),
    "xdut.xone.xmb": ("xdut.xone.mid", "ref", "0", "0"),
    "xdut.xtwo.xma": ("xdut.o2", "ref", "xdut.xtwo.mid", "0"),
    "xdut.xtwo.xmb": ("xdut.xtwo.mid", "ref", "0", "0"),
    "xdut.xmp": ("xdut.o1", "ref", "vdd", "vdd"),
    "xdut.mx": ("xdut.o2", "ref", "vdd", "vdd"),
}


def test_flattener_gives_every_mos_of_the_ip_with_its_nets():
    assert dict(figures.mos_devices(DECK, CELLS)) == MOS


@pytest.mark.parametrize("damage", ["unknown_cell", "ports", "nested", "no_ends", "redefined", "no_mos", "open_control", "five_terminals"])
def test_bad_netlist_fails(damage):
    deck, cells = DECK, CELLS
    if damage == "five_terminals":
        deck = deck.replace("Mx o2 ref vdd vdd", "Mx o2 ref vdd vdd spare")
    if damage == "unknown_cell":
        deck = deck.replace("rppd", "mystery")
    if damage == "ports":
        deck = deck.replace("Xtwo ref o2 vss leg", "Xtwo ref o2 leg")
    if damage == "nested":
        cells = cells.replace("XMb", ".subckt inner a b\n.ends inner\nXMb")
    if damage == "no_ends":
        cells = cells.replace(".ends leg", "")
    if damage == "redefined":
        cells = cells + cells.replace("w=1u", "w=2u")
    if damage == "no_mos":
        deck = deck.replace("Xdut ref vdd 0 bank", "Xother ref vdd 0 bank")
    if damage == "open_control":
        deck = deck.replace(".endc\n", "")
    with pytest.raises(figures.FiguresError):
        figures.mos_devices(deck, cells)


def node_waves(spike_at="xdut.xone.mid", spike=-0.3, time=None):
    # vdd 1.5 V, ref 0.7 V, the outputs swing between 0.2 and 1.4 V, the middles sit at 0.1 V, and
    # one middle dips once: drain to source of that leg's upper device then sees 1.4 - spike.
    time = numpy.linspace(0, 10e-9, 1001) if time is None else time
    columns = {"time": time, "vdd": numpy.full_like(time, 1.5), "ref": numpy.full_like(time, 0.7)}
    columns["xdut.o1"] = columns["xdut.o2"] = 0.8 + 0.6 * numpy.sin(2 * math.pi * time / time[-1])
    for name in ("xdut.xone.mid", "xdut.xtwo.mid"):
        columns[name] = numpy.full_like(time, 0.1)
    at = numpy.argmax(columns["xdut.o1"])
    columns[spike_at] = columns[spike_at].copy()
    columns[spike_at][at] = spike
    return columns


def test_mos_stress_is_the_worst_pair_of_the_worst_device_in_either_order():
    devices = list(MOS.items())
    for spike_at, device in (("xdut.xone.mid", "xdut.xone.xma"), ("xdut.xtwo.mid", "xdut.xtwo.xma")):
        for order in (devices, devices[::-1]):
            volts, name, terminals = figures.mos_stress(node_waves(spike_at), order)
            assert volts == pytest.approx(1.4 + 0.3, abs=1e-6)
            assert (name, terminals) == (device, "drain to source")


def test_mos_stress_counts_the_bulk_and_a_gate_under_ground():
    # without the spike the worst is an NMOS drain at 1.4 V over its bulk at vss
    volts, _, terminals = figures.mos_stress(node_waves(spike=0.1), list(MOS.items()))
    assert volts == pytest.approx(1.4, abs=1e-6)
    assert terminals == "drain to bulk"
    columns = node_waves(spike=0.1)
    columns["ref"] = numpy.full_like(columns["time"], -0.3)
    assert figures.mos_stress(columns, list(MOS.items()))[:3:2] == (pytest.approx(1.8, abs=1e-6), "gate to source")


def test_mos_stress_without_a_net_fails():
    columns = node_waves()
    del columns["xdut.xtwo.mid"]
    with pytest.raises(figures.FiguresError):
        figures.mos_stress(columns, list(MOS.items()))


def raw_bench(tmp_path, bench, columns, spike=-0.3):
    time = columns["time"]
    nodes = node_waves(spike=spike, time=time)
    raw = {"time": time}
    for name, values in columns.items():
        if name == "time":
            continue
        raw[f"i({name})" if name.startswith(("i_", "idd_")) else f"v({name})"] = values
    for name, values in nodes.items():
        if name != "time":
            raw[f"v({name})"] = values
    # a source branch named as a node, and the four branches of a bridge that share one name
    raw["i(vdd)"] = numpy.full_like(time, -1e-3)
    for _ in range(4):
        raw.setdefault("i(aout)", numpy.zeros_like(time))
    paths = [tmp_path / name for name in (f"{bench}.raw", "run.sp", "cells.spice")]
    write_raw(paths[0], raw)
    paths[1].write_text(DECK)
    paths[2].write_text(CELLS)
    return ["--data", str(paths[0]), "--deck", str(paths[1]), "--cells", str(paths[2])]


def printed(capsys):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}


def test_wake_and_pdown_read_the_raw_file_and_the_deck(tmp_path, capsys):
    arguments = raw_bench(tmp_path, "wake", wake_waves(taus=FAST, levels=(4.57e-3, 8.52e-3, 10.60e-3 * 1.04, 15.51e-3)))
    assert figures.main(["wake", *arguments, "--corner", "tt"]) == 0
    found = printed(capsys)
    assert found["current_err_pct"] == pytest.approx(4.0, rel=1e-3)
    assert found["mos_peak_v"] == pytest.approx(1.7, abs=1e-6)
    assert "settle_pct" in found and "vce_peak_v" in found
    assert figures.main(["pdown", *raw_bench(tmp_path, "pdown", pdown_waves(), spike=0.1)]) == 0
    found = printed(capsys)
    assert found["mos_peak_v"] == pytest.approx(1.4, abs=1e-6)
    assert found["idd_ua"] == pytest.approx(5.0, abs=0.01)


def test_raw_reader_keeps_a_current_that_shares_a_node_name(tmp_path):
    time = numpy.linspace(0, 1e-9, 11)
    columns = figures.read_raw(write_raw(tmp_path / "a.raw", {"time": time, "v(vdd)": time + 1.5, "i(vdd)": time - 1, "i(i_x)": time * 2}))
    assert set(columns) == {"time", "vdd", "i(vdd)", "i_x"}
    assert columns["vdd"][-1] == pytest.approx(1.5 + 1e-9) and columns["i_x"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("damage", ["missing", "truncated", "text", "no_net", "bridge", "complex", "no_deck"])
def test_bad_raw_bench_fails(tmp_path, damage):
    columns = wake_waves(taus=FAST, levels=DESIGN)
    if damage == "no_net":
        del columns["en_pa"]
    arguments = raw_bench(tmp_path, "wake", columns)
    raw = tmp_path / "wake.raw"
    if damage == "missing":
        raw.unlink()
    if damage == "truncated":
        raw.write_bytes(raw.read_bytes()[:-8])
    if damage == "text":
        raw.write_bytes(raw.read_bytes().replace(b"Binary:", b"Values:"))
    if damage == "complex":
        raw.write_bytes(raw.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    if damage == "bridge":
        # a needed net that the file holds twice can't be told apart
        data = raw.read_bytes()
        raw.write_bytes(data.replace(b"v(xdut.o2)", b"v(xdut.o1)"))
    if damage == "no_deck":
        (tmp_path / "run.sp").unlink()
    assert figures.main(["wake", *arguments, "--corner", "tt"]) == 2
