import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

FitError = figures.FiguresError

STAGES = ("buf", "d40", "d80", "pa")
ORDERS = (1, 2, 2, 1)  # the doublers follow the square of their drive
LEVELS = (1.0, 0.6, 0.5, 0.3, 1.5)  # source EMF against 0 dBm, in the order of the front run
FRONT_ENDS = (1.6e-9, 2.2e-9, 2.8e-9, 3.4e-9, 4.0e-9)
BACK_ENDS = (1.6e-9, 2.0e-9, 2.4e-9, 2.8e-9, 3.2e-9)
LOW_DBM = -6.0
# The chain at low drive is one more chain run, so it is made at these corners alone. They must
# match the corners of the row model_drive.
LOW_CORNERS = ("tt", "slow_hot")
WINDOW_PERIODS = 6
SAMPLES_PER_PERIOD = 256
EMF_V = 0.8944  # differential EMF of 0 dBm from 100 ohm
FIT_HZ = 19.625e9
GRID_HZ = numpy.linspace(17.5e9, 21.5e9, 9)  # must match grid_hz of the model
ENABLES = {"buf": "en_bias", "d40": "en_dbl", "d80": "en_dbl", "pa": "en_pa"}
SETTLED_NS = 5.0  # a stage current is settled over the end of the wake run


# WINDOWS

def level_phasors(columns, name, fin, end, count=4):
    """Complex amplitudes of harmonics 1 to count of fin in the WINDOW_PERIODS input periods that end at
    end, a cos(k w t + phi) giving a e^(j phi) with t counted from the start of the run."""
    time = figures.need(columns, "time")
    length = WINDOW_PERIODS / fin
    if end > time[-1] * (1 + 1e-9) or end - length < time[0]:
        raise FitError(f"the window of {name} ending at {end:.4g} s lies outside the run")
    samples = WINDOW_PERIODS * SAMPLES_PER_PERIOD
    grid = end - length + numpy.arange(samples) * (length / samples)
    spectrum = numpy.fft.rfft(numpy.interp(grid, time, figures.need(columns, name))) * 2 / samples
    start = grid[0]
    return [complex(spectrum[WINDOW_PERIODS * k]) * complex(math.cos(-2 * math.pi * k * fin * start),
                                                            math.sin(-2 * math.pi * k * fin * start))
            for k in range(1, count + 1)]


def level_amplitudes(columns, name, fin, harmonic, ends):
    """The amplitude of one harmonic of fin at each drive level, the levels ending at ends."""
    return [abs(level_phasors(columns, name, fin, end)[harmonic - 1]) for end in ends]


# DRIVE CURVES

def curve(drive_points, output_points, order, drive):
    """A stage's output at a drive: straight in dB between its points, which rise in drive. Under
    the lowest point it follows drive^order, and over the highest the slope of the last span."""
    if drive <= 0:
        return 0.0
    if drive <= drive_points[0]:
        return output_points[0] * (drive / drive_points[0]) ** order
    span = 0
    while span < len(drive_points) - 2 and drive > drive_points[span + 1]:
        span += 1
    slope = math.log(output_points[span + 1] / output_points[span]) / math.log(drive_points[span + 1] / drive_points[span])
    return output_points[span] * (drive / drive_points[span]) ** slope


def fit_curve(drive, output):
    """The points of a drive curve in rising drive, from its block-run levels in any order."""
    if len(drive) != len(output) or len(drive) < 2:
        raise FitError("a drive curve needs at least two points of drive and output")
    if not all(math.isfinite(value) for value in (*drive, *output)):
        raise FitError("a drive curve has a value that is not finite")
    if min(drive) <= 0 or min(output) <= 0:
        raise FitError("a drive curve has a point with no drive or no output")
    points = sorted(zip(drive, output))
    if any(upper[0] <= lower[0] * (1 + 1e-6) for lower, upper in zip(points, points[1:])):
        raise FitError("two levels of a drive curve have the same drive")
    return [float(x) for x, _ in points], [float(y) for _, y in points]


# FREQUENCY RESPONSE

def response_db(frequency, magnitude, multiplier):
    """A stage's response on the model's grid of input frequencies, in dB against FIT_HZ."""
    frequency, magnitude = numpy.asarray(frequency, float), numpy.asarray(magnitude, float)
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(magnitude <= 0):
        raise FitError("a response needs rising frequencies and magnitudes above zero")
    wanted = numpy.append(GRID_HZ, FIT_HZ) * multiplier
    if wanted.min() < frequency[0] * (1 - 1e-9) or wanted.max() > frequency[-1] * (1 + 1e-9):
        raise FitError(f"the response runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, short of the grid")
    level = numpy.interp(wanted, frequency, 20 * numpy.log10(magnitude))
    # The model interpolates between grid points, so FIT_HZ is set to 0 dB as it sees it.
    at_fit = numpy.interp(FIT_HZ, GRID_HZ, level[:-1])
    return [float(value - at_fit) for value in level[:-1]]


# WAKE-UP

def first_order(time, current, edge):
    """(dead, tau) in seconds of a current that rises after its enable edge: tau from its 10 and 90%
    crossings, and the dead time from the edge to where that exponential starts."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    before = current[time <= edge]
    settled = current[time >= time[-1] - SETTLED_NS * 1e-9]
    if not before.size or not settled.size:
        raise FitError("the wake run does not reach before the edge and past the settling window")
    start, end = float(before[-1]), float(numpy.mean(settled))
    if end - start <= 0:
        raise FitError("a stage current does not rise after its enable")
    share = (current - start) / (end - start)
    after = time > edge
    crossings = []
    for level in (0.1, 0.9):
        above = numpy.nonzero(after & (share >= level))[0]
        if not above.size:
            raise FitError(f"a stage current never reaches {level:.0%} of its settled value")
        at = above[0]
        crossings.append(time[at - 1] + (level - share[at - 1]) * (time[at] - time[at - 1]) / (share[at] - share[at - 1]))
    tau = (crossings[1] - crossings[0]) / math.log(9)
    return max(0.0, crossings[0] - edge - tau * math.log(1 / 0.9)), tau


# SPURS

def spurs(front_bases, back_bases, output):
    """Spurs at f/4, f/2 and 3f/4 in dBc from harmonic phasors of fin (1 to 4): the fin content that dbl40
    leaves on the dbl80 bases, times its transfer to f/4 and to 3f/4 (a mixing product with the drive) in
    the back run, and the back run's own leakage of its drive at f/2."""
    def ratio(values, harmonic, carrier):
        if abs(values[carrier - 1]) <= 0:
            raise FitError("a spur has no carrier to be taken against")
        return max(abs(values[harmonic - 1]), 1e-15) / abs(values[carrier - 1])

    leak = ratio(front_bases, 1, 2)
    injected = ratio(back_bases, 1, 2)
    return {
        "spur_dbc_0": 20 * math.log10(leak * ratio(output, 1, 4) / injected),
        "spur_dbc_1": 20 * math.log10(ratio(output, 2, 4)),
        "spur_dbc_2": 20 * math.log10(leak * ratio(output, 3, 4) / injected),
    }


# SIMULATION

def spice(folder, name, body, includes):
    """Run a deck in the run folder with the corner's header and netlist ahead of it; return its log."""
    deck = folder / f"{name}.sp"
    lines = body.split("\n")
    deck.write_text("\n".join([lines[0], *(f'.include "{path}"' for path in includes), *lines[1:]]))
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)]
    if done.returncode or bad:
        raise FitError(f"ngspice failed on {deck.name}: {(bad or [f'exit {done.returncode}'])[0].strip()}; see {log}")
    return log


def chain_deck(pin_dbm=0.0):
    """The chain bench's own deck at a source power, its benches' includes made absolute and its chain
    include dropped."""
    setup = (ROOT / "benches" / "chain_setup.sp").read_text()
    if len(re.findall(r"(?im)^\.param\s+pin_dbm\s*=", setup)) != 1:
        raise FitError("benches/chain_setup.sp does not set its source power once by the parameter pin_dbm")
    lines = (ROOT / "benches" / "chain.sp").read_text().split("\n")
    kept = [line for line in lines if not re.match(r"(?i)\.include\s+\S*pamquad\.sp", line)]
    deck = [re.sub(r"(?i)^\.include\s+(\w+\.sp)$", lambda match: f'.include "{ROOT / "benches" / match[1]}"', line)
            for line in kept]
    setups = [index for index, line in enumerate(deck) if re.match(r"(?i)\.include\s+\S*chain_setup\.sp", line)]
    if len(setups) != 1:
        raise FitError("benches/chain.sp does not include chain_setup.sp once")
    # ngspice takes the last definition of a parameter, so this one, after the setup, sets the source.
    return "\n".join([*deck[:setups[0] + 1], f".param pin_dbm={pin_dbm:g}", *deck[setups[0] + 1:]])


def fixture(name):
    text = (ROOT / "model" / f"{name}.sp").read_text()
    return text.replace(".control", f'.include "{ROOT / "benches" / "rails.sp"}"\n.control', 1)


def top_level(folder, netlist):
    """The chain's top level without the includes of the blocks that the sign-off netlist defines, and
    with its other includes, the transformers, made absolute."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    lines = []
    for line in (ROOT / "circuits" / "pamquad.sp").read_text().split("\n"):
        include = re.match(r"(?i)\s*\.include\s+(\S+)$", line)
        if include and Path(include[1]).stem.lower() in defined:
            continue
        lines.append(f'.include "{ROOT / "circuits" / include[1]}"' if include else line)
    path = folder / "top.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_run(folder, parameters):
    """Compile the model with the sequencer and its runner, and read what the runner prints, the
    runner's second drive being LOW_DBM."""
    path = folder / "params.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    binary = folder / "model.vvp"
    sources = [ROOT / "benches" / "model_tb.sv", ROOT / "model" / "pamquad_model.sv", ROOT / "rtl" / "pamquad_seq.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+pamquad_params={path}", f"+low_dbm={LOW_DBM:g}"],
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    wanted = ("model_pout_dbm", "model_wake_dbm", "model_spur_dbc", "model_pout_76_dbm", "model_pout_81_dbm", "model_pout_low_dbm")
    if done.returncode or any(name not in values for name in wanted):
        raise FitError(f"the model run failed or printed no {wanted}; see {folder / 'model.log'}")
    return {name: float(values[name]) for name in wanted}


# FIT

def errors(model, chain_dbm, low_dbm=None):
    """The model against the chain at 0 dBm, its output at wake-up against its settled output, and,
    where the chain also ran at LOW_DBM, the model against the chain there."""
    pairs = {"pout_err_db": ("model_pout_dbm", chain_dbm), "wake_err_db": ("model_pout_dbm", model.get("model_wake_dbm"))}
    if low_dbm is not None:
        pairs["drive_err_db"] = ("model_pout_low_dbm", low_dbm)
    result = {}
    for figure, (name, reference) in pairs.items():
        value = model.get(name)
        if not all(isinstance(number, float) and math.isfinite(number) for number in (value, reference)):
            raise FitError(f"{figure} lacks a finite {name} or reference")
        result[figure] = abs(value - reference)
    return result


def parameters(front, front_buf, front_d40, back, back_ac, wake):
    """The model's parameters from the block runs, and the measured points that they rest on."""
    fin = figures.input_frequency(front)
    if abs(fin - FIT_HZ) > 1e-6 * FIT_HZ or abs(figures.input_frequency(back) - FIT_HZ) > 1e-6 * FIT_HZ:
        raise FitError("the block runs are not at the fit frequency")
    emf = [EMF_V * level for level in LEVELS]
    d40_bases, pa_bases = level_amplitudes(front, "in_d40", fin, 1, FRONT_ENDS), level_amplitudes(back, "in_pa", fin, 4, BACK_ENDS)
    points = {
        "buf": (emf, d40_bases),
        "d40": (d40_bases, level_amplitudes(front, "in_d80", fin, 2, FRONT_ENDS)),
        "d80": (level_amplitudes(back, "in_d80", fin, 2, BACK_ENDS), pa_bases),
        "pa": (pa_bases, level_amplitudes(back, "out", fin, 4, BACK_ENDS)),
    }
    result = {"fit_hz": FIT_HZ}
    for index, stage in enumerate(STAGES):
        drive, output = fit_curve(*points[stage])
        result |= {f"drive_v_{index}_{point}": value for point, value in enumerate(drive)}
        result |= {f"out_v_{index}_{point}": value for point, value in enumerate(output)}
    responses = [
        response_db(figures.need(front_buf, "frequency"), figures.need(front_buf, "h_buf"), 1),
        response_db(figures.need(front_d40, "frequency"), figures.need(front_d40, "h_d40"), 2),
        response_db(figures.need(back_ac, "frequency"), figures.need(back_ac, "h_d80"), 4),
        response_db(figures.need(back_ac, "frequency"), figures.need(back_ac, "h_pa"), 4),
    ]
    for index, values in enumerate(responses):
        result |= {f"response_db_{index}_{point}": value for point, value in enumerate(values)}
    time = figures.need(wake, "time")
    for index, stage in enumerate(STAGES):
        edge = figures.rising_edge(time, figures.need(wake, ENABLES[stage]))
        dead, tau = first_order(time, figures.need(wake, f"i_{stage}"), edge)
        result[f"dead_{index}"], result[f"tau_{index}"] = dead * 1e9, tau * 1e9
    result |= spurs(level_phasors(front, "in_d80", fin, FRONT_ENDS[0]), level_phasors(back, "in_d80", fin, BACK_ENDS[0]),
                    level_phasors(back, "out", fin, BACK_ENDS[0]))
    return result, points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    low = os.environ["SIGNOFF_CORNER"] in LOW_CORNERS
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top_level(folder, os.environ["SIGNOFF_NETLIST"])]

    # The decks share nothing, so they run side by side, each ngspice on one thread. The chain at
    # low drive writes the same file names, so it runs in a folder of its own.
    runs = [(folder, "front", fixture("front")), (folder, "back", fixture("back")), (folder, "wake", fixture("wake")),
            (folder, "chain", chain_deck())]
    if low:
        (folder / "low").mkdir(exist_ok=True)
        runs.append((folder / "low", "chain", chain_deck(LOW_DBM)))
    with ThreadPoolExecutor(len(runs)) as pool:
        for job in [pool.submit(spice, where, name, body, includes) for where, name, body in runs]:
            job.result()

    front = figures.read_columns(folder / "front.dat")

    fitted, points = parameters(front, figures.read_columns(folder / "front_buf.dat"), figures.read_columns(folder / "front_d40.dat"),
                                figures.read_columns(folder / "back.dat"), figures.read_columns(folder / "back_ac.dat"),
                                figures.read_columns(folder / "wake.dat"))
    model = model_run(folder, fitted)

    chain_dbm = figures.chain(figures.read_columns(folder / "chain.dat"))["pout_dbm"]
    low_dbm = figures.chain(figures.read_columns(folder / "low" / "chain.dat"))["pout_dbm"] if low else None

    for stage, (drive, output) in points.items():
        print(f"{stage}_drive_v = {drive[0]:.5g}")
        print(f"{stage}_out_v = {output[0]:.5g}")
    for name, value in fitted.items():
        if not name.startswith("response"):
            print(f"{name} = {value:.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.4f}")
    print(f"chain_pout_dbm = {chain_dbm:.4f}")
    if low:
        print(f"chain_pout_low_dbm = {low_dbm:.4f}")
    for name, value in errors(model, chain_dbm, low_dbm).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError, subprocess.CalledProcessError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
