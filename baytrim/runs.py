"""Reading a sign-off run folder and the limits that it was judged against."""

import csv
import datetime
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from baytrim.spice import ROOT

CONFIG = ROOT / "signoff" / "baytrim.toml"

# the project's blocks as the documents name them
BLOCKS = {"opamp": "op-amp", "trimdac": "DAC", "bias": "bias", "phases": "phases", "network": "network",
          "readgate": "read gate"}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RunError(ValueError):
    """A run folder, table or configuration that cannot be read."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    corners: tuple
    samples: int
    low: float | None
    high: float | None
    stretch: bool
    specification: bool
    setting: tuple = ()   # the row's at key as sorted (name, value) pairs, such as (("gain", 8),)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    value: float
    unit: str
    setting: tuple = ()


# configuration

def _load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such configuration")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def load_config(path=CONFIG):
    """Corners and rows of a configuration and of the limits that it includes.

    Includes are relative to the project root, the folder above signoff/. Rows of an included
    file are the specification's, the configuration's own rows are the project's.
    """
    path = Path(path)
    root = path.resolve().parent.parent
    own = _load_toml(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(_load_toml(root / name), True) for name in includes] + [(own, False)]

    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    if not corners:
        raise RunError(f"{path}: no corners")
    rows = []
    for part, specification in parts:
        for spec in part.get("spec", []):
            try:
                rows.append(Row(
                    name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                    about=spec.get("about", ""), corners=tuple(spec.get("corners", corners)),
                    samples=int(spec.get("samples", 0)), low=spec.get("min"), high=spec.get("max"),
                    stretch=bool(spec.get("stretch", False)), specification=specification,
                    setting=tuple(sorted(spec.get("at", {}).items()))))
            except KeyError as missing:
                raise RunError(f"{path}: a row without {missing}") from None
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise RunError(f"{path}: a row name appears twice")
    for row in rows:
        if unknown := set(row.corners) - set(corners):
            raise RunError(f"{path}: row {row.name} names unknown corners {sorted(unknown)}")
    return corners, rows


def row_named(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise RunError(f"the configuration has no row {name}")


# run folder

def spec_folder(run):
    folder = Path(run) / "spec"
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder (is {run} a sign-off run folder?)")
    return folder


def run_date(run):
    """Date of the run, from its values table (written at the end of the run), in UTC."""
    path = spec_folder(run) / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def run_name(run):
    """The run's folder name and date, for captions."""
    return f"run of {run_date(run)} ({Path(run).resolve().name})"


def parse_where(text, path, number):
    """Corner, the row's parameters as sorted (name, value) pairs, and sample of a values.csv 'where'.

    signoff writes 'CORNER', 'CORNER sample N', and for a row with an at key 'CORNER gain=8' with
    its sample after the parameters.
    """
    match = re.fullmatch(r"(\w+)((?: \w+=[-+.\w]+)*)(?: sample (\d+))?", text)
    if not match:
        raise RunError(f"{path}:{number}: where {text!r} is neither a corner nor 'CORNER [NAME=VALUE ...] [sample N]'")
    setting = []
    for pair in match[2].split():
        name, value = pair.split("=", 1)
        try:
            setting.append((name, float(value) if "." in value or "e" in value.lower() else int(value)))
        except ValueError:
            raise RunError(f"{path}:{number}: parameter {pair!r} in {text!r} is not a number") from None
    return match[1], tuple(sorted(setting)), int(match[3]) if match[3] else None


def read_values(run):
    """Every figure of spec/values.csv, in file order."""
    path = spec_folder(run) / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(line)} fields for {len(VALUES_HEADER)} columns")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value {text!r} is not finite")
        corner, setting, sample = parse_where(where, path, number)
        values.append(Value(row, corner, sample, value, unit, setting))
    return values


def read_printed(path, names):
    """Figures printed as 'name = number' in a bench's log; each name must be there once."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise RunError(f"{path}:{number}: {match[1]} printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise RunError(f"{path}:{number}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(found[match[1]]):
            raise RunError(f"{path}:{number}: {match[1]} is not finite")
    if missing := [name for name in names if name not in found]:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return found


# which blocks were extracted

def blocks_of(path):
    """The project's blocks in a run's cells.spice, as (extracted, schematic)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted\b", text))
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    present = [name for name in BLOCKS if name in defined]
    if not present:
        raise RunError(f"{path}: defines none of the blocks {', '.join(BLOCKS)}")
    return [name for name in present if name in extracted], [name for name in present if name not in extracted]


def _listed(names):
    words = [BLOCKS[name] for name in names]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def bench_blocks(run, bench):
    """Extracted and schematic blocks of a bench, the same in every one of its run folders."""
    folder = spec_folder(run) / bench
    paths = sorted(folder.glob("*/cells.spice"))
    if not paths:
        raise RunError(f"{folder}: no run folder with a cells.spice")
    first = blocks_of(paths[0])
    for path in paths[1:]:
        if blocks_of(path) != first:
            raise RunError(f"{path}: other blocks extracted than in {paths[0]}")
    return first


def extracted_words(extracted):
    return f"extracted {_listed(extracted)}" if extracted else "schematic"


def source_words(run, bench):
    """The bench's blocks in words, such as 'extracted op-amp and DAC, schematic bias and network'."""
    extracted, schematic = bench_blocks(run, bench)
    words = [f"extracted {_listed(extracted)}"] if extracted else []
    if schematic:
        words.append(f"schematic {_listed(schematic)}")
    return ", ".join(words)
