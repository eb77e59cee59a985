"""Ring impulse sensitivity and cycle noise runs"""

import subprocess

import numpy as np

from durix import measure, sim, tuning

NODES = 8
KICKS = 32
CHARGE = 0.2e-15
KICK_WIDTH = 1e-12
SPACING = 3.618
QUIET = 3
SETTLE = 6e-9
STEP = 1e-12
RECOVERY = 1.5
POINTS = 32
SCALE = 1e15
NOISE_SWEEP = "dec 5 1k 10g"
GENERATORS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")

# Supply devices of the ring core: each stage's starving source and every PMOS of vtoi on VDD
STAGE_SOURCES = [f"n.xring.xstage{stage}.nm1" for stage in range(1, 5)]
VTOI_SOURCES = [f"n.xring.xvtoi.nm{index}" for index in
                (1, 2, 3, 8, 9, 10, 11, 12, 15, 18, 21, 24, 27, 59)]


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
    currents = [f"@{device}[ids]" for device in STAGE_SOURCES + VTOI_SOURCES]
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


def run_noise(text, stem, minutes=10):
    """Run a .noise deck and return its spectral densities, every device and generator included."""
    where = sim.folder()
    data = where / f"{stem}.dat"
    data.unlink(missing_ok=True)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
               "setplot noise1", f"wrdata {data.name} all", ".endc"]
    text = text.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n")
    (where / f"{stem}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=where, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise sim.SimulationError(f"{stem}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (where / f"{stem}.log").write_text(log)
    # Pass a singular matrix only where gmin stepping went on to solve the operating point
    trouble = [line for line in log.split("\n") if sim.FAILURES.search(line)
               and not ("singular matrix" in line and "stepping completed" in log)]
    if done.returncode or trouble or not data.is_file():
        reason = trouble[0].strip() if trouble else f"exit {done.returncode}"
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
