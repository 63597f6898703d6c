"""Trim bench: the search logic in a transient, then DC offsets at the code that it selects."""

import argparse
import os
import re
import sys
from pathlib import Path

from baytrim.bench import environment, report
from baytrim.spice import ROOT, SimulationError, kit_subcircuits, printed, run

MID_CODE = 32
FULL_CODE = 63
BITS = 6
HELD_TOLERANCE_MV = 0.05

# done rises on the clock edge at 595.1 us (en at 10 us, then 4 + 6 x 9 + 1 periods). The
# search ends 4.9 us later, once the op-amp, in unity gain again with cal low, has settled to
# the held offset, which is read 0.3 us before the end.
STOP_US = 600


def logic_netlist(folder, netlist):
    """circuits/sar.spice with its compiled logic linked into the run folder, and the kit cells that it needs."""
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

    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    used = sorted(set(re.findall(r"(?i)\b(sg13g2_\w+)\b", text)))
    return text + "\n" + kit_subcircuits(used, defined)


def circuit(offset_mv):
    """The analog blocks of one sample, in one fixed order.

    Both runs list these lines first and alike, so the kit's mismatch draws, which ngspice makes in
    netlist order, fall on the same devices. The logic side comes after them, in the search run only.
    """
    # A test offset goes in series with the non-inverting input; without one the input is a plain wire.
    if offset_mv:
        amplifier = f"xamp vdd 0 inpa inn out vbp trima trimb opamp\nvoffset inpa inp {offset_mv * 1e-3:.6g}"
    else:
        amplifier = "xamp vdd 0 inp inn out vbp trima trimb opamp"
    return f"""xbias vdd 0 iref en vbp vbpc vbpd bias
{amplifier}
xdac vdd 0 vbpd vbpc d0 d1 d2 d3 d4 d5 dcal trima trimb trimdac
xnet vdd 0 vin vcm phi1 phi2 dcal dzero inp inn out network
xread vdd 0 out dcal comp readgate
"""


def sources(search):
    """Supply, reference, common mode and the network's phases, held in the reset state.

    With cal high every switch of the network follows cal and zero alone, so the search run
    holds the network's phases as the DC run does (phi1 high, phi2 low) and clocks the logic
    from a phi1 of its own. After done the held phi1 is the reset phase in which the held
    offset is read, and at t = 0 it closes the op-amp for the operating point, with en high
    so that the bias is on. en then falls at 1 us, which resets the logic, and rises at 10 us.
    The stage bench runs the same calibration with both phases running.
    """
    if search:
        timing = """ven ens 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 10u 0 10.005u {vdd})
vclock clocks 0 pwl(0 {vdd} 5n 0 5.1u 0 5.105u {vdd} 9.9u {vdd} 9.905u 0 10.005u 0) r=5n
rclock clocks clock 2k"""
    else:
        timing = "ven ens 0 {vdd}"
    return f"""vsupply vdd 0 {{vdd}}
iref vdd iref 1u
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


def search_deck(header, netlist, vdd, offset_mv, stop_us):
    """The search in a transient. It also reads the offset at the end of the last reset phase."""
    threshold = f"{vdd / 2:.4g}"
    pick = "\n".join(f"let b{bit} = v(d{bit})[last] gt {threshold}" for bit in range(BITS))
    bits = " + ".join(f"{1 << bit}*b{bit}" for bit in range(BITS))
    held = (stop_us - 0.3) * 1e-6
    return f"""* baytrim trim search
.include "{header}"
.include "{netlist}"
.include "logic.spice"
.param vcmv=0.3 period=10u

{circuit(offset_mv)}
xsar vdd 0 clock en comp d0 d1 d2 d3 d4 d5 dcal dzero done sarlogic
{sources(True)}
rdone done 0 1g

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(done) v(out) v(inp)
tran 1u {stop_us}u
let last = length(time) - 1
{pick}
let code = {bits}
let finished = v(done)[last] gt {threshold}
meas tran done_at when v(done)={threshold} rise=1
meas tran held_out find v(out) at={held:.6g}
meas tran held_inp find v(inp) at={held:.6g}
let held = 1000*(held_out - held_inp)
echo "search_code = $&code"
echo "search_finished = $&finished"
echo "search_done_s = $&done_at"
echo "search_held_mv = $&held"
.endc
.end
"""


def dc_deck(header, netlist, code, offset_mv):
    """Op-amp and DAC closed in unity gain by the network's reset switch, at four codes."""
    forced = "\n".join(f"vforce{bit} d{bit} 0 {{c{bit}*vdd}}" for bit in range(BITS))
    points = []
    for label, value in (("selected", code), ("mid", MID_CODE), ("low", 0), ("high", FULL_CODE)):
        # alterparam takes one parameter a line
        levels = "\n".join(f"alterparam c{bit}={(value >> bit) & 1}" for bit in range(BITS))
        points.append(f"{levels}\nreset\nop\nlet offset_{label} = 1000*(v(out) - v(inp))\n"
                      f"echo \"dc_{label} = $&offset_{label}\"")
    codes = " ".join(f"c{bit}=0" for bit in range(BITS))
    return f"""* baytrim trim DC points
.include "{header}"
.include "{netlist}"
.param vcmv=0.3 period=10u {codes}

{circuit(offset_mv)}
{forced}
vcal dcal 0 0
vzero dzero 0 0
{sources(False)}

.control
save v(out) v(inp)
{chr(10).join(points)}
.endc
.end
"""


def parse(log, wanted):
    return printed(log, r"search_\w+|dc_\w+", wanted)


def figures(search, points):
    if search["search_finished"] != 1:
        raise SimulationError("the search never raised done")

    # Both runs must hold the same sample: the held offset of the search run is the DC point at its code.
    if abs(search["search_held_mv"] - points["dc_selected"]) > HELD_TOLERANCE_MV:
        raise SimulationError(f"the offset held after the search ({search['search_held_mv']:.4f} mV) differs from the DC point "
                        f"at its code ({points['dc_selected']:.4f} mV), so the two runs did not draw the same sample")
    return {
        "code": int(search["search_code"]),
        "done_us": search["search_done_s"] * 1e6,
        "offset_mv": points["dc_selected"],
        "offset_untrimmed_mv": points["dc_mid"],
        "range_up_mv": points["dc_low"] - points["dc_mid"],
        "range_down_mv": points["dc_mid"] - points["dc_high"],
    }


def simulate(folder, header, netlist, vdd, offset_mv=0.0, stop_us=STOP_US):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic.spice").write_text(logic_netlist(folder, netlist))
    log = run(folder, "search", search_deck(header, netlist, vdd, offset_mv, stop_us))
    search = parse(log, ["search_code", "search_finished", "search_done_s", "search_held_mv"])
    log = run(folder, "points", dc_deck(header, netlist, int(search["search_code"]), offset_mv))
    points = parse(log, ["dc_selected", "dc_mid", "dc_low", "dc_high"])
    return figures(search, points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # signoff sim --at offset_mv=... sets the test offset through the environment
    parser.add_argument("--offset-mv", type=float, default=float(os.environ.get("SIGNOFF_OFFSET_MV", "0")),
                        help="test offset in series with the non-inverting input")
    parser.add_argument("--stop-us", type=float, default=STOP_US)
    args = parser.parse_args(argv)
    found = environment("trim", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
    if found is None:
        return 2
    folder, header, netlist, vdd = found
    return report("trim", lambda: simulate(folder, header, netlist, float(vdd), args.offset_mv, args.stop_us),
                  (SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
