"""Threshold mismatch on SPICE netlists"""

import re

import numpy as np

# One sigma of threshold mismatch for a single fin, in volts
SIGMA_ONE_FIN = 0.015
DEVICE_MODEL = re.compile(r"^[np]mos_\w+$", re.I)


def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined and comments and blanks dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in the text, names in lower case.

    A name defined twice keeps its first definition, as ngspice does.
    """
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise ValueError("a .subckt line has no name")
            current = (words[1].lower(), words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            name, ports, body = current
            found.setdefault(name, (ports, body))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def is_device(words):
    return words[0][0] in "MmNn" and len(words) >= 6 and DEVICE_MODEL.match(words[5]) is not None


def fins(words):
    """The device's nfin, which must be a positive whole number."""
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            try:
                count = int(value)
            except ValueError:
                raise ValueError(f"{words[0]}: nfin={value} is not a whole number") from None
            if count < 1:
                raise ValueError(f"{words[0]}: nfin={count}")
            return count
    raise ValueError(f"{words[0]} has no nfin")


class Sampler:
    """Walks a netlist's hierarchy and gives every device instance a threshold shift of its own.

    Each instance of a subcircuit becomes a copy named after its path, so that devices in
    different instances of one cell draw different shifts. Shifts are drawn in the order of
    the netlist, so one seed always gives every device the same value.
    """

    def __init__(self, library, seed, sigma=SIGMA_ONE_FIN, only=None):
        self.library = library
        self.sigma = sigma
        self.only = None if only is None else re.compile(only, re.I)
        self.random = None if seed is None else np.random.default_rng(seed)
        self.copies = []
        self.shifts = {}

    def shift(self, path, fin_count):
        """Threshold shift in volts: positive raises the device's |Vth|."""
        value = 0.0 if self.random is None else float(self.random.normal(0.0, self.sigma / np.sqrt(fin_count)))

        # Draw even for a device left out, so that the others keep their values
        if self.only is not None and not self.only.search(path):
            value = 0.0
        self.shifts[path] = (value, fin_count)
        return value

    def body(self, lines, prefix):
        """The lines with each device given its shift and each subcircuit call pointed at its own copy."""
        result = []
        for line in lines:
            words = line.split()
            if is_device(words):
                # BSIM-CMG's delvtrand lowers |Vth| when positive, so it takes the shift negated
                value = self.shift(prefix + words[0].lower(), fins(words))
                words = [word for word in words if not word.lower().startswith("delvtrand=")]
                result.append(" ".join(words + [f"delvtrand={-value:.6e}"]))
            elif words[0][0] in "Xx":
                cell = self.call(words, prefix)
                result.append(" ".join(words[:-1] + [cell]))
            else:
                result.append(line)
        return result

    def call(self, words, prefix):
        cell = next((word for word in reversed(words[1:]) if "=" not in word), "").lower()
        if cell not in self.library:
            raise ValueError(f"{prefix}{words[0]} calls {cell}, which the netlist does not define")
        if "=" in words[-1]:
            raise ValueError(f"{prefix}{words[0]} passes parameters, which this sampler does not copy")
        path = prefix + words[0].lower()
        name = f"{cell}__{path.replace('.', '_')}"
        ports, lines = self.library[cell]
        body = self.body(lines, path + ".")
        self.copies.append("\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]))
        return name


def vary(library, top_lines, seed, sigma=SIGMA_ONE_FIN, only=None):
    """(text, shifts): the top lines with every device varied, preceded by the copies they call.

    shifts maps each device's path to (shift in volts, fins). A seed of None gives every device 0 V,
    and a pattern in `only` varies just the devices whose path it matches.
    """
    sampler = Sampler(library, seed, sigma, only)
    top = sampler.body(logical_lines("\n".join(top_lines)), "")
    return "\n".join(sampler.copies + top), sampler.shifts
