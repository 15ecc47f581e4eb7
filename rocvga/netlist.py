"""Loop breaks: one terminal of one instance moved onto a node of its own."""

import re


def _statements(lines):
    """Indices of the lines that make up each statement, continuations joined."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


EVERY_GATE = "*"


def _terminals(words):
    return [w for w in words[1:] if "=" not in w and w.lower() != "params:"][:-1]


def _is_mos(words):
    terminals = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
    return len(terminals) == 5 and "mos" in terminals[-1].lower()


def split(text, cell, instance, node):
    """Move the terminal `node` of `instance` inside `.subckt cell` onto node `node`_break.

    The testbench then reaches both sides of the break by hierarchical node names and
    places its probe between them. Anything not found exactly once is an error. With the
    instance EVERY_GATE, every MOS in the cell whose gate is `node` moves its gate, which
    finds a loop's break in an extracted netlist, where devices are numbered and each
    finger is a device of its own."""
    if instance == EVERY_GATE:
        return _split_gates(text, cell, node)
    lines = text.split("\n")
    inside, hits = False, []
    for group in _statements(lines):
        words = " ".join(lines[i].lstrip("+ ") if k else lines[i] for k, i in enumerate(group)).split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif first == ".ends":
            inside = False
        elif inside and first == instance.lower():
            hits.append((group, words))
    if len(hits) != 1:
        raise ValueError(f"instance {instance} is found {len(hits)} times in subcircuit {cell}")

    group, words = hits[0]
    terminals = _terminals(words)
    if sum(t.lower() == node.lower() for t in terminals) != 1:
        raise ValueError(f"{instance} in {cell} has no single terminal {node}")
    position = next(k for k, w in enumerate(words) if k > 0 and w.lower() == node.lower())
    words[position] = f"{node}_break"
    lines[group[0]] = " ".join(words)
    for index in reversed(group[1:]):
        del lines[index]
    return "\n".join(lines)


def _split_gates(text, cell, net):
    lines = text.split("\n")
    inside, cells, moved = False, 0, 0
    for group in _statements(lines):
        words = " ".join(lines[i].lstrip("+ ") if k else lines[i] for k, i in enumerate(group)).split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            cells += inside
        elif first == ".ends":
            inside = False
        elif inside and first[0] in "xm" and _is_mos(words) and words[2].lower() == net.lower():
            words[2] = f"{net}_break"
            lines[group[0]] = " ".join(words)
            for index in group[1:]:
                lines[index] = None
            moved += 1
    if cells != 1:
        raise ValueError(f"subcircuit {cell} is defined {cells} times")
    if moved == 0:
        raise ValueError(f"no MOS in {cell} has its gate on {net}")
    return "\n".join(line for line in lines if line is not None)


def parse(option):
    parts = option.split(":")
    if len(parts) != 3 or not all(re.fullmatch(r"[\w.]+", p) for p in parts[::2]) \
            or not re.fullmatch(rf"[\w.]+|{re.escape(EVERY_GATE)}", parts[1]):
        raise ValueError(f"a split is CELL:INSTANCE:NODE, not {option}")
    return tuple(parts)
