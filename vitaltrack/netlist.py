"""Reading the cells' SPICE and writing uniquified copies of the hierarchy for the spread studies."""

import fnmatch
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
QUIET_MULT = "1e12"


def _lines(path, seen):
    """Logical lines of a file and the files it includes, continuations joined."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    result = []
    for line in _joined(path.read_text()):
        words = line.split()
        if words and words[0].lower() == ".include":
            result += _lines(path.parent / words[1].strip("\"'"), seen)
        else:
            result.append(line)
    return result


def _joined(text):
    """Lines of SPICE text with continuations joined."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.rstrip())
    return joined


def _parse(lines):
    """{name: (ports, body lines)} of every .subckt in logical lines."""
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif keyword == ".ends" and name is not None:
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    return cells


def subcircuits(path):
    """{name: (ports, body lines)} of every .subckt in a file and its includes."""
    return _parse(_lines(path, set()))


def subcircuits_of_text(text):
    """{name: (ports, body lines)} of every .subckt in SPICE text."""
    return _parse(_joined(text))


def _instance(line):
    """(name, nodes and model words, comment) of an X line."""
    code, _, comment = line.partition("$")
    return code.split(), comment.strip()


def uniquified(path, top, keep):
    """SPICE text holding one copy of every subcircuit for each place it is used below top.

    Every kit device whose path (x-names joined by dots, below top) matches no pattern of keep
    gets mult=1e12. The kit's device models use mult only in the mismatch term, so such a device
    keeps its nominal behaviour and draws no mismatch, while the order of the random draws, and
    so every kept device's own draw, stays as in the full netlist. Returns (text, name of top).
    """
    cells = subcircuits(path)
    written = []

    def copy(cell, place):
        ports, body = cells[cell]
        name = f"{cell}__{place.replace('.', '_')}" if place else cell
        out = [f".subckt {name} {' '.join(ports)}"]
        for line in body:
            words, comment = _instance(line)
            if not words or not words[0].lower().startswith("x"):
                out.append(line)
                continue
            where = f"{place}.{words[0].lower()}" if place else words[0].lower()
            parameters = [index for index, word in enumerate(words) if "=" in word]
            model_index = (parameters[0] if parameters else len(words)) - 1
            model = words[model_index]
            if model in cells:
                words[model_index] = copy(model, where)
            elif model.startswith(KIT_PREFIX) and not any(fnmatch.fnmatchcase(where, pattern) for pattern in keep):
                words.append(f"mult={QUIET_MULT}")
            out.append(" ".join(words))
        out.append(f".ends {name}")
        written.append("\n".join(out))
        return name

    name = copy(top, "")
    return "\n\n".join(written) + "\n", name


def devices(path, top):
    """Paths of every kit device below top."""
    cells = subcircuits(path)
    found = []

    def walk(cell, place):
        for line in cells[cell][1]:
            words, _ = _instance(line)
            if not words or not words[0].lower().startswith("x"):
                continue
            where = f"{place}.{words[0].lower()}" if place else words[0].lower()
            parameters = [index for index, word in enumerate(words) if "=" in word]
            model = words[(parameters[0] if parameters else len(words)) - 1]
            if model in cells:
                walk(model, where)
            elif model.startswith(KIT_PREFIX):
                found.append(where)

    walk(top, "")
    return found


def with_port_wiring(path, name, extracted, ground="vss"):
    """SPICE text of schematic cell name (from path) carrying the wiring capacitance of its extraction.

    Capacitors of the extracted subcircuit name (SPICE text) between two ports are kept as they
    are; a capacitor from a port to an inner net goes to ground, and one between inner nets is
    dropped, because the extraction's inner nets have no counterpart in the schematic.
    """
    ports, body = subcircuits(path)[name]
    found = subcircuits_of_text(extracted)
    if name not in found:
        raise ValueError(f"the extracted netlist holds no subcircuit {name}")
    extracted_ports, extracted_body = found[name]
    if sorted(extracted_ports) != sorted(ports) or ground not in ports:
        raise ValueError(f"the ports of {name} differ between schematic and extraction, or lack {ground}")
    loads = []
    for line in extracted_body:
        words = line.split()
        if not words or words[0][0].lower() != "c" or len(words) < 4:
            continue
        nodes = [node if node in ports else ground for node in words[1:3]]
        if nodes[0] != nodes[1]:
            loads.append(f"{words[0]}_wiring {nodes[0]} {nodes[1]} {words[3]}")
    if not loads:
        raise ValueError(f"the extraction of {name} holds no capacitor")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, *loads, f".ends {name}"]) + "\n"


def with_subcircuit(path, name, text):
    """SPICE text of path and its includes, in one piece, with subcircuit name taken from SPICE text
    (the drawn cell's extraction) in place of the schematic's.

    The extraction's ports must be the schematic's in the same order, because the instances above
    connect by position.
    """
    lines = _lines(path, set())
    cells, found = _parse(lines), subcircuits_of_text(text)
    if name not in cells or name not in found:
        raise ValueError(f"subcircuit {name} is missing from {path} or from the extraction")
    ports = cells[name][0]
    extracted_ports, extracted_body = found[name]
    if extracted_ports != ports:
        raise ValueError(f"the ports of {name} differ between schematic ({' '.join(ports)}) "
                         f"and extraction ({' '.join(extracted_ports)})")

    out, skipping = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            skipping = True
            out += [f".subckt {name} {' '.join(extracted_ports)}", *extracted_body, f".ends {name}"]
        elif skipping:
            skipping = keyword != ".ends"
        else:
            out.append(line)
    return "\n".join(out) + "\n"
