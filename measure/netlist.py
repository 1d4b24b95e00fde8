import re
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError

# MOS kinds by gate oxide: the 1.8 V devices are thin, the 5 V devices with 10.5 V drains thick
THIN = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
        "sky130_fd_pr__pfet_01v8_hvt")
THICK = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
GROUND = ("0", "gnd")

# any other MOS of the kit has an oxide limit that no reading here knows, so it is refused rather than passed over
MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_")


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Subcircuits by lower-case name, from SPICE texts; the first definition of a name is kept, as in ngspice."""
    found, inside = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                if inside is not None:
                    raise MeasurementError(f"nested .subckt {words[1]} inside {inside.name}")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = Subcircuit(words[1].lower(), ports, [])
            elif first == ".ends":
                if inside is None:
                    raise MeasurementError(".ends with no .subckt")
                found.setdefault(inside.name, inside)
                inside = None
            elif inside is not None and first[0] == "x":
                nodes = [word.lower() for word in re.split(r"\s+(?=\S+\s*=)", line)[0].split()[1:]]
                inside.instances.append((first, nodes[:-1], nodes[-1]))
    if inside is not None:
        raise MeasurementError(f".subckt {inside.name} has no .ends")
    return found


def flatten(subcircuits, instance, nodes, model, kinds=THIN + THICK):
    """MOS devices of the given models under one instance, with terminals named as ngspice names the nets."""
    devices = []

    def walk(path, cell, net_of):
        for name, pins, child in cell.instances:
            terminals = [net_of(pin) for pin in pins]
            if child in kinds:
                if len(terminals) != 4:
                    raise MeasurementError(f"{path}.{name} has {len(terminals)} terminals, a MOS has 4")
                devices.append(Device(f"{path}.{name}", child, *terminals[:3]))
            elif MOS.match(child) and child not in THIN + THICK:
                raise MeasurementError(f"{path}.{name} is a {child}, a MOS of neither known oxide")
            elif child in subcircuits:
                inner = subcircuits[child]
                if len(terminals) != len(inner.ports):
                    raise MeasurementError(f"{path}.{name} gives {len(terminals)} nodes to {child}, which has {len(inner.ports)} ports")
                mapping = dict(zip(inner.ports, terminals))
                walk(f"{path}.{name}", inner, lambda pin, mapping=mapping, prefix=f"{path}.{name}": mapping.get(pin, f"{prefix}.{pin}"))
            elif not child.startswith("sky130_fd_pr__"):
                raise MeasurementError(f"{path}.{name} instantiates {child}, which no netlist defines")

    if model not in subcircuits:
        raise MeasurementError(f"no .subckt {model} in the netlists")
    top = subcircuits[model]
    if len(nodes) != len(top.ports):
        raise MeasurementError(f"{instance} gives {len(nodes)} nodes to {model}, which has {len(top.ports)} ports")
    mapping = dict(zip(top.ports, [node.lower() for node in nodes]))
    walk(instance.lower(), top, lambda pin: mapping.get(pin, f"{instance.lower()}.{pin}"))
    return devices


def parameter_sources(text, origin, follow=lambda path: True):
    """Where each .param name is assigned last, reading the .include files that follow accepts in deck order."""
    found = {}

    def walk(text, origin):
        folder = Path(origin).parent
        for line in logical_lines(text):
            words = line.split(None, 1)
            keyword = words[0].lower()
            if keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise MeasurementError(f"{origin}: .include names no file")
                path = Path(words[1].strip().strip("\"'"))
                path = (path if path.is_absolute() else folder / path).resolve()
                if not follow(path):
                    continue
                if not path.is_file():
                    raise MeasurementError(f"{origin}: included file {path} does not exist")
                walk(path.read_text(), str(path))
            elif keyword == ".param" and len(words) > 1:
                for name in re.findall(r"(\w+)\s*=", words[1]):
                    found[name.lower()] = origin

    walk(text, str(Path(origin).resolve()))
    return found
