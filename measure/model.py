import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasurementError
from .netlist import logical_lines
from .waveform import F0, Window, db_ratio, dbm

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_printed(log, needed=()):
    """Values printed as 'name = number', of which every needed name must be present."""
    values = {}
    for line in log.split("\n"):
        match = re.fullmatch(rf"\s*(\S+)\s+=\s+({NUMBER})\s*", line)
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError(f"no printed value for {', '.join(missing)}")
    return values


def series_element(name, first, second, impedance, f0=2.45e9, block=100e-12):
    """Resistor and reactance in series at f0, with a DC block so that neither end's bias moves."""
    omega = 2 * math.pi * f0
    if not impedance.real > 0:
        raise MeasurementError(f"{name}: impedance {impedance:.3f} ohm has no positive resistance")
    reactance = impedance.imag + 1 / (omega * block)

    # the node behind the DC block sits between two capacitors when the reactance is capacitive
    lines = [f"r{name} {first} {name}_r {impedance.real:.6g}", f"c{name}_block {name}_r {name}_x {block:.6g}",
             f"r{name}_dc {name}_x 0 1g"]
    if reactance > 0:
        lines.append(f"l{name} {name}_x {second} {reactance / omega:.6g}")
    else:
        lines.append(f"c{name} {name}_x {second} {-1 / (omega * reactance):.6g}")
    return "\n".join(lines)


def thevenin(voltage, load, source):
    """Open-circuit voltage of a source whose output impedance source gives voltage across load."""
    return voltage * (load + source) / load


def rapp_dbm(drive_dbm, gain_db, psat_dbm, smooth):
    """Output power of the Rapp law, in dBm, for drive in dBm."""
    linear = 10 ** ((np.asarray(drive_dbm, dtype=float) + gain_db) / 10)
    saturation = 10 ** (psat_dbm / 10)
    return 10 * np.log10(linear / (1 + (linear / saturation) ** smooth) ** (1 / smooth))


def fit_rapp(drive_dbm, pout_dbm):
    """Small-signal gain, saturated power and smoothness of the Rapp law that fits the steps best in dB."""
    drive = np.asarray(drive_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if drive.shape != pout.shape or drive.size < 4:
        raise MeasurementError(f"a Rapp fit needs at least four steps of drive and output power ({drive.size} given)")
    if np.any(np.diff(drive) <= 0):
        raise MeasurementError("drive does not rise from step to step")

    def misfit(values):
        return rapp_dbm(drive, *values) - pout

    start = (pout[0] - drive[0], pout.max() + 2.0, 2.0)
    found = least_squares(misfit, start, bounds=([-10.0, pout.max() - 10.0, 0.2], [60.0, pout.max() + 20.0, 20.0]))
    if not found.success:
        raise MeasurementError(f"Rapp fit did not converge: {found.message}")
    gain, saturation, smooth = (float(value) for value in found.x)
    return gain, saturation, smooth, float(np.max(np.abs(found.fun)))


def fit_phase(drive_dbm, phase_deg, gain_db, psat_dbm):
    """Phase at saturation of the law phase = PHI u / (1 + u), u the small-signal output over saturation."""
    linear = 10 ** ((np.asarray(drive_dbm, dtype=float) + gain_db) / 10)
    shape = linear / 10 ** (psat_dbm / 10)
    shape = shape / (1 + shape)
    phase = np.asarray(phase_deg, dtype=float)
    if shape.shape != phase.shape or not np.any(shape > 0):
        raise MeasurementError("phase fit needs one phase a step")
    return float(np.dot(shape, phase) / np.dot(shape, shape))


def fit_current(amplitude_v, current_a):
    """Quiescent current, growth and exponent of i = I_q + K v^N over the steps, v the output amplitude in volts."""
    amplitude = np.asarray(amplitude_v, dtype=float)
    current = np.asarray(current_a, dtype=float)
    if amplitude.shape != current.shape or amplitude.size < 3 or np.ptp(amplitude) <= 0 or np.any(amplitude <= 0):
        raise MeasurementError("a current fit needs at least three steps of different, positive output amplitude")

    def misfit(values):
        quiescent, growth, exponent = values
        return quiescent + growth * amplitude ** exponent - current

    start = (current[0], (current[-1] - current[0]) / amplitude[-1], 1.0)
    found = least_squares(misfit, start, bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 3.0]))
    if not found.success:
        raise MeasurementError(f"current fit did not converge: {found.message}")
    quiescent, growth, exponent = (float(value) for value in found.x)
    return quiescent, growth, exponent, float(np.max(np.abs(found.fun)))


def rapp_compression_drive(gain_db, psat_dbm, smooth, compression_db=1.0):
    """Drive in dBm at which the Rapp law's gain has fallen by compression_db from its small-signal gain."""
    if not (smooth > 0 and compression_db > 0):
        raise MeasurementError(f"no compression point for smoothness {smooth} and compression {compression_db} dB")
    ratio = (10 ** (smooth * compression_db / 10) - 1) ** (1 / smooth)
    return psat_dbm + 10 * math.log10(ratio) - gain_db


@dataclass
class Half:
    name: str
    ports: list
    text: str


def read_top(text, top):
    """Ports, block instances (name, cell) and two-terminal loads (name, nodes, value) of one subcircuit."""
    ports, instances, loads, inside = None, [], [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == top:
            ports, inside = [word.lower() for word in words[2:]], True
        elif not inside:
            continue
        elif keyword == ".ends":
            break
        elif keyword.startswith("x"):
            nodes = re.split(r"\s+(?=\S+\s*=)", line)[0].split()
            instances.append((keyword, nodes[-1].lower()))
        elif keyword[0] in "crl" and len(words) >= 4:
            loads.append((keyword, [words[1].lower(), words[2].lower()], " ".join(words[3:])))
        else:
            raise MeasurementError(f"{top}: '{line}' is neither a block nor a two-terminal load")
    if ports is None:
        raise MeasurementError(f"no .subckt {top}")
    if not instances:
        raise MeasurementError(f".subckt {top} holds no blocks")
    return ports, instances, loads


def split_top(text, top, cells, driver, shared, cut, ground="vss"):
    """Front (driver and the shared blocks) and back (every other block and the shared ones) of a top cell, cut at one net.

    The shared blocks are those that feed both halves, such as the bias and the ramp DAC. Each block is
    placed with every port on the net of its own name, whatever net the top gives it, so a wiring slip
    in the top shows as a difference between the halves and the whole. A net that one port alone
    reaches must be a port of the top or lead into the other half, and only the cut and the shared
    blocks' ports may reach both halves. Each load of the top goes to every half that holds all of its
    nets, and a load on the cut to the back alone.
    """
    shared = tuple(shared)
    ports, instances, loads = read_top(text, top)
    for cell in (driver, *shared):
        count = sum(found == cell for _, found in instances)
        if count != 1:
            raise MeasurementError(f"{top} holds {count} instances of {cell}, the split needs one")
    missing = sorted({cell for _, cell in instances if cell not in cells})
    if missing:
        raise MeasurementError(f"no .subckt for {', '.join(missing)} in the netlists")

    chosen = {"front": [(name, cell) for name, cell in instances if cell in (driver, *shared)],
              "back": [(name, cell) for name, cell in instances if cell != driver]}
    reached = [{port for _, cell in blocks for port in cells[cell].ports} for blocks in chosen.values()]
    crossing = sorted(reached[0] & reached[1] - {cut} - {port for cell in shared for port in cells[cell].ports})
    if crossing:
        owners = " and ".join(f"{cell}'s" for cell in shared)
        raise MeasurementError(f"{top}: {', '.join(crossing)} joins both halves, though only {cut} and the ports of {owners} may")
    halves, placed = {}, set()
    for side, blocks in chosen.items():
        other = {port for name, cell in instances if (name, cell) not in blocks for port in cells[cell].ports}
        repeated = sorted({cell for _, cell in blocks if sum(found == cell for _, found in blocks) > 1})
        if repeated:
            raise MeasurementError(f"{top}: {', '.join(repeated)} appears more than once, so its ports cannot be joined by name")
        pins = {}
        for _, cell in blocks:
            for port in cells[cell].ports:
                pins[port] = pins.get(port, 0) + 1
        if cut not in pins:
            raise MeasurementError(f"{top}: no block of the {side} has a port named {cut}")
        for net, count in pins.items():
            if count == 1 and net not in ports and net != cut and net not in other:
                owner = next(cell for _, cell in blocks if net in cells[cell].ports)
                raise MeasurementError(f"{top}: port {net} of {owner} meets no other block, and neither {top} nor the other half has a port of that name")

        own_ports = [port for port in ports if port in pins] + ([] if cut in ports else [cut])
        lines = [f".subckt {top}_{side} {' '.join(own_ports)}"]
        lines += [f"{name} {' '.join(cells[cell].ports)} {cell}" for name, cell in blocks]
        for name, nodes, value in loads:
            nets = [node for node in nodes if node not in (ground, "0")]
            if all(net in pins for net in nets) and (side == "back" or cut not in nets):
                lines.append(f"{name} {' '.join(nodes)} {value}")
                placed.add(name)
        lines.append(f".ends {top}_{side}")
        halves[side] = Half(f"{top}_{side}", own_ports, "\n".join(lines))

    lost = [name for name, _, _ in loads if name not in placed]
    if lost:
        raise MeasurementError(f"{top}: load {', '.join(lost)} sits on a net that no block's port is named after")
    return halves


def instance(half, name, nets):
    """An instance line of a half, with a node for each of its ports."""
    missing = [port for port in half.ports if port not in nets]
    if missing:
        raise MeasurementError(f"{name}: no node for port {', '.join(missing)} of {half.name}")
    return f"{name} {' '.join(nets[port] for port in half.ports)} {half.name}"


def step_windows(table, count, cycles, measured, f0=F0):
    """The last measured cycles of each step of a staircase."""
    return [Window(table, ((index + 1) * cycles - measured) / f0, measured, f0) for index in range(count)]


def check_settled(table, windows, column, limit_db):
    """Refuse a step whose fundamental in column moves by more than limit_db between the halves of its window."""
    for index, window in enumerate(windows):
        half = window.cycles // 2
        if half < 1:
            raise MeasurementError(f"{table.path}: a window of {window.cycles} cycle has no halves to compare")
        first = Window(table, window.start, half, window.f0)
        second = Window(table, window.start + half / window.f0, half, window.f0)
        change = db_ratio(abs(second.phasor(column)), abs(first.phasor(column)))
        if abs(change) > limit_db:
            raise MeasurementError(f"{table.path}: step {index} has not settled, {column} moves by {change:+.3f} dB")


def single_drive(table, cycles=60, limit_db=0.05, f0=F0, measured=None, compared=None):
    """Drive, output power and rail currents of a run at one drive, over its last measured cycles, once settled.

    The output's fundamental over the measured cycles must lie within limit_db of that over the
    compared cycles just before them. Both default to a third of the run, as in the compression
    staircase.
    """
    if measured is None and cycles % 3:
        raise MeasurementError(f"a run of {cycles} cycles does not split into thirds")
    measured = cycles // 3 if measured is None else measured
    compared = measured if compared is None else compared
    if not (0 < measured and 0 < compared and measured + compared <= cycles):
        raise MeasurementError(f"a run of {cycles} cycles cannot hold {compared} compared and {measured} measured cycles")
    if table.time[-1] * f0 < cycles - 0.01:
        raise MeasurementError(f"{table.path}: table ends {table.time[-1] * f0:.2f} cycles in, before its {cycles} cycles")
    before = Window(table, (cycles - measured - compared) / f0, compared, f0)
    window = Window(table, (cycles - measured) / f0, measured, f0)
    change = db_ratio(abs(window.phasor("vout")), abs(before.phasor("vout")))
    if abs(change) > limit_db:
        raise MeasurementError(f"{table.path}: has not settled, output fundamental moves by {change:+.3f} dB "
                               f"from cycles {cycles - measured - compared + 1}-{cycles - measured} to the last {measured} (limit {limit_db} dB)")
    currents = {name: float(np.mean(window.samples(name))) for name in ("idd", "ipa")}
    for name, value in currents.items():
        if not value > 0:
            raise MeasurementError(f"{table.path}: {name} averages {value * 1e3:.4g} mA, check the supply")
    return {"drive_dbm": dbm(window.available_power()), "pout_dbm": dbm(window.output_power()),
            "idd": currents["idd"], "ipa": currents["ipa"]}


def error_percent(model, reference):
    """Signed error of a model value against a positive reference, in percent of the reference."""
    if not (math.isfinite(model) and math.isfinite(reference) and reference > 0):
        raise MeasurementError(f"no error in percent of {model!r} against {reference!r}")
    return 100.0 * (model - reference) / reference


def error_db(model, reference):
    """Signed difference of two powers in dBm."""
    if not (math.isfinite(model) and math.isfinite(reference)):
        raise MeasurementError(f"no error in dB of {model!r} against {reference!r}")
    return model - reference


def larger_error(errors):
    """The name and signed value of the error of greatest size among those that exist (not None)."""
    found = [(name, value) for name, value in errors.items() if value is not None]
    if not found:
        raise MeasurementError(f"no error to compare among {', '.join(errors)}")
    for name, value in found:
        if not math.isfinite(value):
            raise MeasurementError(f"error {name} is {value}")
    return max(found, key=lambda item: abs(item[1]))


def offset_steps(steps_dbm, reference_dbm, least_db):
    """Refuse fitting steps that do not rise or that lie within least_db of a reference step."""
    steps = np.asarray(steps_dbm, dtype=float)
    reference = np.asarray(reference_dbm, dtype=float)
    if steps.size < 4 or np.any(np.diff(steps) <= 0):
        raise MeasurementError("the fitting steps must rise, and there must be at least four")
    if reference.size == 0:
        raise MeasurementError("no reference steps to keep the fitting steps apart from")
    nearest = np.min(np.abs(steps[:, None] - reference[None, :]), axis=1)
    close = [f"{step:.2f}" for step, distance in zip(steps, nearest) if distance < least_db]
    if close:
        raise MeasurementError(f"fitting steps {', '.join(close)} dBm lie within {least_db} dB of a step of the reference staircase")
    return steps


def within_steps(drive_dbm, steps_dbm, what):
    """Refuse a drive outside the steps that a law was fitted on."""
    if not min(steps_dbm) <= drive_dbm <= max(steps_dbm):
        raise MeasurementError(f"{what} at {drive_dbm:.3f} dBm lies outside the fitted steps ({min(steps_dbm):.2f} to {max(steps_dbm):.2f} dBm)")
    return drive_dbm
