"""ngspice runs of the characteriser."""

import bisect
import math
import os
import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]

CORNERS = {
    "tt": {"name": "tt", "models": "mos_tt", "vdd": 1.20, "temp": 25,
           "library": "dalyx_typ_1p20V_25C"},
    "ss": {"name": "ss", "models": "mos_ss", "vdd": 1.08, "temp": 125,
           "library": "dalyx_slow_1p08V_125C"},
}

# Slews are 20% to 80% times of a straight ramp, as in the kit's Liberty.
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# Longest time step of the searches and of the runs of CLK or D alone. It moves an output slew by up
# to 2 ps, so the arc runs step finer (measure.ARC_STEP).
MAX_STEP = 10e-12


class CharError(Exception):
    pass


class TimestepError(CharError):
    """ngspice stopped with 'timestep too small'."""


# Kit and tools

def require_ngspice():
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")


def kit_paths():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    paths = {
        "spiceinit": kit / "libs.tech/ngspice/.spiceinit",
        "models": kit / "libs.tech/ngspice/models/cornerMOSlv.lib",
    }
    for name, path in paths.items():
        if not path.is_file():
            raise CharError(f"missing kit file for {name}: {path}")
    paths["root"] = Path(root)
    return paths


def corner(name):
    if name not in CORNERS:
        raise CharError(f"unknown corner {name}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def ramp_time(slew):
    """Full 0% to 100% time of a straight ramp with the given 20% to 80% slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# Decks

def deck_stop(stop):
    """A stop time just past stop that no whole-picosecond maximum step divides.

    ngspice 45 stops with 'timestep too small' at the last point when the stop time is a whole
    multiple of the maximum step.
    """
    return math.ceil(stop / 1e-12 - 1e-6) * 1e-12 + 0.3e-12


def deck(title, corner_data, kit, netlist, body, stop, vectors, data_file, max_step=MAX_STEP):
    lines = [
        f"* {title}",
        f".lib {kit['models']} {corner_data['models']}",
        f".include {netlist}",
        f".temp {corner_data['temp']}",
        # Gear integration, since the trapezoidal rule rings in the supply current over long steps.
        ".option reltol=1e-4 method=gear",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {deck_stop(stop):.10g} 0 {max_step:.6g}",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(run_dir, name, text, stop, kit):
    """Run one deck in run_dir and return its waveforms as a dict of lists."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = run_dir / ".spiceinit"
    if not spiceinit.is_file():
        shutil.copy(kit["spiceinit"], spiceinit)
    deck_path = run_dir / f"{name}.cir"
    data = run_dir / f"{name}.txt"
    log = run_dir / f"{name}.log"
    deck_path.write_text(text)
    if data.exists():
        data.unlink()
    env = dict(os.environ, PDK_ROOT=str(kit["root"]), PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    for line in log_text.splitlines():
        if "timestep too small" in line.lower():
            raise TimestepError(f"ngspice reported '{line.strip()}' on {deck_path}, see {log}")
    if result.returncode != 0:
        reasons = [line.strip() for line in log_text.splitlines() if line.lower().startswith("error")]
        reason = f" ({reasons[0]})" if reasons else ""
        raise CharError(f"ngspice exited with {result.returncode} on {deck_path}{reason}, see {log}")
    for line in log_text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "aborted" in lower:
            raise CharError(f"ngspice reported '{line.strip()}' on {deck_path}, see {log}")
    if not data.is_file():
        raise CharError(f"ngspice wrote no data for {deck_path}, see {log}")
    return read_waveforms(data, stop)


def read_waveforms(path, stop):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise CharError(f"unreadable header in the ngspice output {path}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise CharError(f"unparsed line {number} in the ngspice output {path}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharError(f"unparsed line {number} in the ngspice output {path}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 10 or time[-1] < stop:
        raise CharError(f"the ngspice output {path} ends before {stop:.3g} s")
    return columns


# Waveform measurements

def crossing(time, values, level, direction, start, stop=None):
    """First time after start where values cross level, rising for direction +1 and falling for -1."""
    begin = max(1, bisect.bisect_left(time, start))
    for index in range(begin, len(time)):
        if stop is not None and time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if direction > 0 and before < level <= after or direction < 0 and before > level >= after:
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def value_at(time, values, when):
    if when == time[-1]:
        return values[-1]
    if when == time[0]:
        return values[0]
    index = bisect.bisect_left(time, when)
    if index == 0 or index >= len(time):
        raise CharError(f"no sample at {when:.4g} s")
    fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    if stop <= start:
        raise CharError(f"empty integration window {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise CharError(f"integration window {start:.4g} to {stop:.4g} s outside the run, "
                        f"which ends at {time[-1]:.6g} s")
    total = 0.0
    points = [(start, value_at(time, values, start))]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(time, values, stop)))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += (t1 - t0) * (v0 + v1) / 2
    return total


def need(value, what):
    if value is None:
        raise CharError(f"measurement not found: {what}")
    return value
