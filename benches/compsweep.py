#!/usr/bin/env python3
"""Sweep the op-amp's Miller capacitor and nulling resistor over the settle bench."""

import argparse
import concurrent.futures
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from baytrim.measure import END_MARGIN, WaveformError, phase_value, phases, read_waveform  # noqa: E402
from baytrim.loop import read_loops  # noqa: E402
from baytrim.settle import settle_figures  # noqa: E402
from baytrim.spice import SimulationError, run  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(PDK, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
LIMITS = os.path.join(ROOT, "signoff", "baytrim.limits.toml")
CROSSINGS = os.path.join(ROOT, "benches", "crossings.toml")
DECK = os.path.join(ROOT, "benches", "settle.sp")
AC_DECK = os.path.join(ROOT, "benches", "ac.sp")
CELLS = ["bias", "opamp", "trimdac", "network"]

# The first peak counts as inside the band up to this fraction of the step.
BAND = 1e-3
# A step counts as monotonic when its first peak stays below this fraction of the step
# (80 uV, a fifth of the band), which leaves room for the slow droop of the held output.
MONOTONIC = 2e-4


def corners():
    """The specification's corners and the crossings of its ranges."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            found.update({corner["name"]: corner for corner in tomllib.load(handle)["corner"]})
    return found


def header(corner):
    process = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[corner["process"]]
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


def deck_text(deck, corner, cc, rz):
    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    # The deck's own includes are relative to benches/, and the run is in a folder of its own.
    include = re.compile(r"^\.include\s+(\S+)", re.M)
    body = include.sub(lambda match: f".include {os.path.normpath(os.path.join(os.path.dirname(deck), match.group(1)))}", body)
    body, count = re.subn(r"^(xamp\d*\s.*\bopamp)\s*$", rf"\1 cc={cc} rz={rz}", body, flags=re.M)
    if count == 0:
        raise SystemExit(f"{deck}: no op-amp instance")
    return f"{title}\n{header(corner)}{body}"


def simulate(folder, deck, corner, cc, rz):
    """One deck at one point in a folder of its own; raises SimulationError on any trouble."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    name = os.path.splitext(os.path.basename(deck))[0]
    run(folder, name, deck_text(deck, corner, cc, rz))


def spiceinit():
    models = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI}/{name}" for name in models]
    return "\n".join(lines) + "\n"


def overshoot(time, out, phi2):
    """Largest first-peak excursion past the final value, as a fraction of the step.

    Both the peak and the final value are taken up to the settling measurement's margin
    before phi2 falls, so the switches' kick at the clock edge counts as neither."""
    worst_peak = -np.inf
    for rise, fall in phases(time, phi2):
        end = fall - END_MARGIN
        start = phase_value(time, out, rise)
        final = phase_value(time, out, end)
        step = final - start
        if abs(step) < 0.3:
            continue
        inside = (time > rise) & (time < end)
        peak = np.max(np.sign(step) * (out[inside] - final)) / abs(step)
        worst_peak = max(worst_peak, peak)
    return worst_peak


def run_point(folder, corner, cc, rz):
    """Settling of the steps, and damping and margin of the amplifying loop, at one point."""
    row = {"corner": corner["name"], "cc": cc, "rz": rz}
    try:
        simulate(folder, DECK, corner, cc, rz)
        simulate(os.path.join(folder, "ac"), AC_DECK, corner, cc, rz)
        time, out, phi2, vin = read_waveform(os.path.join(folder, "settle.txt"),
                                             ["v(out)", "v(phi2)", "v(vin)"])
        row.update(settle_figures(time, out, phi2, vin))
        row["overshoot"] = overshoot(time, out, phi2)
        loops = read_loops(os.path.join(folder, "ac", "loops.txt"))
        row["damping"], row["margin"] = loops["damping"], loops["pm_amplify_deg"]
    except (SimulationError, WaveformError, OSError) as error:
        row["error"] = str(error)
    return row


def parse_list(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnuk])?", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def choose(rows, names, limit):
    """Least Cc (then Rz) whose first peak stays below limit at every listed corner,
    with its worst settling time over those corners."""
    for key in sorted({(row["cc"], row["rz"]) for row in rows},
                      key=lambda pair: (value(pair[0]), value(pair[1]))):
        group = [row for row in rows
                 if (row["cc"], row["rz"]) == key and row["corner"] in names]
        if len(group) != len(names) or any("error" in row for row in group):
            continue
        if max(row["overshoot"] for row in group) <= limit:
            return key, max(row["settle_us"] for row in group)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the settle bench over a grid of op-amp Cc and Rz at the corners, "
                    "print the table, and pick the minimum-settling and the monotonic tuning.")
    parser.add_argument("--cc", default="0.9p,1p,1.1p,1.2p,1.5p,2.2p",
                        help="Miller capacitor values, comma-separated (default: %(default)s)")
    parser.add_argument("--rz", default="25k", help="nulling resistor values (default: %(default)s)")
    parser.add_argument("--corners", default="tt,slow,fast,slow_cold,ff_hot_low",
                        help="corners of the specification or crossings of its ranges (default: %(default)s)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "compsweep"),
                        help="run folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once (default: 2)")
    args = parser.parse_args(argv)

    known = corners()
    names = parse_list(args.corners)
    for name in names:
        if name not in known:
            parser.error(f"unknown corner {name}")
    points = [(cc, rz, name) for cc in parse_list(args.cc) for rz in parse_list(args.rz)
              for name in names]

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {pool.submit(run_point, os.path.join(args.out, f"{name}_cc{cc}_rz{rz}"),
                            known[name], cc, rz): (cc, rz, name) for cc, rz, name in points}
        for job in concurrent.futures.as_completed(jobs):
            rows.append(job.result())

    rows.sort(key=lambda row: (value(row["cc"]), value(row["rz"]), names.index(row["corner"])))
    print(f"{'Cc':>6} {'Rz':>6} {'corner':>10} {'overshoot %':>12} {'settle 0.1% us':>15} {'settle 1% us':>13} "
          f"{'damping':>8} {'margin deg':>10}")
    for row in rows:
        if "error" in row:
            print(f"{row['cc']:>6} {row['rz']:>6} {row['corner']:>10}  {row['error']}")
            continue
        print(f"{row['cc']:>6} {row['rz']:>6} {row['corner']:>10} {100 * row['overshoot']:>12.4f} "
              f"{row['settle_us']:>15.3f} {row['settle_1pct_us']:>13.3f} {row['damping']:>8.3f} {row['margin']:>10.1f}")

    fastest = choose(rows, names, BAND)
    if fastest is None:
        print("no grid point keeps the first peak inside the 0.1% band at every corner")
        return 1
    print(f"minimum settling: Cc = {fastest[0][0]}, Rz = {fastest[0][1]}, "
          f"worst settle {fastest[1]:.3f} us")
    monotonic = choose(rows, names, MONOTONIC)
    if monotonic is not None:
        print(f"monotonic: Cc = {monotonic[0][0]}, Rz = {monotonic[0][1]}, "
              f"worst settle {monotonic[1]:.3f} us")
        print(f"settling-time reduction: {monotonic[1] / fastest[1]:.2f}")
    else:
        print("no grid point gives a monotonic step at every corner")

    # The same comparison corner by corner, against each corner's own monotonic tuning
    status = 0 if monotonic is not None else 1
    for name in names:
        tuned = [row for row in rows if row["corner"] == name
                 and (row["cc"], row["rz"]) == fastest[0] and "error" not in row]
        plain = choose(rows, [name], MONOTONIC)
        if not tuned or plain is None:
            print(f"{name}: no monotonic tuning in the grid")
            continue
        print(f"{name}: {tuned[0]['settle_us']:.3f} us at the chosen Cc, monotonic from "
              f"Cc = {plain[0][0]} at {plain[1]:.3f} us, reduction {plain[1] / tuned[0]['settle_us']:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
