#!/usr/bin/env python3
"""Sweep the op-amp's Miller capacitor and nulling resistor over the settle and ac benches in both gains and chopper states."""

import argparse
import concurrent.futures
import csv
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from baytrim.bench import GAINS  # noqa: E402
from baytrim.loop import read_loops  # noqa: E402
from baytrim.measure import END_MARGIN, WaveformError, phase_value, phases, read_waveform  # noqa: E402
from baytrim.settle import held_drift, settle_figures  # noqa: E402
from baytrim.spice import SimulationError, run, with_gain  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(PDK, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
LIMITS = os.path.join(ROOT, "signoff", "baytrim.limits.toml")
CROSSINGS = os.path.join(ROOT, "benches", "crossings.toml")
DECK = os.path.join(ROOT, "benches", "settle.sp")
AC_DECK = os.path.join(ROOT, "benches", "ac.sp")

# The first peak counts as inside the band up to this fraction of the step.
BAND = 1e-3
# A step counts as monotonic when its first peak stays below this fraction of the step
# (80 uV, a fifth of the band), which leaves room for the slow droop of the held output.
MONOTONIC = 2e-4

# rows that the tuning must also keep, in both gains
BOUNDED_ROWS = ("settle_time", "stability_amplify", "stability_reset", "held_drift")
CONFIG = os.path.join(ROOT, "signoff", "baytrim.toml")

# chopper states held by the decks' chop parameter: 0 is state A, 1 is state B
CHOPS = (0, 1)

FIELDS = ["cc", "rz", "corner", "gain", "chop", "overshoot", "settle_us", "settle_1pct_us", "drift_mv",
          "damping", "pm_amplify_deg", "pm_reset_deg", "cross_reset_mhz", "error"]


def bounds():
    """(figure, "min" or "max", bound) of each bounded row, from the sign-off's limits and rows."""
    rows = {}
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            rows.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    found = []
    for name in BOUNDED_ROWS:
        figure = rows[name]["figure"].split(".", 1)[1]
        found += [(figure, kind, rows[name][kind]) for kind in ("min", "max") if kind in rows[name]]
    return found


def corners():
    """The specification's corners and the crossings of its ranges, in that order."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            found.update({corner["name"]: corner for corner in tomllib.load(handle)["corner"]})
    return found


def header(corner):
    process = {name: f"mos_{name}" for name in ("tt", "ss", "ff", "sf", "fs")}[corner["process"]]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    lines = [
        f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {MODELS}/cornerMOSlv.lib {process}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        ".option reltol=1e-4 method=gear rshunt=1e12",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {STDCELLS}",
    ]
    return "\n".join(lines) + "\n"


def with_chop(text, chop):
    """A deck's text with its held chopper state (.param chop=0) replaced by chop."""
    text, found = re.subn(r"(?m)^\.param chop=0$", f".param chop={chop}", text)
    if found != 1:
        raise SimulationError(f"the deck has {found} lines '.param chop=0', not one, so it can't hold state {chop}")
    return text


def deck_text(deck, corner, cc, rz, gain, chop):
    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    # The deck's own includes are relative to benches/, and the run is in a folder of its own.
    include = re.compile(r"^\.include\s+(\S+)", re.M)
    body = include.sub(lambda match: f".include {os.path.normpath(os.path.join(os.path.dirname(deck), match.group(1)))}", body)
    body, count = re.subn(r"^(xamp\d*\s.*\bopamp)\s*$", rf"\1 cc={cc} rz={rz}", body, flags=re.M)
    if count == 0:
        raise SimulationError(f"{deck}: no op-amp instance")
    return f"{title}\n{header(corner)}{with_chop(with_gain(body, gain), chop)}"


def simulate(folder, deck, corner, cc, rz, gain, chop):
    """One deck at one point in a folder of its own; raises SimulationError on any trouble."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    name = os.path.splitext(os.path.basename(deck))[0]
    run(folder, name, deck_text(deck, corner, cc, rz, gain, chop))


def spiceinit():
    models = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI}/{name}" for name in models]
    return "\n".join(lines) + "\n"


def overshoot(time, out, phi2):
    """Largest first-peak excursion past the final value, as a fraction of the step.

    Both the peak and the final value are taken up to the settling measurement's margin
    before phi2 falls, so the switches' kick at the clock edge counts as neither. A step
    that never crosses its final value gives a figure at or below zero."""
    time, out, phi2 = (np.asarray(wave, dtype=float) for wave in (time, out, phi2))
    if not (time.ndim == 1 and time.shape == out.shape == phi2.shape):
        raise WaveformError("time, out and phi2 must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(out)) and np.all(np.isfinite(phi2))):
        raise WaveformError("NaN or infinite value in the step's waveforms")

    worst_peak = -np.inf
    for rise, fall in phases(time, phi2):
        end = fall - END_MARGIN
        start = phase_value(time, out, rise)
        final = phase_value(time, out, end)
        step = final - start
        if abs(step) < 0.3:
            continue
        inside = (time > rise) & (time < end)
        if not np.any(inside):
            raise WaveformError(f"no sample inside the amplifying phase from {rise:.6g} s")
        peak = np.max(np.sign(step) * (out[inside] - final)) / abs(step)
        worst_peak = max(worst_peak, peak)
    if worst_peak == -np.inf:
        raise WaveformError("no amplifying phase with an output step above 0.3 V")
    return float(worst_peak)


def run_point(folder, corner, cc, rz, gain, chop):
    """Settling, first peak and drift of the steps, and both loops' margins, at one point."""
    row = {"corner": corner["name"], "cc": cc, "rz": rz, "gain": gain, "chop": chop}
    try:
        simulate(folder, DECK, corner, cc, rz, gain, chop)
        simulate(os.path.join(folder, "ac"), AC_DECK, corner, cc, rz, gain, chop)
        wave = read_waveform(os.path.join(folder, "settle.txt"), ["v(out)", "v(phi2)", "v(vin)"])
        row.update(settle_figures(*wave))
        row["overshoot"] = overshoot(*wave[:3])
        row["drift_mv"] = held_drift(*wave)
        loops = read_loops(os.path.join(folder, "ac", "loops.txt"))
        row.update({name: loops[name] for name in ("damping", "pm_amplify_deg", "pm_reset_deg", "cross_reset_mhz")})
    except (SimulationError, WaveformError, OSError) as error:
        row["error"] = str(error)
    return row


def parse_list(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnuk])?", text)
    if not match:
        raise ValueError(f"not a value: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def missed(row):
    """The bounds that a point misses, as text."""
    found = []
    for name, kind, bound in bounds():
        if (row[name] > bound) if kind == "max" else (row[name] < bound):
            found.append(f"{name} {row[name]:.3g}")
    return found


def tunings(rows):
    """Every (Cc, Rz) of the grid, least Cc first."""
    return sorted({(row["cc"], row["rz"]) for row in rows}, key=lambda pair: (value(pair[0]), value(pair[1])))


def place_of(row):
    return row["corner"], row["gain"], row["chop"]


def state(chop):
    return "B" if chop else "A"


def group_of(rows, key, places):
    return [row for row in rows if (row["cc"], row["rz"]) == key and place_of(row) in places]


def choose(rows, places, limit, bounded=True):
    """Least Cc (then Rz) whose first peak stays below limit at every listed (corner, gain, chop),
    with every bound kept there if bounded, and its worst settling time."""
    for key in tunings(rows):
        group = group_of(rows, key, places)
        if len(group) != len(places) or any("error" in row for row in group):
            continue
        if max(row["overshoot"] for row in group) <= limit and not (bounded and any(missed(row) for row in group)):
            return key, max(row["settle_us"] for row in group)
    return None


def print_rows(rows):
    print(f"{'Cc':>6} {'Rz':>5} {'corner':>11} {'gain':>4} {'state':>5} {'peak %':>8} {'0.1% us':>8} {'1% us':>7} "
          f"{'drift mV':>8} {'damping':>7} {'PM amp':>6} {'PM reset':>8} {'fc reset':>8}")
    for row in rows:
        start = f"{row['cc']:>6} {row['rz']:>5} {row['corner']:>11} {row['gain']:>4} {state(row['chop']):>5}"
        if "error" in row:
            print(f"{start}  {row['error']}")
            continue
        print(f"{start} {100 * row['overshoot']:>8.4f} {row['settle_us']:>8.3f} {row['settle_1pct_us']:>7.3f} "
              f"{row['drift_mv']:>8.4f} {row['damping']:>7.3f} {row['pm_amplify_deg']:>6.1f} {row['pm_reset_deg']:>8.1f} "
              f"{row['cross_reset_mhz']:>8.3f}")


def print_worst(rows, places):
    """Each tuning's worst figures over every corner, gain and chopper state, and where they are."""
    print(f"\n{'Cc':>6} {'Rz':>5} {'peak %':>8} {'at':>16} {'0.1% us':>8} {'at':>16} {'PM amp':>6} "
          f"{'PM reset':>8} {'at':>16} {'drift mV':>8} {'failed':>6}")
    for key in tunings(rows):
        group = [row for row in group_of(rows, key, places) if "error" not in row]
        failed = len(places) - len(group)
        if not group:
            print(f"{key[0]:>6} {key[1]:>5}  every point failed")
            continue

        def at(row):
            return f"{row['corner']} g{row['gain']} {state(row['chop'])}"

        peak = max(group, key=lambda row: row["overshoot"])
        slow = max(group, key=lambda row: row["settle_us"])
        reset = min(group, key=lambda row: row["pm_reset_deg"])
        print(f"{key[0]:>6} {key[1]:>5} {100 * peak['overshoot']:>8.4f} {at(peak):>16} {slow['settle_us']:>8.3f} "
              f"{at(slow):>16} {min(row['pm_amplify_deg'] for row in group):>6.1f} {reset['pm_reset_deg']:>8.1f} "
              f"{at(reset):>16} {max(row['drift_mv'] for row in group):>8.4f} {failed:>6}")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the settle and ac benches over a grid of op-amp Cc and Rz at the corners "
                    "and crossings in both gains and chopper states, print the table, and pick the "
                    "minimum-settling and the monotonic tuning.")
    parser.add_argument("--cc", default="0.9p,1p,1.1p,1.2p,1.3p,1.5p,1.8p,2.2p",
                        help="Miller capacitor values, comma-separated (default: %(default)s)")
    parser.add_argument("--rz", default="25k", help="nulling resistor values (default: %(default)s)")
    parser.add_argument("--corners", default="all",
                        help="corners of the specification or crossings of its ranges, or all of them "
                             "(default: %(default)s)")
    parser.add_argument("--gains", default=",".join(map(str, GAINS)),
                        help="gain settings (default: %(default)s)")
    parser.add_argument("--chops", default=",".join(map(str, CHOPS)),
                        help="chopper states held, 0 for A and 1 for B (default: %(default)s)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "compsweep"),
                        help="run folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once (default: 2)")
    args = parser.parse_args(argv)

    known = corners()
    names = list(known) if args.corners == "all" else parse_list(args.corners)
    for name in names:
        if name not in known:
            parser.error(f"unknown corner {name}")
    try:
        gains = [int(text) for text in parse_list(args.gains)]
        chops = [int(text) for text in parse_list(args.chops)]
    except ValueError as error:
        parser.error(str(error))
    for gain in gains:
        if gain not in GAINS:
            parser.error(f"the stage has no gain {gain}")
    for chop in chops:
        if chop not in CHOPS:
            parser.error(f"the chopper has no state {chop}; 0 is A and 1 is B")
    try:
        for text in parse_list(args.cc) + parse_list(args.rz):
            value(text)
    except ValueError as error:
        parser.error(str(error))
    places = [(name, gain, chop) for name in names for gain in gains for chop in chops]
    points = [(cc, rz, *place) for cc in parse_list(args.cc) for rz in parse_list(args.rz) for place in places]

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(run_point, os.path.join(args.out, f"{name}_g{gain}_{state(chop)}_cc{cc}_rz{rz}"),
                            known[name], cc, rz, gain, chop) for cc, rz, name, gain, chop in points]
        for job in concurrent.futures.as_completed(jobs):
            rows.append(job.result())

    rows.sort(key=lambda row: (value(row["cc"]), value(row["rz"]), names.index(row["corner"]), row["gain"], row["chop"]))
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "compsweep.csv"), rows)
    print_rows(rows)
    print_worst(rows, places)

    failed = [row for row in rows if "error" in row]
    if failed:
        print(f"\n{len(failed)} of {len(rows)} points failed to run; no tuning counts a failed point")
    print()
    for key in tunings(rows):
        misses = [f"{row['corner']} g{row['gain']} {state(row['chop'])}: {', '.join(missed(row))}"
                  for row in group_of(rows, key, places) if "error" not in row and missed(row)]
        if misses:
            print(f"Cc = {key[0]}, Rz = {key[1]} misses {'; '.join(misses)}")

    fastest = choose(rows, places, BAND)
    if fastest is None:
        print("no grid point keeps the first peak inside the 0.1% band and every bound at every place")
        return 1
    print(f"minimum settling: Cc = {fastest[0][0]}, Rz = {fastest[0][1]}, worst settle {fastest[1]:.3f} us")
    # The monotonic tuning is a reference for the settling time only, so the bounds don't apply.
    monotonic = choose(rows, places, MONOTONIC, bounded=False)
    if monotonic is None:
        print("no grid point gives a monotonic step at every place")
        return 1
    print(f"monotonic: Cc = {monotonic[0][0]}, Rz = {monotonic[0][1]}, worst settle {monotonic[1]:.3f} us")
    print(f"settling-time reduction: {monotonic[1] / fastest[1]:.2f}")

    # the same comparison at each place, against the common monotonic tuning
    for place in places:
        pair = [group_of(rows, key, [place]) for key in (fastest[0], monotonic[0])]
        name, gain, chop = place
        if not all(pair) or any("error" in found[0] for found in pair):
            print(f"{name} gain {gain} state {state(chop)}: a tuning failed to run")
            continue
        tuned, plain = pair[0][0]["settle_us"], pair[1][0]["settle_us"]
        print(f"{name} gain {gain} state {state(chop)}: {tuned:.3f} us tuned, {plain:.3f} us monotonic, "
              f"reduction {plain / tuned:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
