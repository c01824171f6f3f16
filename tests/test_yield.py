import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("chain_yield", Path(__file__).resolve().parent.parent / "benches" / "yield.py")
chain_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_yield)


def write_run(folder, number, pout, vce, spur, extra=""):
    run = folder / f"slow_hot_fin_20250000000.0_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"pout_dbm = {pout}\nspur_dbc = {spur}\nvce_peak_v = {vce}\nvbc_fwd_v = 0.7\n{extra}")
    return run / "post.log"


def sample(pout, vce, spur):
    return {"pout_dbm": pout, "vce_peak_v": vce, "spur_dbc": spur}


def test_known_spread():
    # -1 and -3 dBm: mean -2, sample sigma sqrt(2), so mean less three sigma is -2 - 4.243
    found = chain_yield.summary([sample(-1.0, 1.40, -60.0), sample(-3.0, 1.50, -50.0)])
    assert found["pout_dbm"]["mean"] == pytest.approx(-2.0)
    assert found["pout_dbm"]["sigma"] == pytest.approx(math.sqrt(2))
    assert found["pout_mean_less_3sigma"] == pytest.approx(-2.0 - 3 * math.sqrt(2))
    assert found["vce_peak_v"]["mean"] == pytest.approx(1.45)
    # 1.40 and 1.50 V: sample sigma 0.0707, so mean plus three sigma is 1.45 + 0.212
    assert found["vce_mean_plus_3sigma"] == pytest.approx(1.45 + 3 * math.sqrt(0.005))


def test_worst_in_either_order():
    first = chain_yield.summary([sample(-1.0, 1.40, -60.0), sample(-2.5, 1.56, -50.0), sample(0.5, 1.30, -70.0)])
    last = chain_yield.summary([sample(0.5, 1.30, -70.0), sample(-2.5, 1.56, -50.0), sample(-1.0, 1.40, -60.0)])
    for found in (first, last):
        assert found["pout_dbm"]["worst"] == -2.5
        assert found["vce_peak_v"]["worst"] == 1.56
        assert found["spur_dbc"]["worst"] == -50.0
        assert found["vce_over_row"] == 1
        assert found["pout_under_row"] == 0


def test_reads_every_sample_of_a_folder(tmp_path, capsys):
    for number, pout in enumerate((-1.0, -2.0, -3.5), start=1):
        write_run(tmp_path, number, pout, 1.4, -55.0)
    assert chain_yield.main([str(tmp_path), "--samples", "3"]) == 0
    printed = capsys.readouterr().out
    assert "pout_dbm: mean -2.167" in printed
    assert "samples under -3.0 dBm: 1, over 1.55 V: 0" in printed
    assert "vce_peak_v mean plus three sigma: 1.400" in printed


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, 1, -1.0, 1.4, -55.0)
    write_run(tmp_path, 3, -1.0, 1.4, -55.0)
    assert chain_yield.main([str(tmp_path), "--samples", "3"]) == 1


def test_garbled_or_missing_figure_fails(tmp_path):
    garbled = write_run(tmp_path / "a", 1, "nan-ish", 1.4, -55.0)
    with pytest.raises(chain_yield.YieldError):
        chain_yield.read_figures(garbled)
    short = tmp_path / "b" / "post.log"
    short.parent.mkdir()
    short.write_text("pout_dbm = -1.0\nvce_peak_v = 1.4\n")
    with pytest.raises(chain_yield.YieldError):
        chain_yield.read_figures(short)
    with pytest.raises(chain_yield.YieldError):
        chain_yield.read_figures(tmp_path / "none" / "post.log")


def test_one_sample_has_no_spread():
    with pytest.raises(chain_yield.YieldError):
        chain_yield.summary([sample(-1.0, 1.4, -60.0)])
