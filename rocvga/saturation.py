"""Saturation margins of the converter's current sources, read from the devices of the extracted netlist."""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from rocvga import spice

Mos = namedtuple("Mos", "name kind drain gate source body width length")

SCHEMATIC = [Path("cells/converter.spice"), Path("cells/evic.spice"), Path("cells/trim_dac.spice")]
TOP = "converter"
PLACE = "xdut.xconv"
CASES = ["code0_vc0", "code0_vdd", "code15_vc0", "code15_vdd"]
RECORD_FILE = "saturation.txt"

# a device that carries less than this is off and has no margin to keep
OFF_A = 10e-9

# every current source of the converter, with the gain cell's steering tail; the code
# switches xsw0 to xsw3 work in triode and are not listed
RECORD = [
    ("dac_reference", ["xdac.xpref"]),
    ("dac_cascode_source", ["xdac.xpcasref"]),
    ("dac_cascode_diode", ["xdac.xncasref"]),
    ("dac_cascode_copy", ["xdac.xncas"]),
    ("dac_cascode_bias", ["xdac.xpcas"]),
    ("dac_base_units", [f"xdac.xpbase{k}" for k in range(5)]),
    ("dac_base_cascodes", [f"xdac.xcbase{k}" for k in range(5)]),
    ("dac_bit0_units", ["xdac.xpb0u0"]),
    ("dac_bit0_cascodes", ["xdac.xcb0u0"]),
    ("dac_bit1_units", [f"xdac.xpb1u{k}" for k in range(2)]),
    ("dac_bit1_cascodes", [f"xdac.xcb1u{k}" for k in range(2)]),
    ("dac_bit2_units", [f"xdac.xpb2u{k}" for k in range(4)]),
    ("dac_bit2_cascodes", [f"xdac.xcb2u{k}" for k in range(4)]),
    ("dac_bit3_units", [f"xdac.xpb3u{k}" for k in range(8)]),
    ("dac_bit3_cascodes", [f"xdac.xcb3u{k}" for k in range(8)]),
    ("dac_sum", ["xdac.xnsum"]),
    ("dac_copy", ["xdac.xncopy"]),
    ("dac_mirror", ["xdac.xpdac"]),
    ("dac_iout", ["xdac.xpiout"]),
    ("dac_i0", ["xdac.xpi0"]),
    ("m1", ["xevic.xm1"]),
    ("m2", ["xevic.xm2"]),
    ("drain_diode", ["xevic.xpdiode"]),
    ("drain_copy", ["xevic.xpout"]),
    ("offset_source", ["xevic.xpoffset"]),
    ("sink_copy", ["xevic.xpsink"]),
    ("sink_reference", ["xevic.xnsinkref"]),
    ("sink", ["xevic.xnsink"]),
    ("follower_source", ["xevic.xpfollow"]),
    ("follower", ["xevic.xnfollow"]),
    ("shunt", ["xevic.xnshunt"]),
    ("level_source", ["xevic.xpref"]),
    ("level_high", ["xevic.xnrefhigh"]),
    ("level_low", ["xevic.xnreflow"]),
    ("clamp_copy", ["xevic.xpclamp"]),
    ("clamp_reference", ["xevic.xnclampref"]),
    ("clamp_pulldown", ["xevic.xnclamp"]),
    ("clamp_buffer", ["xevic.xnbuf"]),
    ("clamp_buffer_sink", ["xevic.xnbufsink"]),
]

# schematic devices of the blocks that are not drawn, by their full instance path
SCHEMATIC_PROBES = [("steering_tail", "xdut.xgc.xtail", "n")]

# the comparator's reference sink pulls sense into triode while the clamp is idle, as a
# comparator must, so it counts only while the pull-down conducts
WHILE = {"clamp_reference": "clamp_pulldown"}


class MatchError(ValueError):
    pass


def statements(text):
    """Each statement of a netlist as its words, continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.lower())
    if not match:
        raise MatchError(f"{text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale.get(match[2], 1)


def cells(text):
    """Every subcircuit of a netlist as its ports and its instance statements."""
    found, current = {}, None
    for words in statements(text):
        first = words[0].lower()
        if first == ".subckt":
            current = words[1].lower()
            if current in found:
                raise MatchError(f"subcircuit {words[1]} is defined twice")
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif first == ".ends":
            current = None
        elif current and first[0] in "xm":
            found[current][1].append(words)
    return found


def mos(words):
    """A kit MOS instance as a Mos, or None for any other instance."""
    nodes = [w.lower() for w in words[1:] if "=" not in w]
    if len(nodes) != 5 or nodes[4] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return None
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if "w" not in params or "l" not in params:
        raise MatchError(f"{words[0]} gives no w or no l")
    return Mos(words[0].lower(), nodes[4][8], *nodes[:4], value(params["w"]), value(params["l"]))


def flatten(texts, top):
    """The MOS devices of a subcircuit, with paths such as xevic.xnshunt and the nets named as the
    extraction names them (a port by the net that it meets, an inner net as xevic_net)."""
    library = {}
    for text in texts:
        for name, cell in cells(text).items():
            if name in library:
                raise MatchError(f"subcircuit {name} is defined twice")
            library[name] = cell
    if top not in library:
        raise MatchError(f"no subcircuit {top}")

    devices = []

    def walk(cell, path, nets, depth):
        if depth > 10:
            raise MatchError(f"subcircuit {cell} holds itself")
        ports, body = library[cell]
        for words in body:
            device = mos(words)
            named = lambda net: nets.get(net) or ("_".join(path + [net]) if path else net)
            if device:
                devices.append(device._replace(name=".".join(path + [device.name]), drain=named(device.drain),
                                               gate=named(device.gate), source=named(device.source),
                                               body=named(device.body)))
                continue
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            child = nodes[-1]
            if child not in library:
                continue
            inner = library[child][0]
            if len(inner) != len(nodes) - 1:
                raise MatchError(f"{words[0]} meets {len(nodes) - 1} nets, but {child} has {len(inner)} ports")
            walk(child, path + [words[0].lower()], dict(zip(inner, map(named, nodes[:-1]))), depth + 1)

    walk(top, [], {port: port for port in library[top][0]}, 0)
    return devices


def _live(devices):
    """Dummies, with every terminal on one net, are dropped."""
    return [d for d in devices if len({d.drain, d.gate, d.source, d.body}) > 1]


def signatures(devices, named):
    """A key of each device that does not depend on its own name or on the names of inner nets.

    A net outside `named` is described by what meets it, so that the DAC's unit sources, whose
    drains are anonymous in the extraction, are told apart by the bit of their cascodes."""
    meets = {}
    for device in devices:
        for role, net in (("ds", device.drain), ("g", device.gate), ("ds", device.source), ("b", device.body)):
            meets.setdefault(net, []).append((device, role))

    def outline(device):
        show = lambda net: net if net in named else "?"
        return (device.kind, round(device.length * 1e9), show(device.gate),
                tuple(sorted([show(device.drain), show(device.source)])), show(device.body))

    def net_key(net):
        if net in named:
            return net
        return ("?",) + tuple(sorted((role,) + outline(device) for device, role in meets[net]))

    return {device.name: (device.kind, round(device.length * 1e9), net_key(device.gate),
                          tuple(sorted([net_key(device.drain), net_key(device.source)], key=repr)),
                          net_key(device.body))
            for device in devices}


def match(schematic, extracted, wanted):
    """The extracted devices of each wanted schematic device.

    Schematic devices with one signature are alike and share every extracted device of that
    signature, and their widths must add up to the extracted widths."""
    schematic, extracted = _live(schematic), _live(extracted)
    nets = lambda devices: {net for d in devices for net in (d.drain, d.gate, d.source, d.body)}
    named = nets(schematic) & nets(extracted)
    drawn, planned = signatures(extracted, named), signatures(schematic, named)
    width = {d.name: d.width for d in schematic + extracted}

    found = {}
    for name in wanted:
        if name not in planned:
            raise MatchError(f"{name} is not a device of the schematic")
        key = planned[name]
        fingers = sorted(other for other, other_key in drawn.items() if other_key == key)
        alike = [other for other, other_key in planned.items() if other_key == key]
        if not fingers:
            raise MatchError(f"{name} has no device in the extracted netlist")
        drawn_width, planned_width = sum(width[f] for f in fingers), sum(width[a] for a in alike)
        if abs(drawn_width - planned_width) > 1e-3 * planned_width:
            raise MatchError(f"{name} and the devices alike ({', '.join(alike)}) are {planned_width * 1e6:g} um wide, "
                             f"but the extraction has {drawn_width * 1e6:g} um of such devices")
        found[name] = fingers
    return found


def probe(place, name, kind):
    """The ngspice vectors of a device's margin (vds - vdsat, from the kit's model) and current."""
    return tuple(f"@n.{place}.{name}.nsg13_hv_{kind}mos[{quantity}]" for quantity in ("vsat", "ids"))


PRINTED = re.compile(r"^\s*(@n\.\S+\[(?:vsat|ids)\])\s*=\s*(\S+)\s*$", re.I)


def read_cases(text, expected, cases=CASES):
    """{case: {vector: value}} from the record's 'case NAME' markers and printed vectors."""
    found, current = {}, None
    for line in text.splitlines():
        marker = re.match(r"^\s*case\s+(\S+)\s*$", line)
        if marker:
            current = marker[1]
            if current in found:
                raise MatchError(f"case {current} is printed twice")
            found[current] = {}
            continue
        printed = PRINTED.match(line)
        if printed and current:
            try:
                number = float(printed[2])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise MatchError(f"{printed[1]} = {printed[2]} is not a finite number")
            found[current][printed[1].lower()] = number
    if sorted(found) != sorted(cases):
        raise MatchError(f"the record holds cases {', '.join(found) or 'none'}, not {', '.join(cases)}")
    for case, values in found.items():
        missing = [vector for vector in expected if vector.lower() not in values]
        if missing:
            raise MatchError(f"case {case} printed no {missing[0]}")
    return found


def margins(groups, values):
    """Each group's least margin and its largest finger current in one case."""
    out = {}
    for label, vectors in groups.items():
        pairs = [(values[v.lower()], values[i.lower()]) for v, i in vectors]
        out[label] = (min(margin for margin, _ in pairs), max(abs(current) for _, current in pairs))
    return out


def counted(groups, label):
    """Whether a group must be saturated in a case: it carries current, and so does its condition."""
    if groups[label][1] < OFF_A:
        return False
    return label not in WHILE or groups[WHILE[label]][1] >= OFF_A


def least(found):
    """The least margin over the cases of the devices that must stay saturated, and where it is."""
    worst = None
    for case, groups in found.items():
        for label, (margin, _) in groups.items():
            if counted(groups, label) and (worst is None or margin < worst[0]):
                worst = (margin, label, case)
    if worst is None:
        raise MatchError("no device carries current in any case")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocvga.saturation")
    parser.add_argument("deck")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(spice.setting("SIGNOFF_DIR"))
        extracted = cells(Path(spice.setting("SIGNOFF_NETLIST")).read_text())
        if TOP not in extracted:
            raise MatchError(f"the netlist has no subcircuit {TOP}")
        drawn = [device for words in extracted[TOP][1] if (device := mos(words))]
        schematic = flatten([path.read_text() for path in SCHEMATIC], TOP)
        wanted = [name for _, names in RECORD for name in names]
        fingers = match(schematic, drawn, wanted)
        kinds = {device.name: device.kind for device in drawn}

        groups = {label: [probe(PLACE, finger, kinds[finger]) for name in names for finger in fingers[name]]
                  for label, names in RECORD}
        for label, path, kind in SCHEMATIC_PROBES:
            head, _, last = path.rpartition(".")
            groups[label] = [probe(head, last, kind)]
        vectors = sorted({vector for pairs in groups.values() for pair in pairs for vector in pair})

        deck = Path(arguments.deck)
        lines = deck.read_text().splitlines()
        body = spice.deck_body(deck)
        if sum(line.strip().lower() == ".control" for line in body) != 1 \
                or not any(re.match(rf"\s*print\s+\$probes\s*>>\s*{RECORD_FILE}\s*$", line) for line in body):
            raise MatchError(f"the deck needs one .control block that prints $probes to {RECORD_FILE}")
        body = [line + f"\nset probes = ( {' '.join(vectors)} )" if line.strip().lower() == ".control" else line
                for line in body]
        record = folder / RECORD_FILE
        record.unlink(missing_ok=True)
        spice.run(spice.compose(lines[0], body), folder, deck.stem)
        if not record.is_file():
            raise MatchError(f"the deck wrote no {RECORD_FILE}")

        found = {case: margins(groups, values) for case, values in read_cases(record.read_text(), vectors).items()}
        for case in CASES:
            for label, (margin, _) in found[case].items():
                print(f"{label}_{case}_v = {margin:.4g}")
        margin, label, case = least(found)
        print(f"least_margin_v = {margin:.4g}")
        print(f"least: {label} at {case}")
        for case in CASES:
            print(f"left out at {case}: {', '.join(l for l in found[case] if not counted(found[case], l)) or 'none'}")
    except (spice.SimulationError, MatchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
