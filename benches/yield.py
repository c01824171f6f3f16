"""Spread of the chain's output, peak VCE and spurs over the mismatch samples of one signoff sim run."""

import argparse
import math
import pathlib
import re
import sys

# Worst is the lowest output and the highest VCE and spur.
WORST = {"pout_dbm": min, "vce_peak_v": max, "spur_dbc": max}
POUT_MIN = -3.0  # dBm, the output row
VCE_MAX = 1.55  # V, the VCE row
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


class YieldError(Exception):
    pass


def read_figures(path):
    """{name: value} of the figures that a chain run printed in its post.log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise YieldError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        name, sign, value = (part.strip() for part in line.partition("="))
        if not sign:
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise YieldError(f"{path}: {name} is not a number: {value!r}") from None
    missing = [name for name in WORST if name not in found]
    if missing:
        raise YieldError(f"{path} gives no {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in WORST):
        raise YieldError(f"{path} gives a figure that is not finite")
    return found


def sample_runs(folder, count):
    """The post.log of every sample of a chain folder, which must hold samples 1 to count and no more."""
    runs = {}
    for path in pathlib.Path(folder).iterdir():
        match = SAMPLE_FOLDER.search(path.name)
        if match:
            runs[int(match.group(1))] = path / "post.log"
    if sorted(runs) != list(range(1, count + 1)):
        raise YieldError(f"{folder} holds the samples {sorted(runs)}, not 1 to {count}")
    return [runs[number] for number in sorted(runs)]


def summary(samples):
    """Mean, sigma and worst of each figure, the output's mean less three sigma, the VCE's mean plus three
    sigma, and the counts past their rows."""
    if len(samples) < 2:
        raise YieldError("a spread needs two samples or more")
    result = {}
    for name, worst in WORST.items():
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        result[name] = {"mean": mean, "sigma": sigma, "worst": worst(values)}
    pout = result["pout_dbm"]
    result["pout_mean_less_3sigma"] = pout["mean"] - 3 * pout["sigma"]
    vce = result["vce_peak_v"]
    result["vce_mean_plus_3sigma"] = vce["mean"] + 3 * vce["sigma"]
    result["pout_under_row"] = sum(sample["pout_dbm"] < POUT_MIN for sample in samples)
    result["vce_over_row"] = sum(sample["vce_peak_v"] > VCE_MAX for sample in samples)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the chain folder of the run (spec/chain)")
    parser.add_argument("--samples", type=int, default=16)
    arguments = parser.parse_args(argv)
    try:
        result = summary([read_figures(path) for path in sample_runs(arguments.folder, arguments.samples)])
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    for name in WORST:
        figures = result[name]
        print(f"{name}: mean {figures['mean']:.3f}, sigma {figures['sigma']:.3f}, worst {figures['worst']:.3f}")
    print(f"pout_dbm mean less three sigma: {result['pout_mean_less_3sigma']:.3f} (goal at least {POUT_MIN})")
    print(f"vce_peak_v mean plus three sigma: {result['vce_mean_plus_3sigma']:.3f} (goal at most {VCE_MAX})")
    print(f"samples under {POUT_MIN} dBm: {result['pout_under_row']}, over {VCE_MAX} V: {result['vce_over_row']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
