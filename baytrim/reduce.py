"""Parallel-device reduction of an extracted netlist.

Magic's netlist of a drawn block has one transistor for every unit of a common-centroid
array, and the dummies besides. Units with the same gate, bulk, size and the same pair of
source and drain nets are merged into one device with m set to their count, which the kit's
models multiply (mismatch included, as the square root of m). Dummies, whose four terminals
sit on one net, are dropped. Every capacitor and every other device is kept as extracted,
so the netlist still holds all of the extracted capacitance. Each merged device takes the
orientation of the schematic's device with the same gate and the same two nets, since the
extractor picks a source and a drain at random, and the benches probe devices by their nets.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("as", "ad", "ps", "pd")


class NetlistError(ValueError):
    pass


def parameters(words):
    found = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"a word that is no parameter among the parameters: {word!r}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18, None: 1.0}[match[2]]
    return float(match[1]) * scale


def orientations(text):
    """(gate, bulk, drain, source) of the schematic's transistors, to orient the merged devices alike."""
    found = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in MOS_MODELS:
            drain, gate, source, bulk = (word.lower() for word in words[1:5])
            found.add((gate, bulk, drain, source))
    return found


def reduce_lines(lines, schematic=frozenset()):
    """Reduce the transistors of every subcircuit; returns the new lines and the counts merged and dropped."""
    out, groups = [], {}
    merged = dropped = 0

    def flush():
        for key, (first, count, diffusion) in groups.items():
            name, (drain, gate, source, bulk), model, values = first
            if (gate.lower(), bulk.lower(), source.lower(), drain.lower()) in schematic:
                drain, source = source, drain
            # junction area and perimeter on each net, shared out over the merged units
            for parameter, net, kind in (("ad", drain, "area"), ("as", source, "area"),
                                         ("pd", drain, "perimeter"), ("ps", source, "perimeter")):
                if parameter in values:
                    values[parameter] = f"{diffusion[net, kind] / count:.6g}"

            # Magic gives the empty terminal of a device whose source and drain share a net the
            # whole net's Metal1 area and perimeter (2.3 um2 and 30 um on inn), not diffusion.
            # Zero lets the kit's MOS subcircuit compute the drawn PCell's diffusion from w.
            if drain == source:
                for parameter in AREAS:
                    if parameter in values:
                        values[parameter] = "0"
            if count > 1:
                values["m"] = str(count)
            text = " ".join(f"{parameter}={value}" for parameter, value in values.items())
            out.append(f"{name} {drain} {gate} {source} {bulk} {model} {text}")
        groups.clear()

    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith(".ends"):
            flush()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in MOS_MODELS:
            name, (drain, gate, source, bulk), model = words[0], words[1:5], words[5]
            values = parameters(words[6:])
            if "m" in values and number(values["m"]) != 1:
                raise NetlistError(f"{name} already has m={values['m']}")
            if drain == gate == source == bulk:
                dropped += 1
                continue
            others = tuple((parameter, value) for parameter, value in values.items() if parameter not in AREAS)
            key = (model.lower(), gate, bulk, frozenset((drain, source)), others)
            if key in groups:
                groups[key][1] += 1
                merged += 1
            else:
                diffusion = {(net, kind): 0.0 for net in (drain, source) for kind in ("area", "perimeter")}
                groups[key] = [(name, [drain, gate, source, bulk], model, values), 1, diffusion]
            diffusion = groups[key][2]
            for parameter, net, kind in (("ad", drain, "area"), ("as", source, "area"),
                                         ("pd", drain, "perimeter"), ("ps", source, "perimeter")):
                if parameter in values:
                    diffusion[net, kind] += number(values[parameter])
            continue
        out.append(line)
    if groups:
        raise NetlistError("transistors after the last .ends")
    return out, merged, dropped


def reduce_file(source, target, schematic):
    text = Path(source).read_text()
    if not re.search(r"(?im)^\.subckt\s", text):
        raise NetlistError(f"{source}: no subcircuit")
    lines, merged, dropped = reduce_lines(re.sub(r"\n\+", " ", text).splitlines(),
                                          orientations(Path(schematic).read_text()))
    header = f"* reduced by baytrim.reduce from {source}: {merged} parallel units merged, {dropped} dummies dropped"
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join([header, *lines]) + "\n")
    return merged, dropped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m baytrim.reduce EXTRACTED REDUCED SCHEMATIC", file=sys.stderr)
        return 2
    try:
        merged, dropped = reduce_file(*argv)
    except (NetlistError, OSError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(f"{argv[1]}: {merged} parallel units merged, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
