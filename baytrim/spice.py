"""Running ngspice for the command benches, and reading the devices of a netlist."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

TROUBLE = re.compile(r"(?im)^.*(timestep too small|fatal|^error\b.*|simulation\(s\) aborted).*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed, or printed no usable figure."""


def run(folder, name, text):
    """Write a deck into folder and run ngspice on it; returns its log or raises on any trouble."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = TROUBLE.findall(log)
    if done.returncode != 0 or trouble:
        raise SimulationError(f"ngspice failed in {folder / name}.sp: {trouble[:2] or done.returncode}")
    return log


def printed(log, pattern, wanted):
    """name = number lines of a log whose names match pattern; every wanted name must be there.

    A value that is no finite number fails: ngspice prints nan for a measure that found nothing.
    """
    found = {}
    for name, value in re.findall(rf"(?m)^({pattern}) = (\S*)\s*$", log):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {value!r}, which is no number") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"ngspice printed {name} = {value}, which is no finite number")
    if missing := [name for name in wanted if name not in found]:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return found


def kit_subcircuits(names, defined):
    """The kit's standard cells among names that the netlist does not define already."""
    text = KIT_CELLS.read_text()
    blocks = []
    for name in names:
        if name.lower() in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)}\b.*?^\.ends\b.*?$", text)
        if not match:
            raise SimulationError(f"the kit has no standard cell {name}")
        blocks.append(match[0])
    return "\n".join(blocks)


def with_parameter(text, name, default, value):
    """A deck's text with its one line .param name=default replaced by the value."""
    text, found = re.subn(rf"(?m)^\.param {name}={default}$", f".param {name}={value}", text)
    if found != 1:
        raise SimulationError(f"the deck has {found} lines '.param {name}={default}', not one, "
                              f"so it can't take {name} {value}")
    return text


def with_gain(text, gain):
    """A deck's text with its default gain setting (.param gain=4) replaced by gain."""
    return with_parameter(text, "gain", 4, gain)


def with_chop(text, chop):
    """A deck's text with its default chopper setting (.param chop=0) replaced by chop."""
    return with_parameter(text, "chop", 0, chop)


def bench_deck(path, header, netlist, gain=None, chop=None):
    """A bench deck of benches/ on the sign-off's header and netlist, and the blocks' texts.

    A block that the netlist does not define (one not listed for the bench) keeps the deck's
    own include of its schematic, with the kit's standard cells that it uses. A gain or chopper
    setting, where given, replaces the deck's default. Returns the deck and every block's netlist text.
    """
    path = Path(path)
    title, body = path.read_text().split("\n", 1)
    if gain is not None:
        body = with_gain(body, gain)
    if chop is not None:
        body = with_chop(body, chop)
    cells = Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", cells)}
    kept = []

    def include(match):
        block = (path.parent / match[1]).resolve()
        if block.stem.lower() in defined:
            return ""
        kept.append(block.read_text())
        return f'.include "{block}"\n'

    body = re.sub(r"(?m)^\.include (\.\./circuits/\S+)\n", include, body)
    body = re.sub(r"(?m)^\.include (\w+\.spice)$", lambda match: f'.include "{path.parent / match[1]}"', body)
    used = sorted({name.lower() for text in kept for name in re.findall(r"(?i)\b(sg13g2_\w+)\b", text)})
    kit = kit_subcircuits(used, defined)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{kit}\n{body}', "\n".join([cells, *kept])


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    area: float = 0.0     # gate area w l m in um2


SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def parameter(words, name, default=None):
    """A numeric name=value of an instance line, in SI units; a missing one is default."""
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() != name:
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", value.strip("{}'"))
        if not match:
            raise SimulationError(f"{name}={value} is not a plain number")
        return float(match[1]) * SCALE[match[2]]
    if default is None:
        raise SimulationError(f"no {name}= in: {' '.join(words)}")
    return default


def transistors(text, subckt):
    """The kit MOS devices of one subcircuit of a netlist, extracted or drawn by hand."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            continue
        if keyword.startswith(".ends"):
            if inside:
                return found
            continue
        if inside and keyword.startswith("x") and len(words) > 5 and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            area = parameter(words[6:], "w") * parameter(words[6:], "l") * parameter(words[6:], "m", 1.0) * 1e12
            found.append(Transistor(keyword, words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower(), area))
    raise SimulationError(f"the netlist has no subcircuit {subckt}")


def units_of(text, subckt, drain, gate, source):
    """Every unit of the device of a subcircuit with these nets; an extracted device may have several."""
    found = [device for device in transistors(text, subckt) if (device.drain, device.gate, device.source) == (drain, gate, source)]
    if not found:
        raise SimulationError(f"no device of {subckt} has drain {drain}, gate {gate} and source {source}")
    return found
