# ============================================================================
# netlist.py   MOSFET instance paths of a SPICE hierarchy
# ============================================================================

import re
from pathlib import Path

from twostep.codes import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"
KIT_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def logical_lines(text):
    """Lines with continuations joined, comments dropped and case folded, as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def names_of(words):
    """Node and subcircuit names of an instance or .subckt line: its words that are no parameter."""
    return [word for word in words if "=" not in word and word != "params:"]


def read_subcircuits(paths, skip=()):
    """{subcircuit: [(instance, subcircuit it instantiates)]} of the files and what they include.

    Includes that resolve into a folder of skip are not read."""
    found, seen = {}, set()
    skip = [Path(folder).resolve() for folder in skip]
    pending = [Path(path) for path in paths]
    while pending:
        path = pending.pop(0).resolve()
        if path in seen or any(folder in path.parents for folder in skip):
            continue
        seen.add(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".include":
                pending.append(path.parent / words[1].strip("'\""))
            elif words[0] == ".subckt":
                current = words[1]
                found[current] = []
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x") and current is not None:
                names = names_of(words[1:])
                if not names:
                    raise MeasurementError(f"{path}: instance {words[0]} names no subcircuit")
                found[current].append((words[0], names[-1]))
    return found


def mosfet_paths(subcircuits, top, prefix):
    """Paths of every kit MOSFET's inner device under subcircuit top, instantiated as prefix."""
    if top not in subcircuits:
        raise MeasurementError(f"subcircuit {top} is not in the netlist")
    paths = []
    for instance, child in subcircuits[top]:
        where = f"{prefix}.{instance}"
        if KIT_MOSFET.match(child):
            paths.append(f"{where}.m{child}")
        elif child in subcircuits:
            paths += mosfet_paths(subcircuits, child, where)
        elif not child.startswith(KIT_PREFIX):
            raise MeasurementError(f"{where} instantiates {child}, which no file defines")
    return paths


def deck_instances(deck):
    """(instance, subcircuit) of a deck's top level, outside its subcircuits and .control sections."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {deck}: {error.strerror}") from None
    found, depth, control = [], 0, False
    for line in logical_lines("\n".join(text.splitlines()[1:])):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif words[0].startswith("x") and depth == 0 and not control:
            names = names_of(words[1:])
            if not names:
                raise MeasurementError(f"{deck}: instance {words[0]} names no subcircuit")
            found.append((words[0], names[-1]))
    return found


def deck_body_resistance_off(deck, libraries, skip=()):
    """alter lines that set rbodymod = 0 on every kit MOSFET of a deck, its includes and libraries."""
    subcircuits = read_subcircuits([deck, *libraries], skip)
    subcircuits[""] = deck_instances(deck)
    paths = [path.lstrip(".") for path in mosfet_paths(subcircuits, "", "")]
    if not paths:
        raise MeasurementError(f"{deck} holds no kit MOSFET")
    return [f"alter @m.{path}[rbodymod]=0" for path in paths]


def body_resistance_off(netlists, top, prefix):
    """alter lines that set rbodymod = 0 on every kit MOSFET under top."""
    paths = mosfet_paths(read_subcircuits(netlists), top, prefix)
    if not paths:
        raise MeasurementError(f"no kit MOSFET under {prefix}")
    return [f"alter @m.{path}[rbodymod]=0" for path in paths]


def port_mismatches(text, libraries=()):
    """(instance, subcircuit, nodes given, ports) of every instance of a subcircuit that text or the
    libraries define, in text or in those subcircuits, whose node count differs from the ports."""
    lines = logical_lines(text)
    for path in libraries:
        try:
            lines += logical_lines(Path(path).read_text())
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    ports = {}
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports[words[1]] = len(names_of(words[2:]))
    wrong, control = [], False
    for line in lines:
        words = line.split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif words[0].startswith("x") and not control:
            names = names_of(words[1:])
            if names and names[-1] in ports and len(names) - 1 != ports[names[-1]]:
                wrong.append((words[0], names[-1], len(names) - 1, ports[names[-1]]))
    return wrong


# ----------------------------------------------------------------------------
# Devices by their nets
# ----------------------------------------------------------------------------
def cell_lines(paths, cell):
    """Logical lines of subcircuit cell, from whichever of the files defines it."""
    lines, found = [], False
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
        inside = False
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                inside = words[1] == cell
                found = found or inside
            elif words[0] == ".ends":
                inside = False
            elif inside:
                lines.append(line)
    if not found:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    return lines


def read_devices(paths, cell):
    """Kit devices that subcircuit cell instantiates: (instance, nets, kit model, parameters).

    Works on a schematic and on a flat extracted netlist alike, since it goes by nets, not names."""
    devices = []
    for line in cell_lines(paths, cell):
        words = line.split()
        names = names_of(words[1:])
        if words[0].startswith("x") and names and names[-1].startswith(KIT_PREFIX):
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((words[0], names[:-1], names[-1], parameters))
    return devices


def mosfets_between(devices, model, net, length=None):
    """MOSFETs of one kit model whose drain or source is on net, optionally of one channel length (um)."""
    chosen = []
    for instance, nets, kind, parameters in devices:
        if kind != KIT_PREFIX + model or len(nets) != 4 or net not in (nets[0], nets[2]):
            continue
        if length is not None and abs(_length_um(parameters) - length) > 1e-3:
            continue
        chosen.append((instance, nets))
    return chosen


def _length_um(parameters):
    text = parameters.get("l")
    if text is None:
        raise MeasurementError("a MOSFET line gives no channel length")
    text = text.strip("'{}").removesuffix("u")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"channel length {parameters['l']} is not a number") from None
    # lengths given in metres, as some extractors write them
    return value * 1e6 if value < 1e-3 else value
