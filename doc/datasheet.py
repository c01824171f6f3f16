import csv
import re
import sys
import tomllib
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


def corner_curves(axes, curves, limit):
    for corner in CORNERS:
        if corner in curves:
            axes.plot(*zip(*curves[corner]), marker="o", markersize=3, label=corner)
    axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")


def power(table, run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    curves = by_corner(table.get("pout", []))
    curves["tt"] = sorted(dict(curves.get("tt", []) + by_corner(table.get("pout_wide", [])).get("tt", [])).items())
    corner_curves(axes, curves, -3.0)
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7)
    finish(figure, axes, run, path)


def spurs(table, run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    corner_curves(axes, by_corner(table.get("spur", [])), -25.0)
    samples = [value for where, value in table.get("spur_mismatch", [])]
    if samples:
        axes.plot([78.5] * len(samples), samples, "k.", markersize=3, label="mismatch, tt")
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
    corner_curves(axes, {corner: sorted(points.items()) for corner, points in curves.items()}, 20.0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("power-down current (uA)")
    axes.set_yscale("log")
    axes.legend(fontsize=7)
    finish(figure, axes, run, path)


# TABLES

SOURCES = {
    "chain": "transistors, extracted dbl80",
    "chain_ratio": "transistors, extracted dbl80",
    "doubler": "transistors, extracted dbl80",
    "wake": "transistors, extracted dbl80",
    "pdown": "transistors, extracted dbl80",
    "powerup": "transistors, extracted dbl80, routed sequencer",
    "stab": "schematic",
    "pa_cm": "schematic",
    "model": "model against transistors",
    "seq": "RTL",
    "flow": "routed netlist",
}


ROW_SOURCES = {  # rows whose bench holds more, or less, than its others
    "model_wake": "model",
    "idd_pd": "transistors, extracted dbl80, routed sequencer",
}


def limits(*paths):
    """{row: (min, max, unit, bench)} of every [[spec]] in these configurations and the files that they include."""
    found = {}
    for path in paths:
        try:
            with open(path, "rb") as stream:
                config = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SystemExit(f"datasheet: can't read {path}: {error}")
        if "include" in config:
            found |= limits(ROOT / config["include"])
        for row in config.get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), row["figure"].split(".")[0])
    return found


def worst(values, low, high):
    """The value furthest on the wrong side: the least against a minimum, the greatest against a maximum."""
    if not values:
        raise ValueError("no value to pick from")
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    raise ValueError("a row needs exactly one of a minimum and a maximum")


def corner_table(table, bounds):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | From |", "|---" * (len(CORNERS) + 3) + "|"]
    for name, entries in table.items():
        low, high, unit, bench = bounds[name]
        cells = []
        for corner in CORNERS:
            values = [value for where, value in entries if where.split()[0] == corner]
            cells.append(f"{worst(values, low, high):.4g}" if values else "")
        limit = f"at least {low:g}" if low is not None else f"at most {high:g}"
        source = ROW_SOURCES.get(name, SOURCES.get(bench, bench))
        lines.append(f"| `{name}` | {limit} {unit} | ".replace("  |", " |") + " | ".join(cells) + f" | {source} |")
    return lines


def stage_table(signoff):
    lines = ["| Corner | inbuf (mA) | dbl40 (mA) | dbl80 (mA) | PA (mA) | Power at 78.5 GHz (mW) |", "|---" * 6 + "|"]
    for corner in CORNERS:
        columns = figures.read_raw(signoff / "wake" / corner / "wake.raw")
        time = figures.need(columns, "time")
        end = time >= time[-1] - figures.SETTLED_WINDOW
        currents = [1e3 * float(figures.need(columns, name)[end].mean()) for name in STAGE_LABELS]
        log = (signoff / "chain" / f"{corner}_fin_19625000000.0" / "post.log").read_text()
        found = re.search(r"(?m)^pdc_mw = (\S+)$", log)
        if not found:
            raise SystemExit(f"datasheet: no pdc_mw in the chain run at {corner}")
        lines.append(f"| {corner} | " + " | ".join(f"{value:.2f}" for value in currents) + f" | {float(found[1]):.1f} |")
    return lines


def model_log(signoff, corner):
    """{name: text} of every figure that the model bench printed at a corner."""
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", (signoff / "model" / corner / "command.log").read_text()))


def model_table(signoff, table):
    """The model's output against the chain's at each corner, from the model bench's own log and the chain rows."""
    chain = by_corner(table.get("pout", []))
    lines = ["| Corner | Chain, 76 / 78.5 / 81 GHz (dBm) | Model, 76 / 78.5 / 81 GHz (dBm) | Chain run of the model bench, 78.5 GHz (dBm) |",
             "|---" * 4 + "|"]
    for corner in CORNERS:
        found = model_log(signoff, corner)
        try:
            model = [float(found[name]) for name in ("model_pout_76_dbm", "model_pout_dbm", "model_pout_81_dbm")]
            reference = float(found["chain_pout_dbm"])
        except KeyError as error:
            raise SystemExit(f"datasheet: the model run at {corner} printed no {error}")
        points = dict(chain.get(corner, []))
        measured = " / ".join(f"{points[frequency]:+.2f}" for frequency in (76.0, 78.5, 81.0))
        lines.append(f"| {corner} | {measured} | " + " / ".join(f"{value:+.2f}" for value in model) + f" | {reference:+.2f} |")
    return lines


def drive_table(signoff):
    """The model against the chain at -6 dBm, from the model bench's logs at the corners that ran the chain there."""
    lines = ["| Corner | Chain at -6 dBm (dBm) | Model at -6 dBm (dBm) | Error (dB) |", "|---" * 4 + "|"]
    for corner in CORNERS:
        found = model_log(signoff, corner)
        if "chain_pout_low_dbm" not in found:
            continue
        try:
            chain, model, error = (float(found[name]) for name in ("chain_pout_low_dbm", "model_pout_low_dbm", "drive_err_db"))
        except KeyError as missing:
            raise SystemExit(f"datasheet: the model run at {corner} printed no {missing}")
        lines.append(f"| {corner} | {chain:+.2f} | {model:+.2f} | {error:.2f} |")
    if len(lines) == 2:
        raise SystemExit("datasheet: no model run printed the chain at -6 dBm")
    return lines


def fill(path, name, lines, run):
    """Replace the block of the document between its markers for name."""
    text = path.read_text()
    start, end = f"<!-- {name}: generated by doc/datasheet.py -->", f"<!-- end of {name} -->"
    if start not in text or end not in text:
        raise SystemExit(f"datasheet: {path} lacks the markers of {name}")
    block = "\n".join([start, "", f"From {run}.", "", *lines, "", end])
    path.write_text(text[:text.index(start)] + block + text[text.index(end) + len(end):])


def main(build, sweep, run):
    signoff = Path(build) / "signoff" / "pamquad" / "spec"
    table = rows(signoff / "values.csv")
    core = rows(Path(build) / "signoff" / "dbl80" / "spec" / "values.csv")
    bounds = limits(ROOT / "signoff" / "pamquad.toml", ROOT / "signoff" / "dbl80.toml")
    power(table, run, ROOT / "doc" / "pout.png")
    spurs(table, run, ROOT / "doc" / "spurs.png")
    wake(signoff / "wake" / "tt" / "wake.raw", f"wake at tt, {run}", ROOT / "doc" / "wake.png")
    standby(rows(Path(sweep) / "values.csv"), f"pdown sweep by make plots on the commit of the {run}", ROOT / "doc" / "pdown.png")
    sheet = ROOT / "doc" / "datasheet.md"
    fill(sheet, "rows", corner_table(table | core, bounds), run)
    fill(sheet, "stages", stage_table(signoff), run)
    fill(sheet, "model", model_table(signoff, table), run)
    fill(sheet, "drive", drive_table(signoff), run)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: datasheet.py BUILD SWEEP_SPEC RUN")
    sys.exit(main(*sys.argv[1:]))
