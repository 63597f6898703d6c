"""Results table of a sign-off run, for the datasheet and the README."""

import argparse
import re
import sys
from pathlib import Path

from baytrim.runs import (CONFIG, RunError, bench_blocks, extracted_words, load_config, read_values, run_name,
                          spec_folder)
from baytrim.spice import ROOT

RESULTS = ROOT / "doc" / "results.rst"
README = ROOT / "README.md"
GENERATOR = "python3 -m baytrim.datasheet"
BEGIN = f"<!-- results table: written by {GENERATOR} from a sign-off run, edit the generator and not this table -->"
END = "<!-- end of the results table -->"

TRANSISTOR_BENCHES = {"ac", "noise", "settle", "startup", "trim", "stage"}
MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"rtl", "flow"}

NOT_MEASURED = "not measured"

# Rows without signoff's at key run the benches' default setting, gain 4; the rows with chop = 1
# have a section of their own.
DEFAULT_SETTING = "Gain 4"
CHOPPED_SETTING = "Chopped input"


def number(value):
    """Four significant digits, trailing zeros kept (1.550, 585.1)."""
    text = f"{value:#.4g}"
    return text.rstrip(".") if "e" not in text else text


def limit_words(row):
    if row.low is not None and row.high is not None:
        words = f"{row.low:g} to {row.high:g}"
    elif row.low is not None:
        words = f"at least {row.low:g}"
    elif row.high is not None:
        words = f"at most {row.high:g}"
    else:
        return "no limit"
    return f"{words} (stretch)" if row.stretch else words


def setting_title(setting):
    """Heading of the rows of one setting: Gain 4 for the default, Gain 8 for at = {gain = 8}, and
    Chopped input for every setting with chop = 1."""
    values = dict(setting)
    if values.get("chop"):
        return CHOPPED_SETTING
    if not setting:
        return DEFAULT_SETTING
    return " ".join(f"{name} {value:g}" for name, value in setting).capitalize()


def combinations(setting):
    """Each combination of a row's at key, a list of values making one per value, as sorted pairs."""
    found = [()]
    for name, value in setting:
        found = [done + ((name, choice),) for done in found for choice in (value if isinstance(value, list) else [value])]
    return [tuple(sorted(combination)) for combination in found]


def swept_words(row, combination):
    """What tells one combination of a swept row from the others, such as 'gain 8'."""
    swept = [name for name, value in row.setting if isinstance(value, list)]
    return ", ".join(f"{name} {value:g}" for name, value in combination if name in swept)


def row_figures(row, values, path):
    """Text of the row's figure at each of its corners: one value, or the range over its samples."""
    figures = {}
    for corner in row.corners:
        found = [value for value in values if value.corner == corner]
        for value in found:
            if value.unit != row.unit:
                raise RunError(f"{path}: {row.name} at {corner} is in {value.unit!r}, the row in {row.unit!r}")
        if not found:
            figures[corner] = NOT_MEASURED
        elif row.samples:
            numbers = sorted(value.sample for value in found if value.sample is not None)
            if numbers != list(range(1, row.samples + 1)):
                raise RunError(f"{path}: {row.name} at {corner} has samples {numbers or 'none'} "
                               f"and a nominal figure {len(found) - len(numbers)} times, "
                               f"not samples 1 to {row.samples}")
            least, greatest = min(value.value for value in found), max(value.value for value in found)
            figures[corner] = f"{number(least)} to {number(greatest)}"
        else:
            if len(found) != 1 or found[0].sample is not None:
                raise RunError(f"{path}: {row.name} at {corner} has {len(found)} figures where one nominal one is expected")
            figures[corner] = number(found[0].value)
    return figures


def read_status(run):
    """The sign-off's status of each row from spec/table.md, by the row's description."""
    path = spec_folder(run) / "table.md"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[0].endswith("| Status |"):
        raise RunError(f"{path}: not a table with a Row and a Status column")
    width = len(cells(lines[0]))
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        row = cells(line)
        if len(row) != width:
            raise RunError(f"{path}:{number}: {len(row)} cells for {width} columns")
        if row[0] in status:
            raise RunError(f"{path}:{number}: a second row described {row[0]!r}")
        status[row[0]] = row[-1]
    return status


def cells(line):
    """Cells of a Markdown table line, with escaped bars kept in their cell."""
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def source(run, row, measured):
    bench = row.bench
    if bench in LOGIC_BENCHES:
        return "logic"
    if bench in TRANSISTOR_BENCHES:
        return extracted_words(bench_blocks(run, bench)[0]) if measured else "transistors"
    if bench in MODEL_BENCHES:
        return f"model on the {extracted_words(bench_blocks(run, bench)[0])}" if measured else "model"
    raise RunError(f"row {row.name}: no source known for bench {bench!r}")


def results(run, config=CONFIG):
    """Corners and one entry a row, in the configuration's order: the specification's rows first."""
    corners, rows = load_config(config)
    values = read_values(run)
    path = spec_folder(run) / "values.csv"
    names = {row.name for row in rows}
    for value in values:
        if value.row not in names:
            raise RunError(f"{path}: row {value.row!r} is not in {config}")
    by_row = {row.name: [] for row in rows}
    for value in values:
        by_row[value.row].append(value)
    for row in rows:
        for value in by_row[row.name]:
            if value.corner not in row.corners:
                raise RunError(f"{path}: {row.name} has a figure at {value.corner}, which is not one of its corners "
                               f"({', '.join(row.corners)})")
            if value.setting not in combinations(row.setting):
                raise RunError(f"{path}: {row.name} has a figure at {value.corner} with parameters "
                               f"{dict(value.setting)}, not the row's {dict(row.setting)}")

    status = read_status(run)
    entries = []
    for row in rows:
        description = row.about.replace("|", "\\|")
        if description not in status:
            raise RunError(f"{spec_folder(run) / 'table.md'}: no row described {row.about!r} ({row.name})")
        for combination in combinations(row.setting):
            found = [value for value in by_row[row.name] if value.setting == combination]
            figures = row_figures(row, found, path)
            name = ", ".join(part for part in (row.name, swept_words(row, combination)) if part)
            entries.append({
                "row": f"{name} ({row.unit})" if row.unit else name,
                "description": row.about,
                "set by": "specification" if row.specification else "project",
                "limit": limit_words(row),
                **{corner: figures.get(corner, "") for corner in corners},
                "source": source(run, row, bool(found)),
                "status": status[description],
                "setting": setting_title(combination),
            })
    return corners, entries


def sections(entries):
    """The entries grouped by setting, the default first, each group in the configuration's order."""
    titles = list(dict.fromkeys([DEFAULT_SETTING] + [entry["setting"] for entry in entries]))
    groups = [(title, [entry for entry in entries if entry["setting"] == title]) for title in titles]
    return [(title, group) for title, group in groups if group]


def preamble(run, entries):
    words = [f"Figures of the {run_name(run)}, to four significant digits. A row with mismatch samples gives "
             "its least and greatest sample at each corner, and a blank cell is a corner at which the row "
             "is not held. The status is the sign-off's own, from its table of the run."]
    if any("on the schematic" in entry["status"] for entry in entries) and \
            any(entry["source"].startswith(("extracted", "model on the extracted")) for entry in entries):
        words.append("The sign-off labels these rows \"on the schematic\", although the run simulated the "
                     "extracted blocks that the source column names, and schematics of the others.")
    return " ".join(words)


def titles(corners):
    columns = ["row", "description", "set by", "limit", *corners, "source", "status"]
    return columns, [column if column in corners else column.capitalize() for column in columns]


def rst(run, corners, entries):
    columns, header = titles(corners)
    lines = [f".. Generated by {GENERATOR} from the {run_name(run)}. Do not edit.", "", preamble(run, entries)]
    groups = sections(entries)
    for title, group in groups:
        lines += [""]
        if len(groups) > 1:
            lines += [title, "~" * len(title), ""]
        lines += [".. list-table::", "   :header-rows: 1", ""]
        for cells_of_row in [header] + [[entry[column] for column in columns] for entry in group]:
            for position, text in enumerate(cells_of_row):
                text = re.sub(r"([|*`\\])", r"\\\1", text)
                lines.append(f"   {'* -' if position == 0 else '  -'} {text}".rstrip())
    return "\n".join(lines) + "\n"


def markdown(run, corners, entries):
    columns, header = titles(corners)
    lines = ["", preamble(run, entries)]
    groups = sections(entries)
    for title, group in groups:
        lines += [""]
        if len(groups) > 1:
            lines += [f"### {title}", ""]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(columns)]
        for entry in group:
            lines.append("| " + " | ".join(entry[column].replace("|", "\\|") for column in columns) + " |")
    return "\n".join(lines) + "\n\n"


def replace_between(text, body, path):
    """text with everything between the two marker lines replaced by body."""
    lines = text.splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.rstrip("\n") == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.rstrip("\n") == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise RunError(f"{path}: needs exactly one line {BEGIN!r} and after it one line {END!r}")
    return "".join(lines[:begins[0] + 1]) + body + "".join(lines[ends[0]:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "baytrim"),
                        help="sign-off run folder (default: build/signoff/baytrim)")
    parser.add_argument("--config", default=str(CONFIG), help="configuration with the corners and rows")
    parser.add_argument("--results", default=str(RESULTS), help="reStructuredText table to write")
    parser.add_argument("--readme", default=str(README), help="README whose table to rewrite")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    readme = Path(arguments.readme)

    try:
        corners, entries = results(run, arguments.config)
        table = rst(run, corners, entries)
        if not readme.is_file():
            raise RunError(f"{readme}: no such file")
        text = replace_between(readme.read_text(), markdown(run, corners, entries), readme)
    except (RunError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    Path(arguments.results).write_text(table)
    readme.write_text(text)
    print(f"datasheet: wrote {arguments.results} and the table in {readme}, {len(entries)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
