"""Edge timing noise"""

import re
from dataclasses import dataclass

import numpy as np
from scipy.special import sici

from durix import measure, noise, sim

SUPPLIES = ("0", "vdd", "vss", "gnd")
SPAN = 150e-12
LONGEST = 60


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str


def _lines(text):
    """Spice lines with continuations joined, lower case, comments dropped."""
    joined = []
    for raw in text.lower().split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line comes first")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def _element(line):
    """(kind, name, nodes, target) of one element line, or None for sources, controls and models."""
    fields = [field for field in re.split(r"\s+", line) if "=" not in field and not field.startswith("{")]
    name = fields[0]
    if name[0] in "mn":
        if len(fields) < 6:
            raise ValueError(f"device line is too short: {line!r}")
        return "device", name, fields[1:5], fields[5]
    if name[0] in "rc":
        if len(fields) < 3:
            raise ValueError(f"two-terminal line is too short: {line!r}")
        return "branch", name, fields[1:3], None
    if name[0] == "x":
        if len(fields) < 3:
            raise ValueError(f"instance line is too short: {line!r}")
        return "instance", name, fields[1:-1], fields[-1]
    return None


def subcircuits(text):
    """{name: (ports, elements)} of every .subckt in a netlist text."""
    found, current = {}, None
    for line in _lines(text):
        if line.startswith(".subckt"):
            fields = line.split()
            if len(fields) < 2:
                raise ValueError(f"garbled .subckt line: {line!r}")
            current = (fields[1], [field for field in fields[2:] if "=" not in field], [])
        elif line.startswith(".ends"):
            if current is None:
                raise ValueError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not line.startswith("."):
            element = _element(line)
            if element:
                current[2].append(element)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return found


def flatten(body, library):
    """(devices, nets) of a deck body, with every instance of the library's subcircuits expanded.

    Nets inside an instance are named as ngspice names them (xdut.xinner.net). Resistors and
    capacitors count as devices with their two ends as drain and source and no gate.
    """
    devices, nets = [], set()

    def expand(elements, mapping, path):
        for kind, name, nodes, target in elements:
            local = [mapping.get(node, node if not path or node in SUPPLIES else f"{path}.{node}") for node in nodes]
            nets.update(local)
            if kind == "device":
                devices.append(Device(f"{path}.{name}" if path else name, local[0], local[1], local[2]))
            elif kind == "branch":
                devices.append(Device(f"{path}.{name}" if path else name, local[0], "", local[1]))
            else:
                if target not in library:
                    raise ValueError(f"{name} instantiates {target}, which the library lacks")
                ports, inner = library[target]
                if len(ports) != len(local):
                    raise ValueError(f"{name} gives {len(local)} nodes to {target}, which has {len(ports)} ports")
                expand(inner, dict(zip(ports, local)), f"{path}.{name}" if path else name)

    top = [element for element in map(_element, (line for line in _lines(body) if not line.startswith(".")))
           if element]
    expand(top, {}, "")
    return devices, sorted(nets - set(SUPPLIES))


def trace(devices, crossings, target, time, stops, span=SPAN):
    """The chain of switching nets that leads to the crossing of `target` at `time`: [(net, time)], input side first.

    From each net the step goes back to the net, among the gates of the devices that drive it and
    the far ends of their channels, that crossed last within `span` before it. The chain ends at a
    net of `stops`, which is not included.
    """
    if target not in crossings:
        raise ValueError(f"{target} has no crossings")
    drivers = {}
    for device in devices:
        for end, other in ((device.drain, device.source), (device.source, device.drain)):
            drivers.setdefault(end, set()).update({device.gate, other})
    chain, net, moment = [], target, float(time)
    while net not in stops:
        if len(chain) >= LONGEST:
            raise ValueError(f"the chain to {target} runs past {LONGEST} nets without reaching {sorted(stops)}")
        chain.append((net, moment))
        best = None
        for candidate in drivers.get(net, ()):
            if not candidate or candidate in SUPPLIES or candidate == net or candidate not in crossings:
                continue
            times = np.asarray(crossings[candidate], dtype=float)
            earlier = times[(times < moment) & (times > moment - span)]
            if earlier.size and (best is None or earlier.max() > best[1]):
                best = (candidate, float(earlier.max()))
        if best is None:
            raise ValueError(f"{net} switches at {moment * 1e9:.4f} ns with no driver switching in the {span * 1e12:.0f} ps "
                             "before it")
        net, moment = best
    return chain[::-1]


def window_integral(end):
    """Integral of sinc(u)^2 = (sin(pi u) / (pi u))^2 from 0 to end."""
    end = np.asarray(end, dtype=float)
    if np.any(end < 0):
        raise ValueError("the end must not be negative")
    safe = np.where(end > 0, end, 1.0)
    value = sici(2 * np.pi * safe)[0] / np.pi - np.sin(np.pi * safe) ** 2 / (np.pi ** 2 * safe)
    return np.where(end > 0, value, 0.0)


def edge_density(frequency, current, charge_current, window, rate):
    """One-sided density in s^2/Hz, below rate / 2, of the timing error of an edge that repeats at `rate`.

    current is the noise current into the switching node, in A/sqrt(Hz), at the frequencies of a
    .noise run with every node held at the moment the node crosses its threshold. The noise charge
    that the node gathers over `window` before the crossing, divided by the current that charges
    it (the node's capacitance times its slew rate), gives the timing error of one edge. The
    edges sample it once a period, so noise above rate / 2 folds down as white; above the last
    frequency the current is taken as white at its last value.
    """
    frequency = measure._increasing(frequency, "frequency", 2)
    current = measure._series(current, "current", 2)
    charge_current = measure._number(charge_current, "charge current")
    window = measure._number(window, "window")
    rate = measure._number(rate, "rate")
    if current.size != frequency.size:
        raise ValueError(f"{current.size} currents against {frequency.size} frequencies")
    if charge_current == 0 or window <= 0 or rate <= 0:
        raise ValueError("the charge current, window and rate must be non-zero and the last two positive")
    if np.any(current <= 0):
        raise ValueError("a noise current is not positive")
    half = rate / 2
    if not frequency[0] < half < frequency[-1]:
        raise ValueError(f"the frequencies must reach past half the rate, {half:.4g} Hz, on both sides")

    # Weight by the window and the charging current
    timing = current ** 2 * window ** 2 * np.sinc(frequency * window) ** 2 / charge_current ** 2

    # Fold the noise above half the rate
    folded = noise.integral(frequency, timing, half, frequency[-1])
    white = current[-1] ** 2 * window / charge_current ** 2
    folded += white * (0.5 - float(window_integral(frequency[-1] * window)))
    below = frequency < half
    grid = np.append(frequency[below], half)
    direct = np.append(timing[below], noise.on_grid(frequency, timing, [half]))
    return grid, direct + 2 * folded / rate


def gated(density, duty, white):
    """Density of a noise current that flows for a fraction `duty` of every period.

    Slow noise passes as duty^2 of its density, and the white part folds down to
    duty (1 - duty) of its level, so white noise alone comes out at duty times its density.
    """
    density = measure._series(density, "density", 1)
    duty = measure._number(duty, "duty")
    white = measure._number(white, "white level")
    if not 0 <= duty <= 1:
        raise ValueError(f"duty {duty} is outside 0 to 1")
    if np.any(density < 0) or white < 0:
        raise ValueError("a density is negative")
    return duty ** 2 * density + duty * (1 - duty) * white


def on_time(up, down):
    """The longer of the UP and DN pulses, in seconds, as the time both pump currents flow."""
    up, down = measure._number(up, "UP width"), measure._number(down, "DN width")
    if up <= 0 or down <= 0:
        raise ValueError("a pulse width is not positive")
    return max(up, down)


def hold_deck(body, voltages, node, title, levels=(), sweep="dec 5 1k 10g"):
    """The body with every net held at its voltage, and .noise of the current into node's hold."""
    if node not in voltages:
        raise ValueError(f"{node} has no voltage to hold")
    lines = [body.strip()]
    for index, (net, volts) in enumerate(sorted(voltages.items())):
        name = "vsense" if net == node else f"vhold{index}"
        lines.append(f"{name} {net} 0 dc {volts:.6f}")
    lines += ["hcurrent current 0 vsense 1", f".noise v(current) vsupply {sweep} 1"]
    return sim.deck("\n".join(lines), title, levels=levels)
