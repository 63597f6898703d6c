#!/usr/bin/env python3
"""Trim search with forced offsets at its decision levels and across two LSBs, and the search cases document."""

import argparse
import datetime
import json
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import ROOT, RunError, load, netlists, read_log, table  # noqa: E402

CONFIG = "signoff/baytrim.toml"
DOC = ROOT / "doc/search_cases.rst"
LEVEL_CORNERS = ["slow", "tt"]
SWEEP_CORNERS = ["slow", "fast"]
GAINS = [4, 8]
BITS = 6
MID_CODE = 32
SWEEP_POINTS = 21

# The bisection stops once its bracket is below a twentieth of an LSB, which three steps of
# three runs reach from a one-LSB guess.
RESOLUTION = 1 / 20
MAX_STEPS = 6

# A forced offset must move the offset at mid code by its own value within this much (mV).
ARRIVAL_TOLERANCE = 0.01


@dataclass
class Point:
    corner: str
    offset_mv: float
    run: str
    gain: int = 4
    code: int | None = None
    residual_mv: float | None = None
    untrimmed_mv: float | None = None
    lsb_mv: float | None = None
    failure: str = ""
    roles: list[str] = field(default_factory=list)


def offset_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") if round(value, 4) else "0"


def parse_where(where, run):
    """Corner, gain setting and forced offset of a run's label, such as 'slow gain=8.0 offset_mv=-0.25'."""
    corner, *settings = where.split()
    values = {}
    for setting in settings:
        match = re.fullmatch(r"(\w+)=(\S+)", setting)
        if not match:
            raise RunError(f"run {run}: {where!r} has {setting!r}, which is no NAME=VALUE")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise RunError(f"run {run}: {where!r} sets {match[1]} to {match[2]!r}, which is no number") from None
    if "offset_mv" not in values:
        raise RunError(f"run {run}: {where!r} names no forced offset")
    gain = values.get("gain", 4.0)
    if gain not in GAINS:
        raise RunError(f"run {run}: {where!r} names gain {gain:g}, which the stage does not have")
    return corner, int(gain), values["offset_mv"]


def parse_points(record, run):
    """One Point for each run in a signoff sim record of the trim bench."""
    points = []
    for where, result in record["runs"].items():
        corner, gain, offset = parse_where(where, run)
        point = Point(corner, offset, run, gain)
        if isinstance(result, dict):
            missing = {"gain_setting", "code", "offset_mv", "offset_untrimmed_mv", "range_up_mv", "range_down_mv"} - result.keys()
            if missing:
                raise RunError(f"run {run} at {where}: no {', '.join(sorted(missing))}")
            if result["gain_setting"] != gain:
                raise RunError(f"run {run} at {where}: the trim bench ran gain {result['gain_setting']:g}")
            point.code = int(result["code"])
            point.residual_mv = result["offset_mv"]
            point.untrimmed_mv = result["offset_untrimmed_mv"]
            point.lsb_mv = (result["range_up_mv"] + result["range_down_mv"]) / (2**BITS - 1)
        else:
            point.failure = result
        points.append(point)
    return points


class Runner:
    """signoff sim of the trim bench, one call a step and gain setting, every point kept."""

    def __init__(self, folder, jobs, schematic=False):
        self.folder, self.jobs, self.schematic = folder, jobs, schematic
        self.points, self.runs = {}, []

    def simulate(self, gain, corners, offsets, label, role):
        offsets = sorted({round(value, 4) for value in offsets})
        fresh = [value for value in offsets if any((gain, corner, value) not in self.points for corner in corners)]
        if fresh:
            self._run(gain, corners, fresh, label)
        points = [self.points[gain, corner, value] for corner in corners for value in offsets]
        for point in points:
            if role not in point.roles:
                point.roles.append(role)
        return points

    def _run(self, gain, corners, offsets, label):
        out = self.folder / label
        # The gain is always named, because a call without it also runs every row's own gain.
        command = ["signoff", "sim", CONFIG, "trim", "--corner", ",".join(corners), "--samples", "0",
                   "--at", f"gain={gain}", "--at", "offset_mv=" + ",".join(offset_text(value) for value in offsets),
                   "-j", str(self.jobs), "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
        if self.schematic:
            command.append("--schematic")
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
        print(f"searchcases: {' '.join(command)}", flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log = self.folder / f"{label}.log"
        log.write_text(f"command: {' '.join(command)}\ndate: {date}\n{done.stdout}{done.stderr}exit: {done.returncode}\n")

        record = read_log(log, "trim")
        self.runs.append({key: record[key] for key in ("command", "date", "exit")} | {"label": label, "gain": gain})
        for point in parse_points(record, label):
            self.points[point.gain, point.corner, round(point.offset_mv, 4)] = point
        for corner in corners:
            for value in offsets:
                self.points.setdefault((gain, corner, value),
                                       Point(corner, value, label, gain, failure=record["closing"] or "no result printed"))


def bit1_target(code):
    """The code nearest the given one whose bit-1 trial decides between it and the code below."""
    return min((4 * m + 2 for m in range(16)), key=lambda target: abs(target - code - 0.5))


class Bisection:
    """Forced offset at which the selected code first reaches the target, three runs a step."""

    def __init__(self, name, target, start):
        self.name, self.target, self.lsb = name, target, start.lsb_mv
        self.guess = (target - start.code - 0.5) * self.lsb
        self.below, self.above = [], []
        self.finding = ""
        self.add([start])

    def add(self, points):
        for point in points:
            if not point.failure:
                (self.above if point.code >= self.target else self.below).append(point.offset_mv)

    def bracket(self):
        return (max(self.below), min(self.above)) if self.below and self.above else None

    def next_offsets(self, first):
        if self.finding:
            return []
        if first:
            return [self.guess + k * self.lsb / 2 for k in (-1, 0, 1)]
        if not self.above:
            return [max(self.below) + k * self.lsb / 2 for k in (1, 2, 3)]
        if not self.below:
            return [min(self.above) - k * self.lsb / 2 for k in (1, 2, 3)]
        low, high = self.bracket()
        if low > high:
            self.finding = f"the code is not monotonic in the forced offset ({low:.4f} mV below the target, {high:.4f} mV above)"
            return []
        if high - low <= RESOLUTION * self.lsb:
            return []
        return [low + k * (high - low) / 4 for k in (1, 2, 3)]


def measure(folder, jobs, gains=GAINS, level_corners=LEVEL_CORNERS, sweep_corners=SWEEP_CORNERS,
            max_steps=MAX_STEPS, schematic=False):
    runner = Runner(folder, jobs, schematic)
    levels = {}
    for gain in gains:
        corners = list(dict.fromkeys(level_corners + sweep_corners))
        zero = dict(zip(corners, runner.simulate(gain, corners, [0], f"gain{gain}_zero", "no forced offset")))

        for corner in level_corners:
            if zero[corner].failure:
                continue
            bisections = [Bisection("MSB", MID_CODE, zero[corner]),
                          Bisection("bit 1", bit1_target(zero[corner].code), zero[corner])]
            levels[gain, corner] = bisections
            for step in range(1, max_steps + 1):
                wanted = [value for bisection in bisections for value in bisection.next_offsets(step == 1)]
                if not wanted:
                    break
                points = runner.simulate(gain, [corner], wanted, f"gain{gain}_{corner}_levels_{step}", "bisection")
                for bisection in bisections:
                    bisection.add(points)

        for corner in sweep_corners:
            if not zero[corner].failure:
                lsb = zero[corner].lsb_mv
                runner.simulate(gain, [corner], [(2 * k / (SWEEP_POINTS - 1) - 1) * lsb for k in range(SWEEP_POINTS)],
                                f"gain{gain}_{corner}_sweep", "sweep")

    return {
        "points": [asdict(point) for point in runner.points.values()],
        "runs": runner.runs,
        "levels": [{"gain": gain, "corner": corner, "name": b.name, "target": b.target, "bracket": b.bracket(),
                    "finding": b.finding} for (gain, corner), bisections in levels.items() for b in bisections],
    }


# document

def arrival(points):
    """Largest error of the forced offset as seen at mid code, against the run with none at the same corner and gain."""
    base = {(p.gain, p.corner): p.untrimmed_mv for p in points if p.offset_mv == 0 and not p.failure}
    errors = [abs(p.untrimmed_mv - base[p.gain, p.corner] - p.offset_mv) for p in points
              if not p.failure and (p.gain, p.corner) in base]
    if not errors:
        raise RunError("no run with a forced offset and a run without one at the same corner and gain")
    worst = max(errors)
    if worst > ARRIVAL_TOLERANCE:
        raise RunError(f"a forced offset moved the offset at mid code by {worst:.4f} mV more or less than its value, "
                       "so it does not reach the op-amp as set")
    return worst


def cases(record, points):
    """Case of each point: its roles, with the ends of the final brackets named first."""
    ends = {}
    for level in record["levels"]:
        if level["bracket"]:
            low, high = level["bracket"]
            where = (level["gain"], level["corner"])
            ends.setdefault((*where, high), []).append(f"just above the {level['name']} level")
            ends.setdefault((*where, low), []).append(f"just below the {level['name']} level")
    return {(p.gain, p.corner, p.offset_mv): ", ".join(ends.get((p.gain, p.corner, p.offset_mv), []) + p.roles)
            for p in points}


def worst_residuals(points, limit):
    lines = []
    for gain, corner in dict.fromkeys((p.gain, p.corner) for p in points):
        here = [p for p in points if (p.gain, p.corner) == (gain, corner)]
        good = [p for p in here if not p.failure]
        failed = len(here) - len(good)
        if not good:
            lines.append([f"{gain}", corner, "every run failed", "", "", f"{failed}", "failed"])
            continue
        worst = max(good, key=lambda p: abs(p.residual_mv))
        met = limit["min"] <= min(p.residual_mv for p in good) and max(p.residual_mv for p in good) <= limit["max"]
        lines.append([f"{gain}", corner, f"{worst.residual_mv:.3f}", f"{worst.offset_mv:.4f}", f"{len(good)}",
                      f"{failed}", "met" if met and not failed else "missed"])
    return lines


def shown(folder):
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def document(record, limit, folder):
    points = [Point(**point) for point in record["points"]]
    order = list(dict.fromkeys(["tt", *LEVEL_CORNERS, *SWEEP_CORNERS]))
    points.sort(key=lambda p: (p.gain, order.index(p.corner) if p.corner in order else len(order), p.offset_mv))
    lsb = {(p.gain, p.corner): p.lsb_mv for p in points if p.offset_mv == 0 and not p.failure}
    worst_arrival = arrival(points)
    labels = cases(record, points)
    bound = f"{limit['min']:g} to {limit['max']:g} mV"

    level_lines = []
    for level in record["levels"]:
        gain, corner = level["gain"], level["corner"]
        if not level["bracket"]:
            level_lines.append([f"{gain}", corner, level["name"], f"{level['target']}", level["finding"] or "not found",
                                "", ""])
            continue
        low, high = level["bracket"]
        residual = {p.offset_mv: p for p in points if (p.gain, p.corner) == (gain, corner) and not p.failure}
        level_lines.append([f"{gain}", corner, level["name"], f"{level['target']}", f"{low:.4f} to {high:.4f}",
                            f"{(low + high) / 2 / lsb[gain, corner]:+.3f}",
                            f"{residual[high].residual_mv:.3f} / {residual[low].residual_mv:.3f}"])

    point_lines = []
    for p in points:
        case = labels[p.gain, p.corner, p.offset_mv]
        if p.failure:
            point_lines.append([f"{p.gain}", p.corner, case, f"{p.offset_mv:.4f}", "", "failed", f"failed: {p.failure}",
                                p.run])
            continue
        outside = not limit["min"] <= p.residual_mv <= limit["max"]
        point_lines.append([f"{p.gain}", p.corner, case, f"{p.offset_mv:.4f}", f"{p.offset_mv / lsb[p.gain, p.corner]:+.2f}",
                            f"{p.code}", f"{p.residual_mv:.3f}" + (" (outside the limit)" if outside else ""), p.run])

    run_lines = [[f"``{run['label']}``", f"``{run['command']}``", run["date"], run["exit"], netlists(folder / run["label"])]
                 for run in record["runs"]]
    lsb_lines = [[f"{gain}", corner, f"{value:.4f}", f"{value / 2:.4f}"] for (gain, corner), value in lsb.items()]
    gains = sorted({p.gain for p in points})
    swept = list(dict.fromkeys(p.corner for p in points if "sweep" in p.roles))
    sweep_line = (f"At {' and '.join(swept)} the forced offset is swept from -1 to +1 LSB in {SWEEP_POINTS} steps of a "
                  "tenth of an LSB." if swept else "No corner was swept across two LSBs in these runs.")

    return "\n".join([
        ".. Generated by benches/searchcases.py from the runs of make searchcases. Edit the script, not this file.\n",
        "Search cases\n============\n",
        "The trim search (the search logic's own RTL in ngspice, with the bias, op-amp, trim DAC, phases, network and "
        f"read gate on transistors) decides {BITS} bits from the MSB down. Every trial sets its bit, closes the op-amp in "
        "unity gain for one period, lets it run open loop for eight periods, and keeps the bit if the read gate "
        "then sees the output high. A trial therefore keeps its bit when the op-amp's offset at the trial code "
        "lies above a decision level, which is the offset that just brings the open-loop output to the read "
        "gate's threshold in time, less the shift of about half an LSB that the DAC's rounding current adds "
        "while cal is high. A higher code lowers the offset, so the search ends on the highest code whose offset "
        "still lies above that level, and the residual offset spans one LSB from the decision level up. Its extremes are reached just above and just "
        "below the level of any trial, and a trial decided on an offset close to its level has the least "
        "overdrive and the slowest output of all.\n",
        "The g8 pin also switches the op-amp's gain-8 tail and load units, which run through the search too, so "
        "the op-amp's gm, its LSB and its decision level differ between the gains, and every case is run in "
        f"each gain ({' and '.join(map(str, gains))} here).\n",
        "Method\n------\n",
        "Every point is one run of the trim testbench (``python3 -m baytrim.trim``) through ``signoff sim`` on "
        "the nominal sample, with a forced offset in series with the op-amp's non-inverting input, set by "
        "``--at offset_mv=...``, and the gain setting set by ``--at gain=...``. The testbench reads them from "
        "``SIGNOFF_OFFSET_MV`` and ``SIGNOFF_GAIN``, and every point's printed ``gain_setting`` is checked against "
        "the gain of its call. We check that the offset arrives: in every run the offset at mid code moved by the "
        f"forced offset within {worst_arrival * 1000:.2f} uV of the run without one at the same corner and gain. "
        "The residual offset is the testbench's ``offset_mv``, the DC offset of op-amp and DAC at the selected "
        "code, which includes the forced offset. The LSB at each corner is the DAC's full range over 63 codes, "
        "``(range_up_mv + range_down_mv)/63``, from the run without a forced offset.\n",
        "\n".join(f"- {line}" for line in [
            "The MSB trial's level is the forced offset at which the selected code steps from 31 to 32.",
            "The bit-1 trial's level is taken at the step into the code of the form 4m + 2 nearest the code "
            "selected with no forced offset, whose bit-1 trial decides it.",
            "Each level is found by bisection on the forced offset with the selected code, three runs a step "
            "from a one-LSB bracket around the guess from the run without a forced offset, until the bracket "
            f"is below {RESOLUTION:g} LSB. The upper end of the final bracket is the case just above the level, "
            "and the lower end the case just below.",
            sweep_line,
        ]) + "\n",
        table(["Gain", "Corner", "LSB (mV)", "Half an LSB (mV)"], lsb_lines),
        "\nResults\n-------\n",
        f"The specification holds the residual offset within {bound} in every gain. The worst residual over every "
        "point at each corner and gain is below, failed runs counted as misses.\n",
        table(["Gain", "Corner", "Worst residual (mV)", "At forced offset (mV)", "Points", "Failed", "Status"],
              worst_residuals(points, limit)),
        "\nThe decision levels are given as forced offsets, with their middle in LSB. The last column gives "
        "the residual just above and just below the level, which are the ends of the residual's range.\n",
        table(["Gain", "Corner", "Trial", "Code", "Bracket (mV)", "Middle (LSB)", "Residual above / below (mV)"],
              level_lines),
        "\nEvery point, failed runs included:\n",
        table(["Gain", "Corner", "Case", "Forced offset (mV)", "Forced offset (LSB)", "Code", "Residual (mV)", "Run"],
              point_lines),
        "\nRuns\n----\n",
        "``make searchcases`` runs ``benches/searchcases.py``, which makes these calls of ``signoff sim`` "
        "from the project root, in this order, and writes this file. A point that an earlier call already ran "
        f"is not run again. Each call's folder is ``{shown(folder)}/RUN``, and the last column gives the "
        "netlists that signoff simulated there.\n",
        table(["Run", "Command", "Date (UTC)", "Exit status", "Netlists"], run_lines),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/searchcases")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--write-only", action="store_true", help="rewrite the document from the last record")
    parser.add_argument("--gains", type=int, nargs="+", choices=GAINS, default=GAINS)
    parser.add_argument("--level-corners", nargs="*", default=LEVEL_CORNERS)
    parser.add_argument("--sweep-corners", nargs="*", default=SWEEP_CORNERS)
    parser.add_argument("--max-steps", type=int, default=MAX_STEPS, help="bisection steps at most")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics where a layout exists")
    args = parser.parse_args(argv)
    runs = args.runs.resolve()
    saved = runs / "record.json"
    (limit,) = [row for row in load(ROOT / CONFIG)[1] if row["name"] == "offset_trimmed"]

    try:
        if args.write_only:
            if not saved.is_file():
                raise RunError(f"{saved}: no record of earlier runs")
            record = json.loads(saved.read_text())
        else:
            runs.mkdir(parents=True, exist_ok=True)
            record = measure(runs, args.jobs, args.gains, args.level_corners, args.sweep_corners, args.max_steps,
                             args.schematic)
            saved.write_text(json.dumps(record, indent=1))
        args.doc.write_text(document(record, limit, runs))
    except RunError as error:
        print(f"searchcases: {error}", file=sys.stderr)
        return 1
    print(f"searchcases: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
