"""Trim bench: the search logic in a transient, then DC offsets at the code that it selects in both chopper states; and its offset spread over samples."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from baytrim.bench import SettingError, chop, environment, gain, report
from baytrim.spice import ROOT, SimulationError, kit_subcircuits, printed, run

MID_CODE = 32
FULL_CODE = 63
BITS = 6
HELD_TOLERANCE_MV = 0.05

# done rises on the clock edge at 595.1 us (en at 10 us, then 4 + 6 x 9 + 1 periods). The
# search ends 4.9 us later, once the op-amp, in unity gain again with cal low, has settled to
# the held offset, which is read 0.3 us before the end.
STOP_US = 600


def kit_cells(text, netlist):
    """The kit's standard cells that a text uses and the sign-off's netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    used = sorted({name.lower() for name in re.findall(r"(?i)\b(sg13g2_\w+)\b", text)})
    return kit_subcircuits(used, defined)


def phases_netlist(netlist):
    """circuits/phases.spice, unless the sign-off's netlist defines the block already."""
    if re.search(r"(?im)^\.subckt\s+phases\b", Path(netlist).read_text()):
        return ""
    return (ROOT / "circuits/phases.spice").read_text()


def logic_netlist(folder):
    """circuits/sar.spice with its compiled logic linked into the run folder."""
    text = (ROOT / "circuits/sar.spice").read_text()
    compiled = ROOT / "build/rtl/sar.vvp"
    if not compiled.is_file():
        raise SimulationError(f"{compiled} is missing; run make rtl first")

    # ngspice lowers the case of a path in sim_args, so the file is linked under a plain name.
    link = folder / "sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    text = re.sub(r'"\$ROOT/build/rtl/sar\.vvp"', '"./sar.vvp"', text)
    if re.search(r"(?m)^[^*\n].*\$ROOT", text):
        raise SimulationError("circuits/sar.spice names a file under $ROOT other than build/rtl/sar.vvp")
    return text


def blocks_netlist(folder, netlist, search):
    """The phases block, the logic for the search run, and the kit cells that they use, as one file."""
    text = phases_netlist(netlist)
    if search:
        text += "\n" + logic_netlist(folder)
    return text + "\n" + kit_cells(text, netlist) + "\n"


def circuit(offset_mv):
    """The analog blocks of one sample, in one fixed order.

    Both runs list these lines first and alike, so the kit's mismatch draws, which ngspice makes in
    netlist order, fall on the same devices. The logic side comes after them, in the search run only.
    """
    # A test offset goes in series with the non-inverting input; without one the input is a plain wire.
    if offset_mv:
        amplifier = f"xamp vdd 0 inpa inn out vbp trima trimb g8 g8b cha chb opamp\nvoffset inpa inp {offset_mv * 1e-3:.6g}"
    else:
        amplifier = "xamp vdd 0 inp inn out vbp trima trimb g8 g8b cha chb opamp"
    return f"""xbias vdd 0 iref en vbp vbpc vbpd bias
{amplifier}
xdac vdd 0 vbpd vbpc d0 d1 d2 d3 d4 d5 dcal trima trimb trimdac
xphases vdd 0 phi1 phi2 dcal dzero g8 dchs sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb g8b cha chb phases
xnet vdd 0 vin vcm inp inn out sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb network
xread vdd 0 out dcal comp readgate
"""


def sources(search, setting, chopper=0):
    """Supply, reference, the g8 pin of the setting, common mode and the network's phases, held in the reset state.

    With cal high every switch of the network follows cal and zero alone, so the search run
    holds the network's phases as the DC run does (phi1 high, phi2 low) and clocks the logic
    from a phi1 of its own. After done the held phi1 is the reset phase in which the held
    offset is read, and at t = 0 it closes the op-amp for the operating point, with en high
    so that the bias is on. en then falls at 1 us, which resets the logic, and rises at 10 us.
    The stage bench runs the same calibration with both phases running. The search run's logic
    gets the chop pin of the setting, which changes nothing before done.
    """
    if search:
        chop_level = "{vdd}" if chopper else "0"
        timing = f"""ven ens 0 pwl(0 {{vdd}} 1u {{vdd}} 1.005u 0 10u 0 10.005u {{vdd}})
vclock clocks 0 pwl(0 {{vdd}} 5n 0 5.1u 0 5.105u {{vdd}} 9.9u {{vdd}} 9.905u 0 10.005u 0) r=5n
rclock clocks clock 2k
vchop chop 0 {chop_level}"""
    else:
        timing = "ven ens 0 {vdd}"
    level = "{vdd}" if setting == 8 else "0"
    return f"""vsupply vdd 0 {{vdd}}
iref vdd iref 1u
vg8 g8 0 {level}
{timing}
ren ens en 2k
vphi2 phi2s 0 0
vphi1 phi1s 0 {{vdd}}
rphi2 phi2s phi2 2k
rphi1 phi1s phi1 2k
vvcm vcms 0 {{vcmv}}
rvcm vcms vcm 2k
rvin vcm vin 2k
"""


def search_deck(header, netlist, vdd, offset_mv, stop_us, setting, chopper=0):
    """The search in a transient. It also reads the offset and the chopper state at the end of the last reset phase."""
    threshold = f"{vdd / 2:.4g}"
    pick = "\n".join(f"let b{bit} = v(d{bit})[last] gt {threshold}" for bit in range(BITS))
    bits = " + ".join(f"{1 << bit}*b{bit}" for bit in range(BITS))
    held = (stop_us - 0.3) * 1e-6
    return f"""* baytrim trim search
.include "{header}"
.include "{netlist}"
.include "search_blocks.spice"
.param vcmv=0.3 period=10u

{circuit(offset_mv)}
xsar vdd 0 clock en comp chop d0 d1 d2 d3 d4 d5 dcal dzero done dchs sarlogic
{sources(True, setting, chopper)}
rdone done 0 1g

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(done) v(out) v(inp) v(dchs)
* trtol 3 for the XSPICE logic rather than ngspice's 1, as in the stage bench
set xtrtol=3
tran 1u {stop_us}u
let last = length(time) - 1
{pick}
let code = {bits}
let finished = v(done)[last] gt {threshold}
meas tran done_at when v(done)={threshold} rise=1
meas tran held_out find v(out) at={held:.6g}
meas tran held_inp find v(inp) at={held:.6g}
meas tran held_chs find v(dchs) at={held:.6g}
let held = 1000*(held_out - held_inp)
let state_b = held_chs gt {threshold}
echo "search_code = $&code"
echo "search_finished = $&finished"
echo "search_done_s = $&done_at"
echo "search_held_mv = $&held"
echo "search_state_b = $&state_b"
.endc
.end
"""


def dc_deck(header, netlist, code, offset_mv, setting):
    """Op-amp and DAC closed in unity gain by the network's reset switch, at four codes in state A and the selected one in B.

    At the selected code in state A it also reads the second stage's balance, its gate less the load's.
    """
    forced = "\n".join(f"vforce{bit} d{bit} 0 {{c{bit}*vdd}}" for bit in range(BITS))
    points = []
    for label, value, state in (("selected", code, 0), ("mid", MID_CODE, 0), ("low", 0, 0), ("high", FULL_CODE, 0),
                                ("selected_b", code, 1)):
        # alterparam takes one parameter a line
        levels = "\n".join(f"alterparam {name}={level}" for name, level in
                           [*((f"c{bit}", (value >> bit) & 1) for bit in range(BITS)), ("chs", state)])
        points.append(f"{levels}\nreset\nop\nlet offset_{label} = 1000*(v(out) - v(inp))\n"
                      f"echo \"dc_{label} = $&offset_{label}\"")
        if label == "selected":
            points.append("let balance = 1000*(v(xamp.g6) - v(xamp.gl))\necho \"dc_balance = $&balance\"")
    codes = " ".join(f"c{bit}=0" for bit in range(BITS)) + " chs=0"
    return f"""* baytrim trim DC points
.include "{header}"
.include "{netlist}"
.include "points_blocks.spice"
.param vcmv=0.3 period=10u {codes}

{circuit(offset_mv)}
{forced}
vcal dcal 0 0
vzero dzero 0 0
vchs dchs 0 {{chs*vdd}}
{sources(False, setting)}

.control
save v(out) v(inp) v(xamp.g6) v(xamp.gl)
{chr(10).join(points)}
.endc
.end
"""


def parse(log, wanted):
    return printed(log, r"search_\w+|dc_\w+", wanted)


def figures(search, points, setting, chopper=0):
    if search["search_finished"] != 1:
        raise SimulationError("the search never raised done")
    if search["search_state_b"] != 0:
        raise SimulationError("the search run was in chopper state B when its offset was held, not in state A")

    # Both runs must hold the same sample: the held offset of the search run is the DC point at its code.
    if abs(search["search_held_mv"] - points["dc_selected"]) > HELD_TOLERANCE_MV:
        raise SimulationError(f"the offset held after the search ({search['search_held_mv']:.4f} mV) differs from the DC point "
                        f"at its code ({points['dc_selected']:.4f} mV), so the two runs did not draw the same sample")
    return {
        "gain_setting": setting,
        "chop_setting": chopper,
        "code": int(search["search_code"]),
        "done_us": search["search_done_s"] * 1e6,
        "offset_mv": points["dc_selected"],
        "offset_b_mv": points["dc_selected_b"],
        "offset_chopped_mv": 0.5 * (points["dc_selected"] + points["dc_selected_b"]),
        "balance_mv": points["dc_balance"],
        "offset_untrimmed_mv": points["dc_mid"],
        "range_up_mv": points["dc_low"] - points["dc_mid"],
        "range_down_mv": points["dc_mid"] - points["dc_high"],
    }


def simulate(folder, header, netlist, vdd, setting, offset_mv=0.0, stop_us=STOP_US, chopper=0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "search_blocks.spice").write_text(blocks_netlist(folder, netlist, True))
    log = run(folder, "search", search_deck(header, netlist, vdd, offset_mv, stop_us, setting, chopper))
    search = parse(log, ["search_code", "search_finished", "search_done_s", "search_held_mv", "search_state_b"])

    (folder / "points_blocks.spice").write_text(blocks_netlist(folder, netlist, False))
    log = run(folder, "points", dc_deck(header, netlist, int(search["search_code"]), offset_mv, setting))
    points = parse(log, ["dc_selected", "dc_mid", "dc_low", "dc_high", "dc_selected_b", "dc_balance"])
    return figures(search, points, setting, chopper)


# Spread of the offset over mismatch samples

class RecordError(ValueError):
    """A run of the trim bench over samples that is missing, failed or garbled."""


def gamma_below(a, x):
    """The regularized lower incomplete gamma function P(a, x), by its series or its continued fraction."""
    if x <= 0:
        return 0.0
    front = math.exp(a * math.log(x) - x - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        for n in range(1, 10000):
            term *= x / (a + n)
            total += term
            if abs(term) < abs(total) * 1e-15:
                return front * total
        raise ArithmeticError(f"P({a}, {x}): the series did not converge")
    # Lentz's method on the continued fraction of Q(a, x)
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    fraction = d
    for n in range(1, 10000):
        term = -n * (n - a)
        b += 2
        d = term * d + b
        d = tiny if abs(d) < tiny else d
        c = b + term / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-15:
            return 1 - front * fraction
    raise ArithmeticError(f"P({a}, {x}): the continued fraction did not converge")


def chi_square_quantile(probability, freedom):
    """The value below which a chi-square variable of some degrees of freedom falls with a probability."""
    if not 0 < probability < 1 or freedom < 1:
        raise ValueError(f"no chi-square quantile for probability {probability} and {freedom} degrees of freedom")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gamma_below(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def deviation_interval(deviation, samples, confidence=0.95):
    """Confidence interval of a normal population's standard deviation from a sample's, by the chi-square law."""
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (deviation * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            deviation * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


def spread_figures(before, after):
    """Mean, standard deviation and its 95% interval before the search, extremes before and after, deviation after (mV)."""
    before, after = np.asarray(before, float), np.asarray(after, float)
    if before.size < 3 or before.size != after.size:
        raise RecordError(f"{before.size} samples before and {after.size} after the search; at least 3 of each, alike")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise RecordError("an offset that is no finite number")
    deviation = float(np.std(before, ddof=1))
    low, high = deviation_interval(deviation, before.size)
    return {
        "mean_before_mv": float(np.mean(before)),
        "sd_before_mv": deviation,
        "sd_before_low_mv": low,
        "sd_before_high_mv": high,
        "least_before_mv": float(np.min(before)),
        "greatest_before_mv": float(np.max(before)),
        "least_after_mv": float(np.min(after)),
        "greatest_after_mv": float(np.max(after)),
        "sd_after_mv": float(np.std(after, ddof=1)),
    }


PRINTED = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def read_samples(folder, samples, setting):
    """Offsets before and after the search of each sample run under a signoff sim folder, the failed samples and the seeds.

    Every sample that signoff started must be there, and a sample whose bench printed no figures counts
    as failed, with the last line of its log.
    """
    runs = sorted(Path(folder).glob("spec/trim/tt*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != samples:
        raise RecordError(f"{len(runs)} sample runs under {folder}, {samples} asked for")
    before, after, failed = [], [], []
    seeds = [int(path.name.rsplit("_", 1)[1]) for path in runs]
    for run_folder in runs:
        log = run_folder / "command.log"
        text = log.read_text() if log.is_file() else ""
        figures = {}
        for name, value in PRINTED.findall(text):
            try:
                figures[name] = float(value)
            except ValueError:
                raise RecordError(f"{log}: {name} = {value!r} is no number") from None
        if not {"gain_setting", "offset_mv", "offset_untrimmed_mv"} <= figures.keys():
            last = text.strip().splitlines()[-1] if text.strip() else "no log"
            failed.append(f"{run_folder.name} ({last})")
            continue
        if figures["gain_setting"] != setting:
            raise RecordError(f"{log}: the sample ran gain {figures['gain_setting']:g}, not {setting}")
        before.append(figures["offset_untrimmed_mv"])
        after.append(figures["offset_mv"])
    return before, after, failed, seeds


def netlists_of(folder):
    """The cells that a signoff sim run took from their schematics, and those it took from a layout."""
    files = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not files:
        raise RecordError(f"{folder}: signoff wrote no netlists, so the run did not start")
    schematic = [path.name.removesuffix(".schematic.spice") for path in files if path.name.endswith(".schematic.spice")]
    drawn = [path.stem for path in files if not path.name.endswith(".schematic.spice")]
    parts = [f"schematic of {', '.join(schematic)}" if schematic else "",
             f"extracted layout of {', '.join(drawn)}" if drawn else ""]
    return "; ".join(part for part in parts if part)


def spread_record(heading, figures):
    lines = [f"{name}: {value}" for name, value in heading.items()]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def offset_spread(folder, samples, seed, jobs, setting, schematic, config="signoff/baytrim.toml"):
    """The trim bench over mismatch samples at tt through signoff sim, and its record in folder.

    Returns the record and the names of the samples that failed, which the record lists too.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, "trim", "--corner", "tt", "--samples", str(samples), "--seed", str(seed),
               "--at", f"gain={setting}", "-j", str(jobs), "--out", str(folder / "sim")]
    if schematic:
        command.append("--schematic")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"offsetspread: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sim.log").write_text(log)
    closing = next((line for line in reversed(log.splitlines()) if line.startswith("Not a sign-off.")), "")
    if not closing:
        raise RecordError(f"signoff sim ended with exit status {done.returncode} and no closing line; see {folder / 'sim.log'}")

    before, after, failed, seeds = read_samples(folder / "sim", samples, setting)
    heading = {"date": date, "command": " ".join(command), "corner": "tt", "gain": setting, "seed": seed,
               "samples": samples, "ngspice seeds": f"{seeds[0]} to {seeds[-1]}", "netlists": netlists_of(folder / "sim"),
               "failed samples": f"{len(failed)}" + (f": {'; '.join(failed)}" if failed else "")}
    text = spread_record(heading, spread_figures(before, after))
    (folder / "record.txt").write_text(text)
    np.savetxt(folder / "samples.txt", np.column_stack([before, after]), fmt="%.6f",
               header="offset_untrimmed_mv offset_mv", comments="")
    return text, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # signoff sim --at offset_mv=... sets the test offset through the environment
    parser.add_argument("--offset-mv", type=float, default=float(os.environ.get("SIGNOFF_OFFSET_MV", "0")),
                        help="test offset in series with the non-inverting input")
    parser.add_argument("--stop-us", type=float, default=STOP_US)
    spread = parser.add_argument_group("offset spread over mismatch samples at tt, through signoff sim")
    spread.add_argument("--spread", type=Path, metavar="FOLDER", help="run the samples and write FOLDER/record.txt")
    spread.add_argument("--samples", type=int, default=100)
    # seed 0 is the sign-off's own draw, so its first samples are those of the sign-off's rows
    spread.add_argument("--seed", type=int, default=0)
    spread.add_argument("--jobs", type=int, default=2)
    spread.add_argument("--gain", type=int, default=4)
    spread.add_argument("--schematic", action="store_true", help="simulate the schematics where a layout exists")
    args = parser.parse_args(argv)

    if args.spread:
        try:
            text, failed = offset_spread(args.spread, args.samples, args.seed, args.jobs, args.gain, args.schematic)
        except (RecordError, OSError) as error:
            print(f"offsetspread: {error}", file=sys.stderr)
            return 1
        print(text, end="")
        return 1 if failed else 0

    found = environment("trim", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
    if found is None:
        return 2
    folder, header, netlist, vdd = found
    return report("trim", lambda: simulate(folder, header, netlist, float(vdd), gain(), args.offset_mv, args.stop_us, chop()),
                  (SimulationError, SettingError, OSError))


if __name__ == "__main__":
    sys.exit(main())
