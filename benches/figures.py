"""Figures of the project's benches, from the waveforms that their decks write."""

import argparse
import math
import os
import sys

import numpy

WINDOW_PERIODS = 16  # whole input periods at the end of the chain run
SAMPLES_PER_PERIOD = 256
LOAD_OHMS = 100.0
SETTLE_AFTER = 100e-9  # the settle row reads each stage this long after its own enable edge
QUIET_WINDOW = 100e-9  # power-down current is the mean over the end of the run
SETTLED_WINDOW = 5e-9  # a stage current is settled over the end of the wake run
KICK_EARLY = (40e-12, 90e-12)  # common-mode ringing just after the kick of the pa_cm bench
KICK_LATE = 50e-12  # and over the end of its run
STAGES = {"buf": "en_bias", "d40": "en_dbl", "d80": "en_dbl", "pa": "en_pa"}


class FiguresError(Exception):
    pass


def read_columns(path):
    """{name: array} from a wrdata file written with wr_vecnames and wr_singlescale, time or frequency first."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise FiguresError(f"can't read {path}: {error.strerror}") from None
    if len(names) < 2 or names[0] not in ("time", "frequency") or not rows:
        raise FiguresError(f"{path} has no header of vector names or no samples")
    if any(len(row) != len(names) for row in rows):
        raise FiguresError(f"{path} has a row whose length differs from its header")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise FiguresError(f"{path} holds a value that is not a number") from None
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise FiguresError(f"{path} holds a value that is not finite, or its {names[0]} does not rise")
    # wrdata writes the scale again where 'all' names it
    return {name: table[:, index] for index, name in enumerate(names) if name not in names[:index]}


def need(columns, name):
    if name not in columns:
        raise FiguresError(f"the waveforms have no vector {name}")
    return columns[name]


def group(columns, prefix="", suffix=""):
    names = [name for name in columns if name.startswith(prefix) and name.endswith(suffix)]
    if not names:
        raise FiguresError(f"the waveforms have no vector named {prefix}*{suffix}")
    return names


def peak(columns, prefix="", suffix=""):
    return max(float(numpy.max(columns[name])) for name in group(columns, prefix, suffix))


def stress(columns):
    """VCE from the decks' terminal probes vce_*, VBC from the devices' own @q...[vbc]."""
    return {"vce_peak_v": peak(columns, "vce_"), "vbc_fwd_v": peak(columns, "@q", "[vbc]")}


# SPECTRUM

def window(columns, fin):
    """Uniform times over the last whole input periods, and a function that resamples a column onto them."""
    time = need(columns, "time")
    length = WINDOW_PERIODS / fin
    if time[-1] - time[0] < length:
        raise FiguresError(f"the run is {time[-1] - time[0]:.3g} s long, shorter than {WINDOW_PERIODS} input periods")
    count = WINDOW_PERIODS * SAMPLES_PER_PERIOD
    grid = time[-1] - length + numpy.arange(count) * (length / count)
    return grid, lambda name: numpy.interp(grid, time, need(columns, name))


def harmonics(samples, count=4):
    """Amplitudes of harmonics 1 to count of the input frequency, from a window of whole input periods."""
    spectrum = numpy.fft.rfft(samples) * 2 / len(samples)
    return [abs(spectrum[WINDOW_PERIODS * k]) for k in range(1, count + 1)]


def input_frequency(columns):
    """The deck writes its fin as a column, so the figures can't be taken at another frequency."""
    values = need(columns, "fin_hz")
    if not values[0] > 0 or numpy.ptp(values) > 1e-9 * values[0]:
        raise FiguresError("the column fin_hz does not hold one positive frequency")
    return float(values[0])


# CHAIN

def chain(columns):
    _, resample = window(columns, input_frequency(columns))
    amplitudes = harmonics(resample("out"))
    carrier, spur = amplitudes[3], max(amplitudes[:3])
    if carrier <= 0:
        raise FiguresError("the output has no component at four times the input frequency")
    result = {
        "pout_dbm": 10 * math.log10(carrier ** 2 / (2 * LOAD_OHMS) / 1e-3),
        "spur_dbc": 20 * math.log10(spur / carrier) if spur > 0 else -400.0,
    }
    result |= stress(columns)
    result["pdc_mw"] = 1e3 * sum(float(numpy.mean(resample(name))) for name in group(columns, "pwr_"))
    return result


# DOUBLER

def doubler(columns):
    """Drive, output and stress of the dbl80 block bench, whose input is at 2 fin and output at 4 fin."""
    _, resample = window(columns, input_frequency(columns))

    def side(positive, negative, harmonic):
        return harmonics(resample(positive) - resample(negative))[harmonic - 1] / 2

    tail = float(numpy.mean(resample("iout")))
    if not tail > 0:
        raise FiguresError("the push-push pair draws no current from the output")
    result = {
        "vef_base_v": side("in_p", "in_n", 2),
        "vpp_base_v": side("pb_p", "pb_n", 2),
        "vpa_base_v": side("pa_p", "pa_n", 4),
        "i2f_ratio": harmonics(resample("iout"))[3] / tail,
        "idd_ma": 1e3 * float(numpy.mean(resample("idd"))),
    }
    return result | stress(columns)


# PA STABILITY

def stab(columns):
    """Least Rollet K and B1 over the sweep, from the two-port's S-parameters."""
    if "frequency" not in columns:
        raise FiguresError("the S-parameters have no frequency scale")
    s = {name: need(columns, f"{name}_re") + 1j * need(columns, f"{name}_im") for name in ("s11", "s12", "s21", "s22")}
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    loop = numpy.abs(s["s12"] * s["s21"])
    if numpy.any(loop == 0):
        raise FiguresError("S12 S21 is zero at some frequency, so K is not defined there")
    k = (1 - abs(s["s11"]) ** 2 - abs(s["s22"]) ** 2 + abs(delta) ** 2) / (2 * loop)
    b1 = 1 + abs(s["s11"]) ** 2 - abs(s["s22"]) ** 2 - abs(delta) ** 2
    return {"k_min": float(numpy.min(k)), "b1_min": float(numpy.min(b1))}


def ring(columns):
    """Common-mode envelope at the PA collectors at the end of the run over that just after the kick."""
    time, mode = need(columns, "time"), need(columns, "cm")
    mode = mode - mode[0]
    early = (time >= KICK_EARLY[0]) & (time <= KICK_EARLY[1])
    late = time >= time[-1] - KICK_LATE
    if time[-1] - KICK_LATE <= KICK_EARLY[1] or not early.any():
        raise FiguresError("the run is too short for both windows")
    first = float(numpy.max(numpy.abs(mode[early])))
    if not first > 0:
        raise FiguresError("the kick moved nothing")
    return {"cm_ring_ratio": float(numpy.max(numpy.abs(mode[late]))) / first}


# WAKE

def rising_edge(time, level):
    """The time at which an enable first crosses half its swing going up."""
    middle = (numpy.min(level) + numpy.max(level)) / 2
    if numpy.max(level) - numpy.min(level) < 0.5:
        raise FiguresError("an enable never switches")
    above = numpy.nonzero(level > middle)[0]
    if not above.size or above[0] == 0:
        raise FiguresError("an enable is high from the start")
    at = above[0]
    return time[at - 1] + (middle - level[at - 1]) * (time[at] - time[at - 1]) / (level[at] - level[at - 1])


def wake(columns):
    """Worst stage current error, in percent, SETTLE_AFTER after each stage's own enable edge."""
    time = need(columns, "time")
    errors = {}
    for stage, enable in STAGES.items():
        current = need(columns, f"i_{stage}")
        settled = float(numpy.mean(current[time >= time[-1] - SETTLED_WINDOW]))
        if abs(settled) <= 0:
            raise FiguresError(f"stage {stage} draws no current at the end of the run")
        edge = rising_edge(time, need(columns, enable))
        if edge + SETTLE_AFTER > time[-1]:
            raise FiguresError(f"the run ends before stage {stage} has had {SETTLE_AFTER * 1e9:g} ns")
        value = float(numpy.interp(edge + SETTLE_AFTER, time, current))
        errors[stage] = 100 * abs(value - settled) / abs(settled)
    return {"settle_pct": max(errors.values()), "vce_peak_v": peak(columns, "vce_")}


# PDOWN

def pdown(columns):
    """Power-down current of every rail, each taken as the mean over the end of the run."""
    time = need(columns, "time")
    if time[-1] - time[0] < 2 * QUIET_WINDOW:
        raise FiguresError("the run is too short for a quiet window")
    quiet = time >= time[-1] - QUIET_WINDOW
    total = sum(float(numpy.mean(columns[name][quiet])) for name in group(columns, "idd_"))
    return {"idd_ua": 1e6 * total, "viref_v": float(numpy.max(need(columns, "v_iref")[quiet])), "vce_peak_v": peak(columns, "vce_")}


BENCHES = {"chain": chain, "doubler": doubler, "stab": stab, "pa_cm": ring, "wake": wake, "pdown": pdown}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--data", help="the waveform file (default: BENCH.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.dat")
    try:
        columns = read_columns(path)
        found = BENCHES[args.bench](columns)
    except FiguresError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
