"""Trim logic: its gate-level SPICE netlist, its Icarus benches and its stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import NamedTuple

import klayout.db

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CORNER_SCRIPT = ROOT / "flow/corners.tcl"
RTL = ROOT / "rtl/trim_reg.sv"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PLATFORM = "ihp-sg13g2"
TOP = "trim_reg"
PORTS = ["clk", "rst_n", "load", "trim3", "trim2", "trim1", "trim0",
         "code3", "code2", "code1", "code0", "vddd", "vss"]
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
CORNERS = ("slow", "fast")
ELECTRICAL = ("max slew", "max fanout", "max cap")

BENCHES = {"failures": ROOT / "benches/trim_reg_tb.sv",
           "unknown_outputs": ROOT / "benches/trim_reg_reset_tb.sv"}
CELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_LIBRARY = "sg13g2_stdcell.v"
CELL_PRIMITIVES = "sg13g2_udp.v"

SYNTH_MINUTES = 5
FLOW_MINUTES = 12
SIMULATION_MINUTES = 2


class LogicError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise LogicError(f"${name} is not set")
    return value


# gate-level verilog

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.{}=#]|\S")


def tokenize(text):
    text = re.sub(r"\(\*.*?\*\)", " ", _without_comments(text), flags=re.S)
    return TOKEN.findall(text)


def _without_comments(text):
    # one pass, because the kit's banner lines (//*****) hold a block comment's opening
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.place = 0

    def peek(self):
        return self.tokens[self.place] if self.place < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise LogicError("the netlist ends in the middle of a statement")
        if expected is not None and token != expected:
            raise LogicError(f"expected '{expected}' but found '{token}' in the netlist")
        self.place += 1
        return token

    def name(self):
        token = self.take()
        if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", token):
            raise LogicError(f"expected a name but found '{token}' in the netlist")
        return token[1:] if token.startswith("\\") else token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise LogicError(f"expected a number but found '{token}' in the netlist")
        return int(token)


def read_module(text, top):
    """Ports (name: (direction, bits)) and instances (cell, name, {pin: net bit}) of one flat module."""
    reader = Reader(tokenize(text))
    modules = {}
    while reader.peek() is not None:
        reader.take("module")
        name = reader.name()
        header = []
        if reader.peek() == "(":
            reader.take("(")
            while reader.peek() != ")":
                header.append(reader.name())
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
        reader.take(";")
        modules[name] = _module_body(reader, header)
    if top not in modules:
        raise LogicError(f"the netlist has no module {top}")
    if len(modules) != 1:
        raise LogicError(f"the netlist must hold {top} alone and flat, not {sorted(modules)}")
    return modules[top]


def _range(reader):
    if reader.peek() != "[":
        return None
    reader.take("[")
    high = reader.number()
    reader.take(":")
    low = reader.number()
    reader.take("]")
    return high, low


def _module_body(reader, header):
    ports, widths, instances = {}, {}, []
    while True:
        keyword = reader.peek()
        if keyword == "endmodule":
            reader.take()
            break
        if keyword in ("input", "output", "inout", "wire"):
            reader.take()
            span = _range(reader)
            while True:
                name = reader.name()
                widths[name] = span
                if keyword != "wire":
                    ports[name] = (keyword, span)
                if reader.peek() != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif keyword == "assign":
            raise LogicError("the netlist holds an assign, which is no cell; the synthesis must leave buffers or ties")
        else:
            instances.append(_instance(reader, widths))
    missing = [name for name in header if name not in ports]
    if missing:
        raise LogicError(f"ports {missing} of the module header are never declared")
    return ports, instances


def _instance(reader, widths):
    cell = reader.name()
    if reader.peek() == "#":
        raise LogicError(f"instance of {cell} has parameters, which no standard cell takes")
    name = reader.name()
    reader.take("(")
    pins = {}
    while reader.peek() != ")":
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        if reader.peek() == ")":
            raise LogicError(f"pin {pin} of {name} is left open")
        pins[pin] = _net(reader, widths, f"{name}.{pin}")
        reader.take(")")
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return cell, name, pins


def _net(reader, widths, where):
    token = reader.peek()
    if token is not None and re.fullmatch(r"\d+'.*|\d+", token):
        raise LogicError(f"{where} is tied to the constant {token}; constants must come out as tie cells")
    if token == "{":
        raise LogicError(f"{where} is driven by a concatenation")
    net = reader.name()
    if reader.peek() == "[":
        reader.take("[")
        bit = reader.number()
        reader.take("]")
        return net, bit
    if widths.get(net) is not None:
        raise LogicError(f"{where} connects the whole bus {net}")
    return net, None


# spice

def read_library(text):
    """Port order of every subcircuit of a SPICE library, by cell name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise LogicError("the SPICE library holds no subcircuit")
    return cells


def _node(net, bit):
    return net if bit is None else f"{net}{bit}"


def convert(verilog, library, include, top=TOP, ports=PORTS, supplies=SUPPLIES):
    """One SPICE subcircuit of the module's cells, each pin mapped to the cell's port order by name."""
    declared, instances = read_module(verilog, top)
    cells = read_library(library)

    port_nodes = {}
    for name, (direction, span) in declared.items():
        if direction == "inout":
            raise LogicError(f"port {name} is an inout")
        bits = [None] if span is None else range(min(span), max(span) + 1)
        for bit in bits:
            port_nodes[(name, bit)] = _node(name, bit)
    signal_ports = [port for port in ports if port not in supplies.values()]
    if sorted(port_nodes.values()) != sorted(signal_ports):
        raise LogicError(f"{top} has ports {sorted(port_nodes.values())}, not {sorted(signal_ports)}")

    nodes, used = {}, set()

    def node(net):
        if net in port_nodes:
            used.add(net)
            return port_nodes[net]
        if net not in nodes:
            text = "n_" + re.sub(r"\W", "_", _node(*net))
            if text in nodes.values():
                raise LogicError(f"two nets of the netlist map to the node {text}")
            nodes[net] = text
        return nodes[net]

    lines, names = [], set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise LogicError(f"cell {cell} ({name}) is not in the SPICE library")
        order = cells[cell]
        unknown = [pin for pin in pins if pin not in order or pin in supplies]
        if unknown:
            raise LogicError(f"pins {unknown} of {name} are not signal ports of {cell} in the SPICE library")
        connected = []
        for port in order:
            if port in supplies:
                connected.append(supplies[port])
            elif port in pins:
                connected.append(node(pins[port]))
            else:
                raise LogicError(f"port {port} of {cell} is not connected in {name}")
        instance = "x" + re.sub(r"\W", "_", name)
        if instance in names:
            raise LogicError(f"two instances map to the name {instance}")
        names.add(instance)
        lines.append(" ".join([instance, *connected, cell]))

    unused = sorted(port_nodes[port] for port in port_nodes if port not in used)
    if unused:
        raise LogicError(f"ports {unused} reach no cell")
    return "\n".join([
        f"* {top} mapped from its gate-level netlist to the kit's standard cells",
        f'.include "{include}"',
        "",
        f".subckt {top} {' '.join(ports)}",
        *lines,
        f".ends {top}",
        "",
    ])


# icarus benches

def count(log, name):
    """The one count that a log prints as 'name = N'; a missing, repeated or garbled line is refused."""
    lines = [line for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"the log prints {name} {len(lines)} times, not once")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise LogicError(f"'{lines[0].strip()}' is not a count")
    return int(match[1])


def simulate(testbench, folder, sources=(RTL,)):
    """Compile a testbench with the design's sources in Icarus and run it; returns the simulator's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = (folder / f"{testbench.stem}.vvp").resolve()
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", testbench.stem, "-o", str(image),
               str(testbench), *map(str, sources)]
    compiled = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{testbench.stem}.compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"{testbench.name} does not compile: {compiled.stdout.strip()}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=SIMULATION_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{testbench.name} did not finish in {SIMULATION_MINUTES} minutes") from None
    (folder / f"{testbench.stem}.log").write_text(ran.stdout)
    if ran.returncode != 0:
        raise LogicError(f"{testbench.name} exited with {ran.returncode} (see {folder})")
    if not re.search(r"\$finish called", ran.stdout):
        raise LogicError(f"{testbench.name} stopped before its $finish")
    return ran.stdout


def bench(folder, sources=(RTL,)):
    """Each testbench's count, in the order of BENCHES."""
    figures = {}
    for name, testbench in BENCHES.items():
        log = simulate(testbench, folder, sources)
        if count(log, "checks") == 0:
            raise LogicError(f"{testbench.name} made no check")
        figures[name] = count(log, name)
    return figures


# gate-level icarus

def untimed_cells(text):
    """The kit's cell Verilog with its specify blocks stripped and each delayed net tied to its input.

    Icarus cannot compile the kit's specify blocks (ifnone on edge-sensitive paths). Their timing
    checks are also what drives the delayed nets that the flops' primitives read, so without a shim
    those nets would float.
    """
    text = _without_comments(text)
    depth = None
    for keyword in re.findall(r"\b(module|endmodule|specify|endspecify)\b", text):
        if keyword == "module" and depth is None:
            depth = 0
        elif keyword == "specify" and depth == 0:
            depth = 1
        elif keyword == "endspecify" and depth == 1:
            depth = 0
        elif keyword == "endmodule" and depth == 0:
            depth = None
        else:
            raise LogicError(f"the cell library has '{keyword}' out of place")
    if depth is not None:
        raise LogicError("the cell library ends inside a module")
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)

    def shim(module):
        name, body = module[1], module[2]
        inputs = set()
        for declaration in re.findall(r"\binput\b([^;]*);", body):
            inputs.update(re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", " ", declaration)))
        ties = []
        for net in sorted(set(re.findall(r"\bdelayed_(\w+)", body))):
            if net not in inputs:
                raise LogicError(f"{name} has the delayed net delayed_{net} but no input {net}")
            ties.append(f"  assign delayed_{net} = {net};\n")
        return f"module {name}{body}" + "".join(ties) + "endmodule"

    text, modules = re.subn(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", shim, text, flags=re.S)
    if modules == 0:
        raise LogicError("the cell library holds no module")
    if "delayed_" in re.sub(r"\bmodule\b.*?\bendmodule\b", "", text, flags=re.S):
        raise LogicError("the cell library has a delayed net outside its modules")
    return text


def gate_bench(netlist, folder):
    """The Icarus benches on a gate-level netlist of trim_reg, on the kit's untimed cell Verilog."""
    netlist, folder = Path(netlist), Path(folder)
    kit = Path(setting("PDK_ROOT"), CELL_VERILOG)
    for path in (netlist, kit / CELL_LIBRARY, kit / CELL_PRIMITIVES):
        if not path.is_file():
            raise LogicError(f"{path} does not exist")
    # refuses anything but a flat netlist of cells, so the RTL can never stand in
    read_module(netlist.read_text(), TOP)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "sg13g2_stdcell_untimed.v"
    cells.write_text(untimed_cells((kit / CELL_LIBRARY).read_text()))
    return bench(folder, [netlist, cells, kit / CELL_PRIMITIVES])


# stock flow

def orfs(work, targets, cores=1, minutes=FLOW_MINUTES, log_name="make.log", fresh=True):
    """Run the stock ORFS makefile on trim_reg, with every result under work."""
    flow_home = Path(setting("FLOW_HOME"))
    makefile = flow_home / "Makefile"
    if not makefile.exists():
        raise LogicError(f"{makefile} does not exist")
    if shutil.which("make") is None:
        raise LogicError("make is not installed")
    work = Path(work).resolve()
    if work.is_relative_to(flow_home.resolve()):
        raise LogicError(f"{work} lies inside $FLOW_HOME")
    if fresh:
        shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith(("MAKE", "MFLAGS"))}
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", *targets]
    log = work / log_name
    with log.open("w") as output:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise LogicError(f"the flow took longer than {minutes} minutes (see {log})") from None
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-5:]
        raise LogicError(f"make {' '.join(targets)} exited with {result.returncode} (see {log}): "
                         + " | ".join(tail))
    return work


def results(work):
    return Path(work, "results", PLATFORM, TOP, "base")


def reports(work):
    return Path(work, "reports", PLATFORM, TOP, "base")


def logs(work):
    return Path(work, "logs", PLATFORM, TOP, "base")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner_slacks(text):
    """Worst slack over the path groups of a corners report, by corner and check, in ns."""
    found, section, rows = {}, None, None

    def close():
        if section is not None:
            if not rows:
                raise LogicError(f"corner {section[0]} {section[1]} has no slack in the report")
            found[section] = min(rows)

    for line in text.splitlines():
        line = line.strip()
        heading = re.fullmatch(r"corner (\w+) (setup|hold)", line)
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})", line)
        if not line or re.fullmatch(r"Group\s+Slack|-+", line):
            continue
        if heading:
            close()
            section, rows = (heading[1], heading[2]), []
            if section in found:
                raise LogicError(f"corner {section[0]} {section[1]} appears twice in the report")
        elif row and section is not None:
            rows.append(float(row[2]))
        else:
            raise LogicError(f"'{line}' is not a line of the corners report")
    close()
    return found


def worst_slacks(slacks, corners=CORNERS):
    """The lowest setup and hold slack over the corners, each of which must be present."""
    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in slacks]
        if missing:
            raise LogicError(f"the report has no {check} slack at {missing}")
        worst[check] = min(slacks[(corner, check)] for corner in corners)
    return worst


def route_violations(report):
    """Violations in the detailed router's DRC report, one 'violation type' entry each."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise LogicError(f"'{line.strip()}' is not a line of a detailed routing report")
    return count


def last_count(log, pattern):
    """The number in the last line of a log that matches pattern, which holds one group."""
    found = re.findall(pattern, log, re.M)
    if not found:
        raise LogicError(f"the log has no line that matches '{pattern}'")
    return int(found[-1])


def one_count(report, label):
    """The count of a 'label count N' line, which must appear once."""
    lines = [line for line in report.splitlines() if line.startswith(f"{label} violation count")]
    if len(lines) != 1:
        raise LogicError(f"the report gives the {label} violation count {len(lines)} times, not once")
    match = re.fullmatch(rf"{re.escape(label)} violation count (\d+)", lines[0].strip())
    if not match:
        raise LogicError(f"'{lines[0].strip()}' is not a count")
    return int(match[1])


# minimum density and coverage rules of the flow's deck (the platform's sg13g2_minimal.lydrc), which
# the chip's fill meets and a block alone cannot, so they stay open. most share a category with their
# maximum, so such a marker counts unless the block's density lies below the category's range.
MINIMUM_DENSITY_RULES = {
    # category: (minimum rule, layer)
    "AFil.g/g1": ("AFil.g", "Activ"),
    "AFil.g2/g3": ("AFil.g2", "Activ"),
    "GFil.g": ("GFil.g", "GatPoly"),
    "M1.j/k": ("M1.j", "Metal1"),
    "M2.j/k": ("M2.j", "Metal2"),
    "M3.j/k": ("M3.j", "Metal3"),
    "M4.j/k": ("M4.j", "Metal4"),
    "M5.j/k": ("M5.j", "Metal5"),
    "M1Fil.h/k": ("M1Fil.h", "Metal1"),
    "M2Fil.h/k": ("M2Fil.h", "Metal2"),
    "M3Fil.h/k": ("M3Fil.h", "Metal3"),
    "M4Fil.h/k": ("M4Fil.h", "Metal4"),
    "M5Fil.h/k": ("M5Fil.h", "Metal5"),
    "TM1.c/d": ("TM1.c", "TopMetal1"),
    "TM2.c/d": ("TM2.c", "TopMetal2"),
}

# layer number and whether its slits are cut out, as the deck derives each density layer
DENSITY_LAYERS = {"Activ": (1, False), "GatPoly": (5, False), "Metal1": (8, True), "Metal2": (10, True),
                  "Metal3": (30, True), "Metal4": (50, True), "Metal5": (67, True),
                  "TopMetal1": (126, True), "TopMetal2": (134, True)}
FILLER = 22
SLIT = 24


class Block(NamedTuple):
    size_um: tuple
    density: dict


def block_density(gds):
    """The top cell's size and each layer's density over its box, with fill and without slits."""
    path = Path(gds)
    if not path.is_file():
        raise LogicError(f"{path} does not exist")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LogicError(f"{path} is no layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LogicError(f"{path} has {len(tops)} top cells, not one")
    box = tops[0].bbox()
    if box.empty() or box.area() == 0:
        raise LogicError(f"{path} is empty")

    def shapes(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return klayout.db.Region()
        return klayout.db.Region(tops[0].begin_shapes_rec(index))

    window = klayout.db.Region(box)
    density = {}
    for name, (number, slotted) in DENSITY_LAYERS.items():
        region = shapes(number, 0) + shapes(number, FILLER)
        if slotted:
            region -= shapes(number, SLIT)
        density[name] = (region & window).area() / box.area()
    return Block((box.width() * layout.dbu, box.height() * layout.dbu), density)


def density_range(description):
    """Lowest and highest density (None where the rule has no bound) of a deck's description."""
    both = re.search(rf"\[%\]\s*=\s*({NUMBER})\s*\.\.\s*({NUMBER})\s*$", description)
    if both:
        return float(both[1]) / 100, float(both[2]) / 100
    one = re.fullmatch(rf"(Min|Max)\..*\[%\]\s*=\s*({NUMBER})\s*", description)
    if one:
        bound = float(one[2]) / 100
        return (bound, None) if one[1] == "Min" else (None, bound)
    raise LogicError(f"'{description}' gives no density range")


def layout_violations(lyrdb, block):
    """Markers of a KLayout report database: those that count, and those of minimum density rules."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise LogicError(f"the DRC report is not a report database: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise LogicError("the DRC report has no items")
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = category.findtext("description") or ""
    rules, minimum = 0, 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise LogicError(f"a marker of the DRC report has the unknown rule '{name}'")
        if name not in MINIMUM_DENSITY_RULES:
            rules += 1
            continue
        low, high = density_range(descriptions[name])
        rule, layer = MINIMUM_DENSITY_RULES[name]
        if low is None:
            raise LogicError(f"{name} ({descriptions[name]}) has no minimum")
        window = re.search(rf"for any ({NUMBER}) x ({NUMBER})", descriptions[name])
        if window and (block.size_um[0] > float(window[1]) or block.size_um[1] > float(window[2])):
            raise LogicError(f"the block is larger than the window of {name}, "
                             "so its own density cannot tell which bound the marker breaks")
        density = block.density[layer]
        if density < low:
            minimum += 1
        elif high is not None and density > high:
            rules += 1
        else:
            raise LogicError(f"the deck flags {name}, but the block's {layer} density of "
                             f"{100 * density:.2f}% lies inside its range, so neither {rule} nor a maximum is broken")
    return rules, minimum


def flow_figures(work):
    """Violations and slacks of a finished flow run, from its reports and logs."""
    def text(path):
        if not path.exists():
            raise LogicError(f"the flow wrote no {path}")
        return path.read_text()

    route_log = text(logs(work) / "5_2_route.log")
    route = route_violations(text(reports(work) / "5_route_drc.rpt"))
    final = last_count(route_log, r"Number of violations = (\d+)\.")
    if route != final:
        raise LogicError(f"the router's report holds {route} violations but its log ends with {final}")
    antenna = (last_count(route_log, r"Found (\d+) net violations\.")
               + last_count(route_log, r"Found (\d+) pin violations\."))
    finish = text(reports(work) / "6_finish.rpt")
    electrical = sum(one_count(finish, label) for label in ELECTRICAL)
    block = block_density(results(work) / "6_final.gds")
    layout, density = layout_violations(text(reports(work) / "6_drc.lyrdb"), block)
    slacks = corner_slacks(text(reports(work) / "7_corners.rpt"))
    worst = worst_slacks(slacks)

    figures = {"violations": route + antenna + electrical + layout,
               "route_violations": route, "antenna_violations": antenna,
               "electrical_violations": electrical, "layout_violations": layout,
               "density_rules_open": density}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    figures["setup_slack_ns"] = worst["setup"]
    figures["hold_slack_ns"] = worst["hold"]
    return figures


def flow(folder):
    """Place and route trim_reg with the stock flow, run its layout check and time each corner."""
    work = outside_source(Path(folder) / "orfs")
    orfs(work, ["finish"])
    orfs(work, ["drc"], log_name="drc.log", fresh=False)
    orfs(work, ["run", f"RUN_SCRIPT={CORNER_SCRIPT}", "RUN_LOG_NAME_STEM=7_corners"],
         log_name="corners.log", fresh=False)
    figures = flow_figures(work)
    gate = gate_bench(results(work) / "6_final.v", Path(folder) / "gate")
    figures.update({f"gate_{name}": value for name, value in gate.items()})
    return figures


def outside_source(path):
    path = Path(path).resolve()
    if path.is_relative_to(ROOT) and not path.is_relative_to(ROOT / "build"):
        raise LogicError(f"{path} lies in the source tree; write it under build/ or elsewhere")
    return path


def netlist(out):
    """Synthesise trim_reg with the stock flow beside OUT and write OUT as one SPICE subcircuit."""
    out = outside_source(out)
    work = orfs(out.parent / f"{out.stem}_synth", ["synth"], minutes=SYNTH_MINUTES)
    verilog = results(work) / "1_2_yosys.v"
    if not verilog.exists():
        raise LogicError(f"the synthesis wrote no {verilog}")
    library = Path(setting("PDK_ROOT"), STDCELLS)
    text = convert(verilog.read_text(), library.read_text(), library)
    out.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocvga.logic", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("netlist", help="synthesise trim_reg and write its SPICE subcircuit")
    make.add_argument("out", type=Path)
    run = commands.add_parser("bench", help="run the Icarus testbench and the reset test")
    run.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    route = commands.add_parser("flow", help="place, route and time trim_reg with the stock flow, "
                                "and run the Icarus benches on its routed netlist")
    route.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            text = netlist(arguments.out)
            cells = sum(1 for line in text.splitlines() if line.startswith("x"))
            print(f"{arguments.out}: {cells} cells")
        elif arguments.command == "bench":
            for name, value in bench(arguments.out or Path(setting("SIGNOFF_DIR"))).items():
                print(f"{name} = {value}")
        elif arguments.command == "flow":
            for name, value in flow(arguments.out or Path(setting("SIGNOFF_DIR"))).items():
                print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
