"""Ring impulse sensitivity and cycle noise runs"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durix import edges, measure, noise, sim, tuning

NODES = 8
KICKS = 32
CHARGE = 0.2e-15
KICK_WIDTH = 1e-12
SPACING = 3.618
QUIET = 3
SETTLE = 6e-9
STEP = 1e-12
PRESET_STEP = 2e-12
RECOVERY = 1.5
POINTS = 32
SCALE = 1e15
NOISE_SWEEP = "dec 5 1k 10g"
GENERATORS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")
RESIDUAL = 50e-15

# Device groups of the ring, by instance path
GROUPS = {"stages": "xring.xstage", "banks": "xring.xbank", "vtoi": "xring.xvtoi"}

# The taps, phase buffers and dummy loads reach the ring nodes only through gate current, whose
# derivative BSIM-CMG gives implausibly large at some frozen points, so their noise is left out.
LOADS = ("xring.xtap", "xring.xph", "xring.nload")

# Instances of the ring core in ring.sp
CORE = [("ring_stage", f"xring.xstage{stage}") for stage in range(1, 5)] + [("vtoi", "xring.xvtoi")]


def static_sources(band, vtune, ac=False):
    """VTUNE and band-bit source texts that hold one band and one control voltage."""
    tune = f"dc {vtune:.6f}" + (" ac 1" if ac else "")
    return tune, ["{vdd}" if bit < band else "0" for bit in range(tuning.BITS)]


def kick_times(period):
    """Kick times: QUIET cycles after the settling time, then one every SPACING cycles."""
    return SETTLE + QUIET * period + np.arange(KICKS) * SPACING * period


def kick_source(times):
    """A current source that puts CHARGE into ring node n0 at each time, as a triangle 2 x KICK_WIDTH wide."""
    peak = CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    return "ikick 0 xring.n0 pwl(" + " ".join(points) + ")"


def supply_devices(library, cell, path):
    """Devices of `cell` with a channel end on its VDD port, as ngspice names them in the instance at `path`."""
    if cell not in library:
        raise ValueError(f"the library lacks {cell}")
    ports, elements = library[cell]
    if "vdd" not in ports:
        raise ValueError(f"{cell} has no VDD port")
    found = [f"{name[0]}.{path}.{name}" for kind, name, nodes, _ in elements
             if kind == "device" and "vdd" in (nodes[0], nodes[2])]
    if not found:
        raise ValueError(f"{cell} has no device on VDD")
    return found


def core_sources():
    """Supply devices of the ring core, read from the cells under test: the stages' starving sources and the V-to-I's."""
    library = edges.subcircuits(Path(sim.environment("SIGNOFF_NETLIST")).read_text())
    return [device for cell, path in CORE for device in supply_devices(library, cell, path)]


def kick_run(band, vtune, period, step=STEP, stem="kicks"):
    """One transient of bias and ring at a fixed band and VTUNE with charge kicks on n0.

    The run starts from the operating point with one ring pair held, not with uic, because
    from uic the period at ss drifted by 0.8 ps over 20 ns while the bias and V-to-I settled,
    and the fit took the drift for kicks.

    Returns the kick times and the run's vectors: every ring node, the ring's supply current
    through a meter, and the drain current of each ring-core supply device.
    """
    times = kick_times(period)
    stop = times[-1] + 3 * period
    tune, bands = static_sources(band, vtune)
    currents = [f"@{device}[ids]" for device in core_sources()]
    lines = tuning.fixture(tune, bands, supply="vddring") + [
        "vmeter vdd vddring 0",
        kick_source(times),
        ".ic v(xring.n0)=0 v(xring.n4)={vdd}",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
    ]
    vectors = [f"v(xring.n{node})" for node in range(NODES)] + ["i(vmeter)"] + currents
    lines.append(".save " + " ".join(vectors))
    text = sim.deck("\n".join(lines), "Ring impulse sensitivity", levels=["ring.sp"])
    return times, sim.run(text, stem, vectors)


def cycle(time, nodes, vdd, first_kick, period, points=POINTS):
    """The last whole cycle before the first kick: its start, each node's lag and the node voltages at `points` times.

    The cycle starts at a rising crossing of n0 at VDD/2. lags[k] is the fraction of a period
    by which node k follows n0, and voltages[j, k] the voltage of node k at j / points of the
    cycle.
    """
    edges = measure.crossings(time, nodes[0], vdd / 2, "rise")
    edges = edges[edges < first_kick - period]
    if edges.size < 2:
        raise sim.SimulationError("no whole cycle of n0 before the first kick")
    start = edges[-1]

    # Measure each node's lag behind n0
    lags = []
    for volts in nodes:
        rises = measure.crossings(time, volts, vdd / 2, "rise")
        rises = rises[rises >= start]
        if not rises.size:
            raise sim.SimulationError("a ring node does not rise after the reference edge")
        lags.append(((rises[0] - start) / period) % 1.0)

    # Freeze every node at evenly spread times in the cycle
    at = start + np.arange(points) / points * period
    voltages = np.array([[np.interp(moment, time, volts) for volts in nodes] for moment in at])
    return start, np.array(lags), voltages


def frozen_deck(band, vtune, voltages, weights):
    """Bias and ring with every ring node held, and an output that sums the nodes' currents by weight.

    The output is sum_k weights[k] i_k over 1 A, with i_k the current that node k injects
    into its holding source.
    """
    tune, bands = static_sources(band, vtune, ac=True)
    lines = tuning.fixture(tune, bands)
    for node, (volts, weight) in enumerate(zip(voltages, weights)):
        top = "phase" if node == 0 else f"sum{node}"
        bottom = "0" if node == NODES - 1 else f"sum{node + 1}"
        lines += [f"vhold{node} xring.n{node} 0 dc {volts:.6f}",
                  f"hsense{node} sense{node} 0 vhold{node} 1",
                  f"eweight{node} {top} {bottom} sense{node} 0 {weight:.6e}"]
    lines.append(f".noise v(phase) vtune {NOISE_SWEEP} 1")
    return sim.deck("\n".join(lines), "Ring noise at a frozen point of its cycle", levels=["ring.sp"])


def run_noise(text, stem, minutes=sim.MINUTES, before=()):
    """Run a .noise deck and return its spectral densities, every device and generator included.

    Control lines in `before` run ahead of the analysis, and their output stays in the log.
    """
    where = sim.folder()
    data = where / f"{stem}.dat"
    data.unlink(missing_ok=True)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", *before, "run",
               "setplot noise1", f"wrdata {data.name} all", ".endc"]
    text = text.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n")
    (where / f"{stem}.sp").write_text(text)
    log, code, cpu = sim.ngspice(where, stem, minutes)
    sim.CPU[stem] = sim.CPU.get(stem, 0.0) + cpu
    if code is None:
        raise sim.SimulationError(f"{stem}: ngspice ran over {minutes} minutes")

    # Pass a singular matrix only where gmin stepping went on to solve the operating point
    trouble = [line for line in log.split("\n") if sim.FAILURES.search(line)
               and not ("singular matrix" in line and "stepping completed" in log)]
    if code or trouble or not data.is_file():
        reason = trouble[0].strip() if trouble else f"exit {code}"
        raise sim.SimulationError(f"{stem}: {reason}; see {where / stem}.log")
    return read_columns(data)


def read_columns(path):
    """(names, table) of a wrdata file, keeping repeated names, which sim.read would merge."""
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    table = np.loadtxt(lines[1:], ndmin=2)
    if not names or table.shape[0] == 0 or table.shape[1] != len(names):
        raise sim.SimulationError(f"{path}: {table.shape[1]} columns under {len(names)} names")
    return names, table


def device_noise(names, table):
    """(frequency, {device: (total, flicker, gate)}) in output units per root hertz, from a .noise run.

    total adds every generator of the device but its gate-current shot noise, and gate holds
    that shot noise, which BSIM-CMG gives implausibly large (micro-amperes per root hertz) at
    some frozen points where a device has no drain-source voltage. The generators must add
    in power to each device's total, and the devices to the output noise, within 1 %.
    """
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(table[:, index])
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise sim.SimulationError("the noise data holds no frequency or no onoise_spectrum")
    frequency = columns["frequency"][0]

    # Sort each device's generators
    devices = {}
    for name, values in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device, _, generator = name[len("onoise_"):].rpartition("_")
        if generator not in GENERATORS or f"onoise_{device}" not in columns:
            continue
        entry = devices.setdefault(device, {key: np.zeros(frequency.size) for key in ("total", "flicker", "gate")})
        power = np.sum([column ** 2 for column in values], axis=0)
        entry["gate" if generator.startswith("ig") else "total"] += power
        if generator == "1overf":
            entry["flicker"] = power
    if not devices:
        raise sim.SimulationError("the noise data holds no device contributions")

    # Check the sums against ngspice's own totals
    for device, entry in devices.items():
        stated = columns[f"onoise_{device}"][0] ** 2
        if np.max(np.abs(entry["total"] + entry["gate"] - stated) / np.maximum(stated, 1e-300)) > 0.01:
            raise sim.SimulationError(f"the generators of {device} do not add up to its noise")
    output = columns["onoise_spectrum"][0] ** 2
    summed = np.sum([columns[f"onoise_{device}"][0] ** 2 for device in devices], axis=0)
    if np.max(np.abs(summed / output - 1)) > 0.01:
        raise sim.SimulationError("the devices' noise does not add up to the output noise")
    return frequency, {device: (np.sqrt(entry["total"]), np.sqrt(entry["flicker"]), np.sqrt(entry["gate"]))
                       for device, entry in devices.items()}


def group(device):
    """Ring group of a device in the frozen runs: a key of GROUPS, loads, bias, or bench."""
    for name, prefix in GROUPS.items():
        if prefix in device:
            return name
    if any(prefix in device for prefix in LOADS):
        return "loads"
    return "bias" if "xbias." in device else "bench"


def supply_power(data, vdd, start):
    """(ring level, ring core) mean power in watts after `start`: the meter, and the stages' and vtoi's supply devices."""
    time = data["time"]
    total = measure.power(time, -data["i(vmeter)"], vdd, start, time[-1])
    core = sum(measure.power(time, data[name], vdd, start, time[-1]) for name in data if name.startswith("@"))
    return total, core


def frozen_noise(band, vtune, isf, lags, voltages, carrier_hz):
    """Noise of every device at each frozen point: (frequency, devices, baseband[j, d, k], carrier[j, d]).

    Both are weighted by each node's impulse sensitivity, in (rad/s)/sqrt(Hz) and (rad/s)^2/Hz.
    """
    devices, baseband, carrier, frequency = None, [], [], None
    points = voltages.shape[0]
    for point in range(points):
        weights = noise.periodic(isf.phase, isf.value, point / points - lags) / SCALE
        text = frozen_deck(band, vtune, voltages[point], weights)
        frequency, table = device_noise(*run_noise(text, f"frozen{point}"))
        if devices is None:
            devices = sorted(table)
            near = int(np.argmin(np.abs(np.log(frequency / carrier_hz))))
        if sorted(table) != devices:
            raise sim.SimulationError(f"frozen point {point} lists other devices than the first")
        total = np.array([table[device][0] for device in devices]) * SCALE
        flicker = np.array([table[device][1] for device in devices]) * SCALE
        baseband.append(total)
        carrier.append(np.maximum(total[:, near] ** 2 - flicker[:, near] ** 2, 0.0))
        print(f"frozen point {point + 1} of {points}: output {np.sqrt(np.sum(total[:, near] ** 2)):.4g} (rad/s)/sqrt(Hz) "
              f"at {frequency[near] / 1e9:.2f} GHz", flush=True)
    return frequency, devices, np.array(baseband), np.array(carrier)


@dataclass
class RingRun:
    """The ring at its operating point: tuning, impulse sensitivity, power and the frozen noise runs."""
    band: int
    vtune: float
    kvco: float
    isf: noise.Sensitivity
    power: float
    core_power: float
    frequency: np.ndarray
    devices: list
    baseband: np.ndarray
    carrier: np.ndarray

    @property
    def carrier_hz(self):
        return 1 / self.isf.period

    def chosen(self, groups):
        """Indices of the devices whose group is in `groups`."""
        return [index for index, device in enumerate(self.devices) if group(device) in groups]

    def psd(self, groups):
        """(S_phi, folded part, offset part) of the free-running ring from the devices in `groups`."""
        chosen = self.chosen(groups)
        if not chosen:
            raise sim.SimulationError(f"no device of the frozen runs is in {', '.join(groups)}")
        return noise.oscillator_psd(self.frequency, self.baseband[:, chosen], self.carrier[:, chosen])


def ring_run(target_ghz, vdd, preset_step=PRESET_STEP):
    """Tune the ring to target_ghz, kick it for its impulse sensitivity and run .noise over its cycle.

    preset_step is the maximum time step of the tuning runs, which read only frequencies.
    """

    # Find the band and VTUNE for the target and the gain there
    band, vtune, kvco = tuning.operating_point(target_ghz, step=preset_step)
    print(f"band {band}, VTUNE {vtune:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V at the operating point", flush=True)

    # Kick n0 and fit the impulse sensitivity
    print(f"kick run: {KICKS} kicks of {CHARGE * 1e15:.2f} fC on n0, {STEP * 1e12:.1f} ps step", flush=True)
    kicks, data = kick_run(band, vtune, 1 / (target_ghz * 1e9))

    # Drop the repeated time points that ngspice writes at source breakpoints
    kept = np.concatenate([[True], np.diff(data["time"]) > 0])
    data = {name: values[kept] for name, values in data.items()}
    time, nodes = data["time"], [data[f"v(xring.n{node})"] for node in range(NODES)]
    edges = measure.crossings(time, nodes[0], vdd / 2, "rise")
    edges = edges[edges > SETTLE]
    isf = noise.isf_from_edges(edges, kicks, CHARGE, RECOVERY)
    carrier_hz = 1 / isf.period
    print(f"period {isf.period * 1e12:.3f} ps ({carrier_hz / 1e9:.4f} GHz), fit residual {isf.residual * 1e15:.1f} fs",
          flush=True)
    print("kick  phase  sensitivity rad/fC", flush=True)
    for index in np.argsort(isf.phase):
        print(f"{index:4d}  {isf.phase[index]:.3f}  {isf.value[index] * 1e-15:+.4f}", flush=True)
    print(f"sensitivity mean {np.mean(isf.value) * 1e-15:+.4f} rad/fC, rms {np.sqrt(np.mean(isf.value ** 2)) * 1e-15:.4f} "
          f"rad/fC over the kicks", flush=True)
    if isf.residual > RESIDUAL:
        raise sim.SimulationError(f"the edges fit the kicks to {isf.residual * 1e15:.0f} fs rms, over "
                                  f"{RESIDUAL * 1e15:.0f} fs: the period is not steady")
    if abs(carrier_hz / (target_ghz * 1e9) - 1) > 0.01:
        raise sim.SimulationError(f"the kick run ran at {carrier_hz / 1e9:.4f} GHz, not within 1 % of {target_ghz} GHz")

    # Power of the ring level and of its core
    total, core = supply_power(data, vdd, SETTLE)
    print(f"ring level {total * 1e3:.3f} mW, of which stages and vtoi {core * 1e3:.3f} mW", flush=True)

    # Freeze the cycle before the first kick and run .noise at each point
    start, lags, voltages = cycle(time, nodes, vdd, kicks[0], isf.period)
    print("node lags behind n0 in periods: " + " ".join(f"{lag:.3f}" for lag in lags), flush=True)
    frequency, devices, baseband, carrier = frozen_noise(band, vtune, isf, lags, voltages, carrier_hz)
    return RingRun(band, vtune, kvco, isf, total, core, frequency, devices, baseband, carrier)
