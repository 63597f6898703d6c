#!/usr/bin/env python3
"""Write the crossings document from the runs that make crossings leaves in build/crossings."""

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches/crossings.toml"
DOC = ROOT / "doc/crossings.rst"

BLOCKS = {"startup": "bias", "ac": "op-amp", "dac": "trim DAC", "settle": "network", "trim": "read gate and logic"}

# The sign-off holds these figures of other benches to the same quantity, so their rows judge them here.
STAND_INS = {"dac.range_up_mv": "trim_range_up", "dac.range_down_mv": "trim_range_down", "trim.done_us": "done_time"}

# printed figures with no row
NOTED = {
    "ac.margin_min_mv": "least saturation margin of the listed op-amp, bias and DAC devices (mV)",
    "ac.margin_0v3_min_mv": "least saturation margin of the same devices with the output at 0.3 V (mV)",
    "ac.gm1_us": "input pair transconductance (uS)",
    "settle.drift_mv": "drift of the held output over the amplifying phase (mV)",
    "trim.code": "code selected by the search",
    "trim.offset_untrimmed_mv": "offset at mid code (mV)",
    "trim.offset_chopped_mv": "mean of the offsets in states A and B at the selected code (mV)",
    "trim.balance_mv": "second stage's balance at the selected code in state A, V(g6) - V(gl) (mV)",
}

# A row with signoff's at key runs its bench with those parameters, and signoff names the run
# "CORNER chop=1 gain=8" in its log and values and CORNER_chop_1_gain_8 in its run folders, the
# parameters in the order of their names (seen in signoff sim runs of 2026-12-23).
SETTINGS = [{}, {"gain": 8}, {"chop": 1}, {"chop": 1, "gain": 4}, {"chop": 1, "gain": 8}]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = re.compile(rf"^\w+={NUMBER}(?:, \w+={NUMBER})*$")
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)
NOT_FINITE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:nan|inf(?:inity)?))\s*$", re.M | re.I)


class RunError(ValueError):
    """A run record that is missing, truncated or garbled."""


def load(path):
    """A configuration with its includes, as one list of corners and one of rows."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners, rows = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load(ROOT / include)
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def where(crossing, setting):
    """signoff's name of a run: the corner, then each parameter of the row's at key."""
    return " ".join([crossing, *(f"{name}={value:g}" for name, value in sorted(setting.items()))])


def folder_name(crossing, setting):
    """signoff's run folder name of a corner and parameters."""
    return "_".join([crossing, *(f"{name}_{value:g}" for name, value in sorted(setting.items()))])


def run_names(record, crossings):
    """The runs that a bench's log must have: every crossing in gain 4, and in each other setting it ran in."""
    ran = [setting for setting in SETTINGS
           if not setting or any(where(crossing, setting) in record["runs"] for crossing in crossings)]
    return [where(crossing, setting) for setting in ran for crossing in crossings]


def settings_of(row):
    """Every combination of the parameters of a row's at key; a list of values is a sweep."""
    at = row.get("at", {})
    names = sorted(at)
    choices = [value if isinstance(value, list) else [value] for value in (at[name] for name in names)]
    return [dict(zip(names, combination)) for combination in itertools.product(*choices)]


def setting_label(setting):
    return "".join(f" ({name} {value:g})" for name, value in sorted(setting.items()))


def read_log(path, bench):
    """Command, date, exit status, the figures or failure of each run, and signoff's closing line."""
    if not path.is_file():
        raise RunError(f"{path}: no run log (run make crossings)")
    record = {"runs": {}, "closing": ""}
    for line in path.read_text().splitlines():
        if match := re.match(r"^(command|date|exit): (.*)$", line):
            record[match[1]] = match[2].strip()
        elif match := re.match(rf"^{re.escape(bench)} ([^:]+): (.*)$", line):
            # signoff cuts a long line short with "and N more"; the run folder has them all
            text = re.sub(r" and \d+ more$", "", match[2].strip())
            if FIGURES.match(text):
                record["runs"][match[1]] = {name: float(value) for name, value in
                                            (pair.split("=") for pair in text.split(", "))}
            else:
                record["runs"][match[1]] = text
        elif line.startswith(("Not a sign-off.", "SIGNOFF ERROR")):
            record["closing"] = line.split("; runs in")[0].strip()
    for key in ("command", "date", "exit"):
        if key not in record:
            raise RunError(f"{path}: no '{key}:' line, so the run record is truncated")
    if not re.fullmatch(r"\d+", record["exit"]):
        raise RunError(f"{path}: exit status {record['exit']!r} is no number")
    return record


def printed(folder):
    """Every 'name = number' line of a run's logs, the last value of each name; a nan or inf fails."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise RunError(f"{folder}: no run log")
    for log in logs:
        if broken := NOT_FINITE.search(log.read_text()):
            raise RunError(f"{log}: {broken[1]} = {broken[2]} is no finite number")
    return {name: float(value) for log in logs for name, value in PRINTED.findall(log.read_text())}


def netlists(folder):
    """The cells that a signoff sim run took from their schematics and those it took from a layout."""
    files = sorted((folder / "netlists").glob("*.spice"))
    if not files:
        return "none (the run did not start)"
    schematic = [path.name.removesuffix(".schematic.spice") for path in files if path.name.endswith(".schematic.spice")]
    drawn = [path.stem for path in files if not path.name.endswith(".schematic.spice")]
    text = f"schematic of {', '.join(schematic)}" if schematic else ""
    return "; ".join(part for part in (text, f"extracted layout of {', '.join(drawn)}" if drawn else "") if part)


def read_values(path):
    """signoff's values.csv as {(row, where): value}."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is {lines[0] if lines else 'missing'}, not {VALUES_HEADER}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(line)} fields for {len(VALUES_HEADER)}")
        try:
            values[line[0], line[1]] = float(line[2])
        except ValueError:
            raise RunError(f"{path}:{number}: value {line[2]!r} is no number") from None
        if not math.isfinite(values[line[0], line[1]]):
            raise RunError(f"{path}:{number}: value {line[2]!r} is no finite number")
    return values


def read_statuses(path):
    """signoff's table.md as {about: status}."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    # A description may hold an escaped pipe, as in 1/(2\|H\|).
    cells = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
             for line in lines]
    if not cells or cells[0] != TABLE_HEADER:
        raise RunError(f"{path}: header is {cells[0] if cells else 'missing'}, not {TABLE_HEADER}")
    statuses = {}
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise RunError(f"{path}: a line has {len(line)} cells for {len(TABLE_HEADER)}")
        statuses[line[0]] = line[-1]
    return statuses


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "no limit"


def verdict(value, row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return ""
    met = (low is None or value >= low) and (high is None or value <= high)
    if met:
        return ""
    # a stretch row gates nothing, and its bound may belong to another corner
    return " (outside the stretch bound)" if row.get("stretch") else " (missed)"


def judged(bench, rows):
    """(figure, row, note) for every row that judges a figure of this bench."""
    by_name = {row["name"]: row for row in rows}
    found = [(row["figure"], row, None) for row in rows if row["figure"].split(".")[0] == bench]
    found += [(figure, by_name[name], f"held to the bound of the row on {by_name[name]['figure']}")
              for figure, name in STAND_INS.items() if figure.split(".")[0] == bench]
    return found


def bench_results(bench, folder, rows, crossings):
    """The run record and one table line for each judged figure.

    A row that signoff judged in this run shows signoff's own values and status, with no mark of
    ours. A figure that signoff did not judge (a stand-in, or a row with samples, which --samples 0
    leaves out) is compared here with its row's bound, and marked (missed) outside it.
    """
    record = read_log(folder / f"{bench}.log", bench)
    spec = folder / bench / "spec"
    if record["exit"] == "2" and not spec.exists():
        values, statuses = {}, {}
    else:
        values, statuses = read_values(spec / "values.csv"), read_statuses(spec / "table.md")

    lines = []
    for (figure, row, note), setting in ((found, setting) for found in judged(bench, rows) for setting in settings_of(found[1])):
        name = figure.split(".")[1]
        about = row.get("about", row["name"])
        by_signoff = note is None and about in statuses
        cells = []
        for crossing in crossings:
            run = record["runs"].get(where(crossing, setting))
            if by_signoff and (row["name"], where(crossing, setting)) in values:
                cells.append(f"{values[row['name'], where(crossing, setting)]:.4g}")
            elif not isinstance(run, dict):
                cells.append("failed")
            elif by_signoff:
                cells.append("no value")
            elif name in (figures := printed(spec / bench / folder_name(crossing, setting))):
                cells.append(f"{figures[name]:.4g}{verdict(figures[name], row)}")
            else:
                cells.append("not printed")
        if by_signoff:
            status = statuses[about]
        elif note:
            status = f"compared here, {note}"
        elif row.get("samples"):
            status = "compared here, a row with samples, which --samples 0 leaves out"
        else:
            status = "compared here, not in signoff's table of this run"
        kind = " (stretch)" if row.get("stretch") else ""
        swept = setting_label({key: value for key, value in setting.items() if isinstance(row["at"][key], list)})
        lines.append([f"``{row['name']}``{swept}{kind}", limit_text(row), *cells, status])
    record["netlists"] = netlists(folder / bench)
    return record, lines


def noted_lines(folder, records, rows, crossings):
    """Printed figures with no row, a line for each gain setting that the bench ran in."""
    lines = []
    judged_figures = {row["figure"] for row in rows}
    for figure, about in NOTED.items():
        bench, name = figure.split(".")
        if bench not in records or figure in judged_figures:
            continue
        runs = records[bench]["runs"]
        for setting in SETTINGS:
            if setting and not any(where(crossing, setting) in runs for crossing in crossings):
                continue
            cells = []
            for crossing in crossings:
                if not isinstance(runs.get(where(crossing, setting)), dict):
                    cells.append("failed")
                elif name in (figures := printed(folder / bench / "spec" / bench / folder_name(crossing, setting))):
                    cells.append(f"{figures[name]:.4g}")
                else:
                    cells.append("not printed")
            label = f"``{figure}``" + setting_label(setting)
            lines.append([label, about, *cells])
    return lines


def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def document(folder, corners, rows, records, results, crossings):
    by_name = {corner["name"]: corner for corner in corners}
    corner_lines = [[name, by_name[name]["process"], f"{by_name[name]['vdd']:g}", f"{by_name[name]['temp']:g}",
                     by_name[name].get("res", "typical"), by_name[name].get("cap", "typical")] for name in crossings]
    run_lines = [[f"``{bench}``", BLOCKS[bench], f"``{record['command']}``", record["date"], record["exit"],
                  record["netlists"]] for bench, record in records.items()]
    failures = [f"- ``{bench}`` at {name}: {run}" for bench, record in records.items()
                for name in run_names(record, crossings) if not isinstance(record["runs"].get(name), dict)
                for run in [record["runs"].get(name, "no line for this crossing in the log")]]
    missed_rows = sum(line[-1].startswith("missed") for lines in results.values() for line in lines)
    missed = sum(cell.endswith("(missed)") for lines in results.values() for line in lines for cell in line[2:-1])
    failed = sum(cell in ("failed", "not printed", "no value") for lines in results.values() for line in lines
                 for cell in line[2:-1])
    tally = (f"signoff marks {missed_rows} {'row' if missed_rows == 1 else 'rows'} missed, "
             f"{missed} {'figure compared here misses its bound' if missed == 1 else 'figures compared here miss their bounds'} "
             f"and {failed} {'figure is' if failed == 1 else 'figures are'} missing")

    parts = [
        ".. Generated by benches/crossings.py from the runs of make crossings. Edit the script, not this file.\n",
        "Crossings of the ranges\n=======================\n",
        "The sign-off holds the stage at tt, slow (ss, 1.08 V, 125 C), fast (ff, 1.32 V, -40 C) and slow_cold. "
        "Those corners move process, supply, temperature and passives together, so a few combinations that the "
        "specification's ranges also allow are never simulated there. We run each block's shortest testbench once "
        "at these crossings, outside CI, on the nominal sample (no mismatch), in both gain settings and both "
        "chopper settings where the testbench takes them. slow_cold is the sign-off's own corner for slow and cold, ff_hot_low is fast "
        "transistors hot at low supply, and ss_rc_bcs and ff_rc_wcs put the passives at the opposite end from the "
        "transistors. The skewed processes (sf: slow NMOS and fast PMOS, fs the reverse) run at low supply at both "
        "ends of the temperature range with slow passives. tt, ss and ff also run at the other ends of supply and "
        "temperature with their own passives (tt_hot_high is tt at 1.32 V and 125 C, for example). Hot is where the "
        "second stage has the least room with the output at the 0.3 V reset level, and ff at 125 C is where the "
        "load's own devices have the least.\n",
        table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"], corner_lines),
        "\nRuns\n----\n",
        "``make crossings`` runs ``signoff sim benches/crossings.toml BENCH`` for each testbench below, with "
        "``--corner`` set to the crossings above and ``--samples 0``, each into its own folder under "
        "``build/crossings``. ``benches/crossings.py`` then reads signoff's ``spec/values.csv`` and "
        "``spec/table.md`` and the figures printed by every run, and writes this file, which is generated and "
        "should not be edited by hand. A run that fails is listed as failed. The last column gives the netlists "
        "that signoff simulated, from the run's own folder. Every figure below comes from them.\n",
        table(["Testbench", "Block", "Command", "Date (UTC)", "Exit status", "Netlists"], run_lines),
        "\nResults\n-------\n",
        "Each figure belongs to the row named beside it, from the specification's limits or the project's rows. "
        "A row whose name ends in _gain8 runs its testbench with g8 high, and one that ends in _chop with chop "
        "high (chopper state B where the testbench holds one state), as the sign-off does. For the rows that "
        "signoff judged in these runs, the figures are signoff's own values and the last column is signoff's "
        "status from its table over all the crossings. The rows with samples are left out by ``--samples 0``, "
        "and the DAC testbench has no row of its own, so those figures are compared by this script against "
        "the same bounds, marked (missed) outside them, and their last column says so. "
        f"At these crossings {tally}.\n",
    ]
    for bench, lines in results.items():
        parts.append(f"\n``{bench}`` ({BLOCKS[bench]})\n" + "~" * (len(bench) + len(BLOCKS[bench]) + 7) + "\n")
        parts.append(table(["Row", "Limit", *crossings, "Status"], lines) if lines else "No row judges this testbench.\n")
    parts += [
        "\nOther figures\n-------------\n",
        "These printed figures have no row and are listed for review.\n",
        table(["Figure", "Meaning", *crossings], noted_lines(folder, records, rows, crossings)),
        "\nFailed runs\n-----------\n",
        "\n".join(failures) + "\n" if failures else "Every run printed its figures.\n",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with one BENCH.log and one BENCH/ run folder a testbench")
    parser.add_argument("--corners", required=True, help="the crossings, comma-separated")
    parser.add_argument("--benches", required=True, help="the testbenches, separated by spaces")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    crossings = args.corners.split(",")
    corners, rows = load(CONFIG)

    try:
        records, results = {}, {}
        for bench in args.benches.split():
            records[bench], results[bench] = bench_results(bench, args.runs, rows, crossings)
        args.doc.write_text(document(args.runs, corners, rows, records, results, crossings))
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
