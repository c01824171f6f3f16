import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
STAGE_LABELS = {"i_buf": "inbuf", "i_d40": "dbl40", "i_d80": "dbl80", "i_pa": "PA"}
SIZE = (5.0, 3.2)


def rows(path):
    """{row: [(where, value)]} from a values.csv of signoff."""
    table = {}
    try:
        with open(path, newline="") as stream:
            for entry in csv.DictReader(stream):
                table.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"plots: can't read {path}: {error}")
    return table


def condition(where, name):
    found = re.search(rf"\b{name}=(\S+)", where)
    return float(found[1]) if found else None


def by_corner(entries):
    """{corner: sorted [(output GHz, value)]} of rows that run at several input frequencies."""
    curves = {}
    for where, value in entries:
        corner, fin = where.split()[0], condition(where, "fin")
        if fin is not None and "sample" not in where:
            curves.setdefault(corner, {})[4 * fin / 1e9] = value
    return {corner: sorted(points.items()) for corner, points in curves.items()}


def finish(figure, axes, run, path):
    axes.grid(True, linewidth=0.3)
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def power(table, run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    curves = by_corner(table.get("pout", []))
    curves["tt"] = sorted(dict(curves.get("tt", []) + by_corner(table.get("pout_wide", [])).get("tt", [])).items())
    for corner in CORNERS:
        if corner in curves:
            axes.plot(*zip(*curves[corner]), marker="o", markersize=3, label=corner)
    axes.axhline(-3.0, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7)
    finish(figure, axes, run, path)


def spurs(table, run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    curves = by_corner(table.get("spur", []))
    for corner in CORNERS:
        if corner in curves:
            axes.plot(*zip(*curves[corner]), marker="o", markersize=3, label=corner)
    samples = [value for where, value in table.get("spur_mismatch", [])]
    if samples:
        axes.plot([78.5] * len(samples), samples, "k.", markersize=3, label="mismatch, tt")
    axes.axhline(-25.0, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylabel("worst spur at f/4, f/2, 3f/4 (dBc)")
    axes.legend(fontsize=7)
    finish(figure, axes, run, path)


def wake(raw, run, path):
    columns = figures.read_raw(raw)
    time = figures.need(columns, "time") * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in STAGE_LABELS.items():
        axes.plot(time, 1e3 * figures.need(columns, name), label=label)
    axes.set_xlabel("time (ns), en rises at 102 ns")
    axes.set_ylabel("stage current (mA)")
    axes.legend(fontsize=7)
    finish(figure, axes, run, path)


def standby(table, run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    curves = {}
    for where, value in table.get("idd_pd", []):
        curves.setdefault(where.split()[0], {})[condition(where, "temp")] = value
    for corner in CORNERS:
        if corner in curves:
            axes.plot(*zip(*sorted(curves[corner].items())), marker="o", markersize=3, label=corner)
    axes.axhline(20.0, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("power-down current (uA)")
    axes.set_yscale("log")
    axes.legend(fontsize=7)
    finish(figure, axes, run, path)


def main(build, sweep, run):
    signoff = Path(build) / "signoff" / "pamquad" / "spec"
    table = rows(signoff / "values.csv")
    power(table, f"signoff run, {run}", ROOT / "doc" / "pout.png")
    spurs(table, f"signoff run, {run}", ROOT / "doc" / "spurs.png")
    wake(signoff / "wake" / "tt" / "wake.raw", f"signoff run, wake at tt, {run}", ROOT / "doc" / "wake.png")
    standby(rows(Path(sweep) / "values.csv"), f"pdown sweep, {run}", ROOT / "doc" / "pdown.png")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py BUILD SWEEP_SPEC RUN")
    sys.exit(main(*sys.argv[1:]))
