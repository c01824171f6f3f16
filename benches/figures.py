"""Figures of the project's benches, from the waveforms that their decks write."""

import argparse
import collections
import itertools
import math
import os
import re
import sys

import numpy

WINDOW_PERIODS = 16  # whole input periods at the end of the chain run
SAMPLES_PER_PERIOD = 256
LOAD_OHMS = 100.0
SETTLE_AFTER = 100e-9  # the settle row reads each stage this long after its own enable edge
QUIET_WINDOW = 100e-9  # power-down current is the mean over the end of the run
LOGIC_RAMP = 10e-9  # the power-up bench's logic rail rises this long before its half-swing point
SETTLED_WINDOW = 5e-9  # a stage current is settled over the end of the wake run
KICK_EARLY = (40e-12, 90e-12)  # common-mode ringing just after the kick of the pa_cm bench
KICK_LATE = 50e-12  # and over the end of its run
STAGES = {"buf": "en_bias", "d40": "en_dbl", "d80": "en_dbl", "pa": "en_pa"}
STAGE_CURRENTS = {"buf": 4.57e-3, "d40": 8.52e-3, "d80": 10.60e-3, "pa": 15.51e-3}  # design values at each stage's rail, typical
# The bank's leg carries an rsil drop and a difference of VBE over rppd, so every stage current
# follows this profile by design. Each factor is the leg's current at the corner over its current
# at typical, from the operating point of the chain with its enables high.
STAGE_PROFILE = {
    "tt": 1.0, "slow_cold": 0.798, "slow_hot": 1.215, "fast_cold": 0.840, "fast_hot": 1.280,
    # crossings of doc/crossings.toml
    "fast_hot_low": 1.279, "split_low_high_cold": 0.817, "split_low_high_hot": 1.246, "split_high_low_cold": 0.818,
    "split_high_low_hot": 1.247, "sf": 1.0, "fs": 1.0, "wcs_passives_ff": 0.979, "bcs_passives_ss": 1.024,
}
DBL80 = "xdut.xd80"  # the doubler bench reads the stress of this block alone
IP = "xdut"  # the instance of the IP in every deck
MOS_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS_TERMINALS = ("drain", "gate", "source", "bulk")
RAW_BENCHES = ("wake", "pdown", "powerup")  # these save every node, in ngspice's binary raw file
KIT_CELLS = frozenset((  # the kit's own subcircuits, leaves of a flattened deck
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "sg13_lv_nmos", "sg13_lv_pmos",
))
MAX_DEPTH = 20  # of subcircuit nesting, against a definition that instantiates itself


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
    check_table(path, table, names[0])
    # wrdata writes the scale again where 'all' names it
    return {name: table[:, index] for index, name in enumerate(names) if name not in names[:index]}


def check_table(path, table, scale):
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise FiguresError(f"{path} holds a value that is not finite, or its {scale} does not rise")


def read_raw(path):
    """{name: array} from ngspice's binary raw file of one real plot, time first.

    Node voltages go by their bare names (xdut.xbias.mirror_gate), as do the other vectors, which
    ngspice writes as i(name). A current whose bare name is also a node's keeps its i(name). A name
    that the file holds twice (the branches of an XSPICE bridge) is left out, so it can't be used.
    """
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise FiguresError(f"can't read {path}: {error.strerror}") from None
    head, found, body = data.partition(b"\nBinary:\n")
    if not found:
        raise FiguresError(f"{path} is not a binary raw file")
    lines = head.decode("latin-1").splitlines()
    fields = {}
    variables = []
    for line in lines:
        if variables or line.startswith("Variables:"):
            parts = line.split()
            if line.startswith("Variables:"):
                variables.append(None)
            elif len(parts) >= 3 and parts[0].isdigit():
                variables.append((parts[1], parts[2]))
            else:
                raise FiguresError(f"{path} has an unreadable variable line: {line.strip()}")
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    variables = variables[1:]
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise FiguresError(f"{path} does not give its numbers of variables and points") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise FiguresError(f"{path} holds no real plot")
    if count != len(variables) or count < 2 or points < 2 or variables[0][1] != "time":
        raise FiguresError(f"{path} lists {len(variables)} variables against {count}, or has no time first")
    if len(body) != 8 * count * points:
        raise FiguresError(f"{path} holds {len(body)} bytes of values, not the {8 * count * points} of its header")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    check_table(path, table, "time")

    repeated = {name for name, count in collections.Counter(name for name, _ in variables).items() if count > 1}
    columns = {}
    for voltages in (True, False):
        for index, (name, kind) in enumerate(variables):
            if (kind == "voltage") != voltages or name in repeated:
                continue
            bare = name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name
            columns[bare if bare not in columns else name] = table[:, index]
    return columns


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


def phasors(samples, count=4):
    """Complex amplitudes of harmonics 1 to count of the input frequency, a cos(w t + phi) giving a e^(j phi)."""
    spectrum = numpy.fft.rfft(samples) * 2 / len(samples)
    return [complex(spectrum[WINDOW_PERIODS * k]) for k in range(1, count + 1)]


def harmonics(samples, count=4):
    """Amplitudes of harmonics 1 to count of the input frequency, from a window of whole input periods."""
    return [abs(value) for value in phasors(samples, count)]


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHMS) / 1e-3)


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
        "pout_dbm": dbm(carrier),
        "spur_dbc": 20 * math.log10(spur / carrier) if spur > 0 else -400.0,
    }
    result |= stress(columns)
    result["pdc_mw"] = 1e3 * sum(float(numpy.mean(resample(name))) for name in group(columns, "pwr_"))
    return result


# DOUBLER

def doubler(columns):
    """Conversion, drive and stress of dbl80 in the chain, whose input is at 2 fin and output at 4 fin."""
    _, resample = window(columns, input_frequency(columns))

    def differential(positive, negative, harmonic):
        return phasors(resample(positive) - resample(negative))[harmonic - 1]

    core = resample("ic_core")
    mean = float(numpy.mean(core))
    if not mean > 0:
        raise FiguresError("the push-push pair draws no collector current")
    voltage, current = phasors(resample("v_col"))[3], phasors(core)[3]
    if abs(voltage) == 0:
        raise FiguresError("the dbl80 collectors carry no voltage at four times the input frequency")
    follower = abs(differential("in_p", "in_n", 2))
    if follower == 0:
        raise FiguresError("the dbl80 follower bases carry no drive at twice the input frequency")
    carrier = abs(phasors(resample("out"))[3])
    if carrier <= 0:
        raise FiguresError("the output has no component at four times the input frequency")

    # ic flows into the collectors, so a pair that delivers power has its current in antiphase with the voltage.
    in_phase = -(current * voltage.conjugate()).real / abs(voltage)
    push_push = abs(differential("pb_p", "pb_n", 2))
    result = {
        "conversion": in_phase / mean,
        "drive_ratio": push_push / follower,
        "vef_base_v": follower / 2,
        "vpp_base_v": push_push / 2,
        "vpa_base_v": abs(differential("pa_p", "pa_n", 4)) / 2,
        "idd_ma": 1e3 * float(numpy.mean(resample("idd"))),
        "pout_dbm": dbm(carrier),
    }
    result["vce_peak_v"] = peak(columns, "vce_d80")
    result["vbc_fwd_v"] = peak(columns, f"@q.{DBL80}.", "[vbc]")
    return result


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


def wake(columns, corner):
    """Worst stage current error, in percent, SETTLE_AFTER after each stage's own enable edge, and the
    worst error of the settled stage currents against their design values at the corner."""
    if corner not in STAGE_PROFILE:
        raise FiguresError(f"no design values for the corner {corner!r}")
    time = need(columns, "time")
    errors, offsets = {}, {}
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
        design = STAGE_CURRENTS[stage] * STAGE_PROFILE[corner]
        offsets[stage] = 100 * abs(settled - design) / design
    return {"settle_pct": max(errors.values()), "current_err_pct": max(offsets.values()), "vce_peak_v": peak(columns, "vce_")}


# PDOWN

def mean_current(columns, start, end):
    """The sum of every rail's current, each averaged over time from start to end. Clock edges crowd
    the time steps, so the mean is taken over time, not over samples."""
    time = need(columns, "time")
    inside = (time >= start) & (time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise FiguresError(f"no samples from {start:.4g} to {end:.4g} s")
    span = time[inside][-1] - time[inside][0]
    rails = group(columns, "idd_")
    return sum(float(numpy.trapezoid(columns[name][inside], time[inside])) / span for name in rails)


def pdown(columns):
    """Power-down current of every rail, each taken as the mean over the end of the run."""
    time = need(columns, "time")
    if time[-1] - time[0] < 2 * QUIET_WINDOW:
        raise FiguresError("the run is too short for a quiet window")
    quiet = time >= time[-1] - QUIET_WINDOW
    total = mean_current(columns, time[-1] - QUIET_WINDOW, time[-1])
    return {"idd_ua": 1e6 * total, "viref_v": float(numpy.max(need(columns, "v_iref")[quiet])), "vce_peak_v": peak(columns, "vce_")}


# POWER-UP

def powerup(columns):
    """Current of every rail over the QUIET_WINDOW before the logic rail rises and over the end of the
    run, and the larger of the two."""
    time = need(columns, "time")
    edge = rising_edge(time, need(columns, "vdd12")) - LOGIC_RAMP
    if edge - QUIET_WINDOW < time[0] + QUIET_WINDOW or time[-1] - edge < 2 * QUIET_WINDOW:
        raise FiguresError("the run leaves no quiet window before or after the logic rail rises")
    absent = mean_current(columns, edge - QUIET_WINDOW, edge)
    present = mean_current(columns, time[-1] - QUIET_WINDOW, time[-1])
    return {"idd_absent_ua": 1e6 * absent, "idd_present_ua": 1e6 * present, "idd_no12_ua": 1e6 * max(absent, present)}


# MOS STRESS

def spice_lines(text, title=False):
    """Logical lines of a SPICE text in lower case, without comments, control blocks or title."""
    lines = []
    control = False
    for line in text.splitlines()[1 if title else 0:]:
        line = re.sub(r"(;|\s\$).*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FiguresError("a SPICE text begins with a continuation line")
            if not control:
                lines[-1] += " " + line[1:]
            continue
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".end":
            break
        elif not control:
            lines.append(line)
    if control:
        raise FiguresError("a SPICE text has a .control block without its .endc")
    return lines


def mos_devices(deck, *includes):
    """[(instance, (drain, gate, source, bulk))] of every sg13_lv MOS under the IP's instance, its nets
    under ngspice's vector names, flattened from the deck's text and the texts it includes."""
    definitions, top, grounds = {}, [], {"0"}
    for index, text in enumerate((deck, *includes)):
        body = None
        for line in spice_lines(text, title=index == 0):
            words = line.split()
            if words[0] == ".subckt":
                if body is not None or len(words) < 2:
                    raise FiguresError(f"a .subckt inside another, or without a name: {line}")
                ports = list(itertools.takewhile(lambda word: "=" not in word and word != "params:", words[2:]))
                name, body = words[1], []
            elif words[0] == ".ends":
                if body is None:
                    raise FiguresError(f"an .ends without its .subckt: {line}")
                if definitions.get(name, (ports, body)) != (ports, body):
                    raise FiguresError(f"two different definitions of the subcircuit {name}")
                definitions[name] = (ports, body)
                body = None
            elif words[0] == ".global":
                grounds.update(words[1:])
            elif words[0][0] in "xm":
                (top if body is None else body).append(words)
        if body is not None:
            raise FiguresError(f"the subcircuit {name} has no .ends")

    devices = []

    def expand(instances, path, nets, depth):
        if depth > MAX_DEPTH:
            raise FiguresError(f"subcircuits nest deeper than {MAX_DEPTH} at {path}")
        for words in instances:
            name = f"{path}.{words[0]}" if path else words[0]
            nodes = list(itertools.takewhile(lambda word: "=" not in word and word != "params:", words[1:]))
            if len(nodes) < 2:
                raise FiguresError(f"the instance {name} has no nets and cell")
            cell, local = nodes[-1], nodes[:-1]
            mapped = [net if net in grounds else nets.get(net, f"{path}.{net}" if path else net) for net in local]
            if cell in MOS_CELLS:
                if len(mapped) != 4:
                    raise FiguresError(f"the MOS {name} has {len(mapped)} terminals")
                devices.append((name, tuple(mapped)))
            elif cell in definitions:
                ports, body = definitions[cell]
                if len(ports) != len(mapped):
                    raise FiguresError(f"the instance {name} gives {len(mapped)} nets to the {len(ports)} ports of {cell}")
                expand(body, name, dict(zip(ports, mapped)), depth + 1)
            elif cell not in KIT_CELLS and words[0][0] == "x":
                raise FiguresError(f"the instance {name} is of {cell}, which is neither defined nor a kit device")

    expand(top, "", {}, 0)
    devices = [device for device in devices if device[0].startswith(f"{IP}.")]
    if not devices:
        raise FiguresError(f"the deck has no sg13_lv MOS under {IP}")
    return devices


def mos_stress(columns, devices):
    """The largest voltage between any two terminals of any of the devices at any sample, and where."""
    zero = numpy.zeros_like(need(columns, "time"))
    worst = (-1.0, None, None)
    for name, nets in devices:
        waves = [zero if net == "0" else need(columns, net) for net in nets]
        for first, second in itertools.combinations(range(4), 2):
            value = float(numpy.max(numpy.abs(waves[first] - waves[second])))
            if value > worst[0]:
                worst = (value, name, f"{MOS_TERMINALS[first]} to {MOS_TERMINALS[second]}")
    return worst


BENCHES = {"chain": chain, "doubler": doubler, "stab": stab, "pa_cm": ring, "wake": wake, "pdown": pdown, "powerup": powerup}


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise FiguresError(f"can't read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--data", help="the waveform file (default: BENCH.dat, or BENCH.raw, in $SIGNOFF_DIR)")
    parser.add_argument("--deck", help="the deck as run, for MOS stress (default: run.sp in $SIGNOFF_DIR)")
    parser.add_argument("--cells", help="the cells that it includes (default: cells.spice in $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="the corner, for the wake bench's design values")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = args.bench in RAW_BENCHES
    path = args.data or os.path.join(folder, f"{args.bench}.{'raw' if raw else 'dat'}")
    try:
        columns = read_raw(path) if raw else read_columns(path)
        found = wake(columns, args.corner) if args.bench == "wake" else BENCHES[args.bench](columns)
        if raw:
            devices = mos_devices(read_text(args.deck or os.path.join(folder, "run.sp")),
                                  read_text(args.cells or os.path.join(folder, "cells.spice")))
            found["mos_peak_v"], device, terminals = mos_stress(columns, devices)
            print(f"worst MOS stress in {device}, {terminals}, of {len(devices)} devices", file=sys.stderr)
    except FiguresError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
