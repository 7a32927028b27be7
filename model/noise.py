"""Phase-noise and jitter estimate of the locked loop at 900 MHz (an estimate: ngspice devices are silent in
transient, so the ring's noise comes from its impulse sensitivity and .noise at bias points of the cycle)."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import gears, loop_model, measure  # noqa: E402

FREF_HZ = gears.FREF_HZ
KICKS = 22
KICKS_NEEDED = 20
KICK_CHARGE = 1e-15
# 3 + 7/24 periods: 7 and 24 share no factor, so the kicks fall on 22 of 24 evenly spaced phases
KICK_SPACING_PERIODS = 3 + 7 / 24
KICK_GAP_MAX = 0.15
# the ring's starving node and the unit line settle from the operating point within about 40 ns
SETTLE_S = 40e-9
STEPS_PER_PERIOD = 64
BIAS_POINTS = 12
HARMONICS = 4
BAND_HZ = (10e3, 25e6)
RING_NODES = 3
TUNE_STEP_A = 1e-6
# the tuning runs read the ring's frequency over these periods after the settling time
TUNE_WINDOW_PERIODS = (4, 34)
TUNE_AGREEMENT = 0.2
RING_INSTANCE = "xring"
RING_CELL = "dco_ring"
RING_ROTATION = {"a1": "a2", "a2": "a3", "a3": "a1"}
# the devices' slow noise reaches the ring far below the probe frequency's poles, so its transfer is real there
PROBE_HZ = 1e6
# the devices' densities must add up to the total that .noise gives for the node
DEVICE_SUM_TOLERANCE = 0.02


class NoiseError(RuntimeError):
    pass


def code_levels(dco, coarse, medium, fine):
    """Static code sources, each through 1 kohm, as include lines."""
    levels = [("bias_en", 1), ("bypass", 0)]
    levels += [(f"t{i}", int(dco["trim"]) >> i & 1) for i in range(6)]
    levels += [(f"tilt{i}", int(dco["tilt"]) >> i & 1) for i in range(4)]
    levels += [(f"c{i}", int(i < coarse)) for i in range(16)]
    levels += [(f"m{i}", medium >> i & 1) for i in range(6)]
    levels += [(f"f{i}", fine >> i & 1) for i in range(7)]
    lines = []
    for name, value in levels:
        lines.append(f"v{name} {name}_s 0 {{{value}*vdd}}")
        lines.append(f"r{name} {name}_s {name} 1k")
    return "\n".join(lines) + "\n"


def kick_plan(f_nominal):
    """Kick spacing, first kick and run length for one transient of KICKS kicks."""
    period = 1.0 / f_nominal
    spacing = KICK_SPACING_PERIODS * period
    first = SETTLE_S + 6 * period
    stop = first + (KICKS - 0.3) * spacing
    window = tuple(SETTLE_S + n * period for n in TUNE_WINDOW_PERIODS)
    return dict(period=period, spacing=spacing, first=first, stop=stop, t_max=period / STEPS_PER_PERIOD,
                tune_window=window, tune_stop=window[1] + 2 * period)


def isf_inputs(dco, codes, plan):
    text = code_levels(dco, *codes)
    text += (f".param kick_charge={KICK_CHARGE:.4g} kick_first={plan['first']:.6g} "
             f"kick_spacing={plan['spacing']:.6g}\n")
    text += (f".csparam t_stop_isf={plan['stop']:.6g} t_max_isf={plan['t_max']:.4g} "
             f"kick_first_isf={plan['first']:.6g} kick_spacing_isf={plan['spacing']:.6g}\n")
    text += f".csparam t_stop_tune={plan['tune_stop']:.6g} tune_step_isf={TUNE_STEP_A:.4g}\n"
    return text


def kick_shifts(t, a1, plan, charge=KICK_CHARGE):
    """Phases (cycles after a rising edge of a1) and delays per charge (s/C) of each kick.

    A kick's delay is the time from the last rising edge before it to the last one before the next
    kick, less whole periods. The supply still rings slowly after start-up, so the period used is the
    mean of the local periods before the kick and before the next one.
    """
    clean = (t > SETTLE_S) & (t < plan["first"])
    if not np.any(clean):
        raise NoiseError("the kick run has no clean stretch before the first kick")
    level = (np.max(a1[clean]) + np.min(a1[clean])) / 2
    edges = np.asarray(measure.crossings(t, a1, level, "rise"))
    before = edges[(edges > SETTLE_S) & (edges < plan["first"])]
    if before.size < 4:
        raise NoiseError("the ring gave fewer than four periods before the first kick")
    period = float(np.mean(np.diff(before[-4:])))
    if abs(period - plan["period"]) > 0.2 * plan["period"]:
        raise NoiseError(f"the ring runs at {1e-6 / period:.1f} MHz, far from {1e-6 / plan['period']:.1f} MHz")
    phases, delays = [], []
    for k in range(KICKS):
        start = plan["first"] + k * plan["spacing"]
        end = start + plan["spacing"]
        if end > t[-1]:
            break
        pre = edges[edges < start]
        post = edges[(edges > start + 1.2 * period) & (edges < end)]
        if pre.size < 3 or post.size < 2:
            raise NoiseError(f"kick {k} has no edges around it")
        period_before = (pre[-1] - pre[-3]) / 2
        period_after = post[-1] - post[-2]
        # a kick read while the period still moves (start-up, or a slow kick response) is left out
        if abs(period_after - period_before) > 2e-3 * period:
            continue
        local = (period_before + period_after) / 2
        whole = round((post[-1] - pre[-1]) / local)
        delays.append((post[-1] - pre[-1] - whole * local) / charge)
        phases.append(((start + 10e-12 - pre[-1]) / period_before) % 1.0)
    if len(phases) < KICKS_NEEDED:
        raise NoiseError(f"only {len(phases)} kicks could be read, {KICKS_NEEDED} are needed")
    # a ring far enough from the planned frequency puts the kicks on a few phases, and the fit between
    # them means nothing
    ordered = np.sort(phases)
    gap = max(np.max(np.diff(ordered)), 1 - ordered[-1] + ordered[0])
    if gap > KICK_GAP_MAX:
        raise NoiseError(f"the kicks leave {gap:.2f} of the cycle without a reading")
    return np.array(phases), np.array(delays), period


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares periodic fit; returns a function of phase in cycles."""
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    weights, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)

    def evaluate(phase):
        phase = np.asarray(phase, dtype=float)
        total = weights[0] * np.ones_like(phase)
        for n in range(1, harmonics + 1):
            total = total + weights[2 * n - 1] * np.cos(2 * np.pi * n * phase)
            total = total + weights[2 * n] * np.sin(2 * np.pi * n * phase)
        return total
    return evaluate


def bias_levels(t, waves, start, period, points=BIAS_POINTS):
    """Ring node levels at evenly spaced phases of one period from a rising edge of a1."""
    times = start + period * np.arange(points) / points
    return np.array([np.interp(times, t, wave) for wave in waves]).T, np.arange(points) / points


def tuning_gain(up, down, plan, step=TUNE_STEP_A):
    """The ring's gain (Hz/A) from two runs with the control current raised and lowered by step.

    Each run is (t, a1). The frequency is read from rising crossings of a1 at its mid level over the same
    window in both runs, so the slow settling of the supply after start-up cancels in the difference.
    """
    start, end = plan["tune_window"]
    frequencies = []
    for t, a1 in (up, down):
        t, a1 = np.asarray(t, dtype=float), np.asarray(a1, dtype=float)
        if t.size < 2 or t[-1] < end:
            raise NoiseError("a tuning run ends before its window")
        inside = (t > start) & (t < end)
        level = (np.max(a1[inside]) + np.min(a1[inside])) / 2
        edges = np.asarray(measure.crossings(t, a1, level, "rise"))
        edges = edges[(edges > start) & (edges < end)]
        if edges.size < 10:
            raise NoiseError("a tuning run gave fewer than ten periods in its window")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return (frequencies[0] - frequencies[1]) / (2 * step)


def isf_tuning(f0, sensitivity, transfer):
    """The ring's gain (Hz/A) that the sensitivity predicts for a slow change of the control current.

    A current i into a node delays the edges at h·i seconds a second, so the three nodes together move
    the frequency by -f0·3·mean(h·transfer) for each ampere of control current.
    """
    return -f0 * RING_NODES * float(np.mean(np.asarray(sensitivity) * np.asarray(transfer)))


def check_tuning(predicted, measured):
    """Fails unless the gain that the sensitivity predicts lies within TUNE_AGREEMENT of the measured one."""
    if not (np.isfinite(predicted) and np.isfinite(measured) and measured != 0
            and abs(predicted / measured - 1) <= TUNE_AGREEMENT):
        raise NoiseError(f"the sensitivity predicts {predicted / 1e12:.3f} MHz/uA against "
                         f"{measured / 1e12:.3f} MHz/uA from the tuning runs")


def read_transfers(found, points, step=TUNE_STEP_A):
    """Change of the current into a1 for each ampere of extra control current, at each bias point."""
    names = [f"noise_{kind}_{n}" for n in range(points) for kind in ("held", "raised")]
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise NoiseError(f"noise.sp printed no {', '.join(missing[:3])}")
    return np.array([(found[f"noise_raised_{n}"] - found[f"noise_held_{n}"]) / step for n in range(points)])


def noise_inputs(dco, codes, levels, probes=()):
    text = code_levels(dco, *codes)
    text += f".csparam bias_points={len(levels)} tune_step_noise={TUNE_STEP_A:.4g}\n"
    text += f".csparam probes={len(probes)} probe_hz={PROBE_HZ:.4g}\n"
    for n, (a1, a2, a3) in enumerate(levels):
        text += f".csparam a1_{n}={a1:.6g} a2_{n}={a2:.6g} a3_{n}={a3:.6g}\n"
    for k, net in enumerate(probes):
        text += f"iprobe{k} 0 {net} dc 0 ac 0\n"
    return text


def read_spectra(folder, points):
    """Current-noise density into a1 (A^2/Hz) at each bias point, on one frequency grid."""
    grid, spectra = None, []
    for n in range(points):
        path = Path(folder) / f"noise_{n}"
        try:
            frequency, (density,) = measure.read_wrdata(path, 1)
        except (OSError, measure.MeasureError) as error:
            raise NoiseError(f"{path.name}: {error}") from error
        # onoise_spectrum is a density in V/sqrt(Hz) through the 1 V/A sense, so it is squared here
        density = np.asarray(density) ** 2
        if grid is None:
            grid = np.asarray(frequency)
        elif len(frequency) != len(grid) or not np.allclose(frequency, grid):
            raise NoiseError(f"{path.name} has another frequency grid")
        if not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise NoiseError(f"{path.name} holds a density that is not positive")
        spectra.append(density)
    return grid, np.array(spectra)


def density_at(grid, spectra, frequency):
    """Log-log interpolation of each bias point's density at the given frequencies."""
    return np.array([np.exp(np.interp(np.log(frequency), np.log(grid), np.log(row))) for row in spectra])


def log_log_at(grid, densities, frequency):
    """Log-log interpolation of densities[..., grid] at the given frequencies; a density of zero stays zero."""
    grid, frequency = np.log(np.asarray(grid, dtype=float)), np.log(np.asarray(frequency, dtype=float))
    upper = np.clip(np.searchsorted(grid, frequency), 1, grid.size - 1)
    weight = np.clip((frequency - grid[upper - 1]) / (grid[upper] - grid[upper - 1]), 0.0, 1.0)
    logs = np.log(np.maximum(np.asarray(densities, dtype=float), 1e-300))
    values = np.exp((1 - weight) * logs[..., upper - 1] + weight * logs[..., upper])
    return np.where(values <= 1e-290, 0.0, values)


def ring_phase_noise(offsets, f0, sensitivity, grid, spectra, transfer, flicker_correlated=True):
    """Free-running ring L(f) in dBc/Hz (as a power ratio) from ISF and cyclostationary node noise.

    White part: the mean of h^2 S over the cycle at the carrier frequency. Slow part: the excess density
    over the white floor, which is flicker and the white noise of the bias and the DACs that the gate
    lines pass at the offset. Its amplitude at each bias point takes the sign of the control current's
    transfer to a1 there, positive where a pull-up carries the starving current and negative where a
    pull-down does, so one source that feeds both (the bias, a DAC, the control mirror) adds in
    amplitude over the whole cycle. The three nodes have the same waveform shifted by a third of a
    period, so node a1 stands for all of them. The white noise of the nodes adds as power, and the slow
    noise, which the shared sources carry into every node, adds in amplitude (or as power, with
    flicker_correlated false, the bound for noise from each node's own devices).
    """
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != np.shape(sensitivity) or not np.all(np.isfinite(transfer)):
        raise NoiseError("the control transfer does not match the bias points")
    white = density_at(grid, spectra, np.array([f0]))[:, 0]
    white_term = RING_NODES * np.mean(sensitivity ** 2 * white)
    excess = np.sqrt(np.clip(density_at(grid, spectra, offsets) - white[:, None], 0.0, None))
    signed = (sensitivity * np.sign(transfer))[:, None]
    nodes = RING_NODES ** 2 if flicker_correlated else RING_NODES
    flicker_term = nodes * np.mean(signed * excess, axis=0) ** 2
    return f0 ** 2 / (2 * offsets ** 2) * (white_term + flicker_term)


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, by name in file order."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{Path(path).name} holds no binary data")
    header = data[:marker].decode("latin-1").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        if fields["Flags"].strip() != "real":
            raise NoiseError(f"{Path(path).name} is not a real plot")
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{Path(path).name} has a garbled header: {error}") from None
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    rows = [line.split("\t") for line in header[start:]] if start else []
    names = [row[2] for row in rows if len(row) >= 3]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points:
        raise NoiseError(f"{Path(path).name}: {len(names)} names and {len(body)} bytes for {count} vectors "
                         f"of {points} points, truncated or garbled")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{Path(path).name}: nan or inf in the data")
    return names, table.T


def device_keys(names):
    """The instance totals among a noise plot's vectors: onoise_ names that are no other's name plus a
    generator suffix, keyed without the prefix and the leading device letter."""
    onoise = [name for name in names if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    totals = [name for name in onoise if not any(name != other and name.startswith(other + "_") for other in onoise)]
    keys = {}
    for name in totals:
        tokens = name.removeprefix("onoise_").split(".")
        keys[name] = ".".join(tokens[1:]) if len(tokens) > 1 else tokens[0]
    return keys


def read_device_spectra(folder, points, grid, spectra):
    """Each instance's current-noise density into a1 (A^2/Hz) at each bias point, on the total's grid.

    Returns the instance keys and an array [device, point, frequency]. The instances must add up to the
    total of read_spectra at every frequency, so a file that lost or doubled a device does not pass.
    """
    keys, densities = None, []
    for n in range(points):
        path = Path(folder) / f"noise_devices_{n}"
        if not path.is_file():
            raise NoiseError(f"{path.name}: no such file")
        names, table = read_raw(path)
        if "frequency" not in names:
            raise NoiseError(f"{path.name} has no frequency")
        frequency = table[names.index("frequency")]
        if len(frequency) != len(grid) or not np.allclose(frequency, grid):
            raise NoiseError(f"{path.name} has another frequency grid")
        found = device_keys(names)
        if not found:
            raise NoiseError(f"{path.name} holds no instance contributions")
        if keys is None:
            keys = sorted(found.values())
        elif sorted(found.values()) != keys:
            raise NoiseError(f"{path.name} holds other instances than noise_devices_0")
        by_key = {key: table[names.index(name)] ** 2 for name, key in found.items()}
        rows = np.array([by_key[key] for key in keys])
        if np.any(rows < 0) or not np.allclose(rows.sum(axis=0), spectra[n], rtol=DEVICE_SUM_TOLERANCE, atol=0):
            raise NoiseError(f"{path.name}: the instances do not add up to the total of noise_{n}")
        densities.append(rows)
    return keys, np.transpose(np.array(densities), (1, 0, 2))


def read_probes(found, points, count):
    """Current into a1 for a unit current into each probe net, at each bias point: array [point, probe]."""
    names = [f"noise_probe_{n * count + k}" for n in range(points) for k in range(count)]
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise NoiseError(f"noise.sp printed no {', '.join(missing[:3])}")
    return np.array([[found[f"noise_probe_{n * count + k}"] for k in range(count)] for n in range(points)])


def cell_devices(netlist, cell):
    """Ports of one subcircuit and its instances as {name: (nets, model, parameters)}; x lines are taken as
    MOS devices (drain, gate, source, bulk) or two-terminal parts, the model being the last word before the
    parameters."""
    lines = []
    for line in netlist.lower().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    bodies, body = [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            body = [words[2:]]
        elif words[0] == ".ends" and body is not None:
            bodies.append(body)
            body = None
        elif body is not None and not words[0].startswith("."):
            body.append(words)
    if len(bodies) != 1:
        raise NoiseError(f"the netlist defines {cell} {len(bodies)} times")
    ports, devices = bodies[0][0], {}
    for words in bodies[0][1:]:
        plain = [word for word in words[1:] if "=" not in word]
        params = " ".join(sorted(word for word in words[1:] if "=" in word))
        if words[0].startswith("x") and len(plain) >= 2:
            devices[words[0]] = (tuple(plain[:-1]), plain[-1], params)
        elif len(plain) >= 2:
            devices[words[0]] = (tuple(plain[:2]), words[0][0], params)
    return ports, devices


def ring_ports(deck):
    """Top-level net of each port of the ring cell, from its instance line in the deck."""
    for line in deck.splitlines():
        words = line.split("$")[0].lower().split()
        if words and words[0] == RING_INSTANCE and words[-1] == RING_CELL:
            return words[1:-1]
    raise NoiseError(f"the deck has no {RING_INSTANCE} instance of {RING_CELL}")


def ring_nets(netlist, deck):
    """The ring cell's devices and, for each of its nets, the net's name in the deck."""
    ports, devices = cell_devices(netlist, RING_CELL)
    tops = ring_ports(deck)
    if len(ports) != len(tops):
        raise NoiseError(f"{RING_INSTANCE} connects {len(tops)} nets to the {len(ports)} ports of {RING_CELL}")
    names = dict(zip(ports, tops))
    for nets, _, _ in devices.values():
        for net in nets:
            names.setdefault(net, f"{RING_INSTANCE}.{net}")
    return devices, names


def probe_nets(names):
    """Nets of the ring cell that get a probe source; ground takes none."""
    return sorted({top for top in names.values() if top not in ("0", "gnd")})


def image_orbits(devices):
    """For each device of the ring cell, the devices that stand for it at the three ring nodes.

    Turning the ring by one stage maps a1 to a2, a2 to a3 and a3 to a1. A device's noise into a2 at one
    phase is that of its image into a1 a third of a cycle on, so the device's slow noise acts through all
    three images at a1. A device with no ring node, or with no image of the same model and size, stands
    for itself at all three nodes, which is the bound for a device shared by them.
    """
    candidates = {}
    for name, (nets, model, params) in sorted(devices.items()):
        candidates.setdefault((tuple(nets), model), []).append((params, name))
    orbits = {}
    for name, (nets, model, params) in devices.items():
        orbit, current = [name], tuple(nets)
        for _ in range(2):
            current = tuple(RING_ROTATION.get(net, net) for net in current)
            found = [other for size, other in candidates.get((current, model), []) if size == params]
            orbit.append(found[0] if found else None)
        if None in orbit or not any(net in RING_ROTATION for net in nets):
            orbit = [name, name, name]
        orbits[name] = orbit
    return orbits


def device_transfers(keys, devices, names, probes, transfer_in):
    """Signed transfer to a1 of each instance at each bias point, and each instance's images.

    A device of the ring cell passes its channel current from drain to source, so its transfer is that of
    a unit current into its source less one into its drain, each read from the probe of that net. Every
    other instance reaches the ring only as a current at the control port, through sinks that hold their
    current whatever the port's level, so its transfer follows that of the control port.
    """
    nets = probe_nets(names)
    column = {net: k for k, net in enumerate(nets)}
    if probes.shape[1] != len(nets):
        raise NoiseError(f"{probes.shape[1]} probes were read for the {len(nets)} nets of {RING_CELL}")

    def into(net, point):
        top = names[net]
        return 0.0 if top not in column else probes[point, column[top]]

    # a1 is held, so all of a unit current into it must reach its source
    if "a1" not in names or not np.allclose([into("a1", n) for n in range(probes.shape[0])], 1.0, atol=1e-3):
        raise NoiseError("the probe of a1 does not read the unit current it puts in")

    orbits = image_orbits(devices)
    transfers, images = [], []
    prefix = RING_INSTANCE + "."
    for key in keys:
        instance = key[len(prefix):].split(".")[0] if key.startswith(prefix) else None
        if instance is None:
            transfers.append(np.asarray(transfer_in, dtype=float))
            images.append([key] * RING_NODES)
            continue
        if instance not in devices:
            raise NoiseError(f"{key} has no instance in {RING_CELL}")
        terminals = devices[instance][0]
        drain, source = terminals[0], terminals[2] if len(terminals) >= 4 else terminals[1]
        transfers.append(np.array([into(source, n) - into(drain, n) for n in range(probes.shape[0])]))
        images.append([key.replace(prefix + instance, prefix + other, 1) for other in orbits[instance]])
    missing = [image for orbit in images for image in orbit if image not in keys]
    if missing:
        raise NoiseError(f"no noise was read for {missing[0]}")
    return np.array(transfers), [[keys.index(image) for image in orbit] for orbit in images]


def slow_by_device(sensitivity, amplitudes, images):
    """Each device's share of the slow term (s^2/s^2 per Hz, before f0^2/2f^2).

    amplitudes[device, point] is the device's signed amplitude density into a1; images[device] lists the
    devices that stand for it at the three ring nodes. A device's own noise moves the edges coherently over
    the cycle and over the three nodes, so its share is the square of the summed amplitude; independent
    devices add in power.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if amplitudes.ndim != 2 or amplitudes.shape[1] != sensitivity.shape[0] or len(images) != amplitudes.shape[0]:
        raise NoiseError("the device amplitudes do not match the bias points")
    if not np.all(np.isfinite(amplitudes)):
        raise NoiseError("a device amplitude is not a number")
    means = np.mean(sensitivity[None, :] * amplitudes, axis=1)
    return np.array([np.sum(means[list(orbit)]) ** 2 for orbit in images])


def ring_phase_noise_by_device(offsets, f0, sensitivity, grid, spectra, device_spectra, transfers, images):
    """Free-running ring L(f) (power ratio) from ISF and each device's noise into a1, device by device.

    Each device's amplitude density into a1 takes the sign of its transfer at each bias point. The slow part
    is the noise at the offset itself: each device's full density there, coherent over the cycle and over
    the three nodes through its images, and independent devices in power. The white part is the noise near
    the carrier's harmonics, the mean of h^2 S over the cycle at the carrier as in ring_phase_noise, power
    over the three nodes, less each device's own part at zero frequency, which the slow part holds. So a
    device whose white noise reaches every node alike, as the banks' cells do, adds in amplitude at the
    offset, and a node's own device keeps the share it had. Returns the white term, the slow term and each
    device's share of it, all as L(f).
    """
    transfers = np.asarray(transfers, dtype=float)
    device_spectra = np.asarray(device_spectra, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if transfers.shape != device_spectra.shape[:2] or not np.all(np.isfinite(transfers)):
        raise NoiseError("the device transfers do not match the device spectra")
    scale = f0 ** 2 / (2 * offsets ** 2)
    signs = np.where(transfers >= 0, 1.0, -1.0)
    white = density_at(grid, spectra, np.array([f0]))[:, 0]
    carrier = signs * np.sqrt(log_log_at(grid, device_spectra, np.array([f0]))[..., 0])
    own = np.sum(np.mean(sensitivity[None, :] * carrier, axis=1) ** 2)
    white_term = scale * RING_NODES * max(np.mean(sensitivity ** 2 * white) - own, 0.0)
    at = log_log_at(grid, device_spectra, offsets)
    shares = np.array([scale[m] * slow_by_device(sensitivity, signs * np.sqrt(at[..., m]), images)
                       for m in range(offsets.size)]).T
    return white_term, shares.sum(axis=0), shares


def closed_loop(offsets, gain, loop):
    """T = L/(1+L) of the fine gear at the offsets."""
    open_loop = gears.open_loop(offsets, gain, loop["alpha"], loop["rho"], loop["delay"],
                                loop["integral_delay"], loop.get("word_fraction", loop_model.WORD_FRACTION))
    return open_loop / (1 + open_loop)


def tdc_phase_noise(offsets, stage_s, f0):
    """TDC quantisation, white at the reference rate: (2 pi)^2/12 (stage/T_v)^2 / FREF."""
    return np.full_like(offsets, (2 * np.pi) ** 2 / 12 * (stage_s * f0) ** 2 / FREF_HZ)


def dac_phase_noise(offsets, fine_step_hz):
    """Fine-word quantisation held for a reference period: (1/12) (step/f)^2 / FREF sinc^2."""
    return (fine_step_hz / offsets) ** 2 / 12 / FREF_HZ * np.sinc(offsets / FREF_HZ) ** 2


def jitter_s(offsets, ssb, f0):
    """RMS jitter from single-sideband phase noise L(f) (power ratio) over the offsets given."""
    if np.any(np.diff(offsets) <= 0) or np.any(ssb < 0) or not np.all(np.isfinite(ssb)):
        raise NoiseError("phase-noise spectrum is not usable")
    return float(np.sqrt(2 * np.trapezoid(ssb, offsets)) / (2 * np.pi * f0))


def budget(offsets, f0, ring, stage_s, fine_step_hz, gain, loop):
    """Phase noise by source at the output of the locked loop, and the total."""
    transfer = closed_loop(offsets, gain, loop)
    shaped = np.abs(1 - transfer) ** 2
    sources = dict(ring=ring * shaped,
                   tdc=tdc_phase_noise(offsets, stage_s, f0) * np.abs(transfer) ** 2,
                   fine_dac=dac_phase_noise(offsets, fine_step_hz) * shaped)
    sources["total"] = sum(sources.values())
    return sources


def estimate(corner, dco, codes, f_target, stage_ps, gain, loop):
    """Runs isf.sp and noise.sp at the codes and returns the figures and the spectra by source."""
    plan = kick_plan(f_target)
    folder = corner.folder / "isf"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "isf_inputs.sp").write_text(isf_inputs(dco, codes, plan))
    found = corner.run("isf.sp", "isf", minutes=20)
    if found.get("isf_kicks", 0) < KICKS:
        raise NoiseError(f"isf.sp ran fewer than {KICKS} kicks")
    try:
        t, waves = measure.read_wrdata(folder / "isf_wave.txt", 3)
    except (OSError, measure.MeasureError) as error:
        raise NoiseError(f"isf_wave.txt: {error}") from error
    t, waves = np.asarray(t), np.asarray(waves)
    phases, delays, period = kick_shifts(t, waves[0], plan)
    isf = fourier_fit(phases, delays)
    if found.get("isf_tune_runs") != 2:
        raise NoiseError("isf.sp did not finish its two tuning runs")
    try:
        runs = [measure.read_wrdata(folder / name, 1) for name in ("tune_up.txt", "tune_down.txt")]
    except (OSError, measure.MeasureError) as error:
        raise NoiseError(f"tuning run: {error}") from error
    ring_gain = tuning_gain(*[(t_run, wave) for t_run, (wave,) in runs], plan)

    clean = (t > SETTLE_S) & (t < plan["first"])
    level = (np.max(waves[0][clean]) + np.min(waves[0][clean])) / 2
    edges = [e for e in measure.crossings(t, waves[0], level, "rise") if SETTLE_S < e < plan["first"] - period]
    levels, points = bias_levels(t, waves, edges[-1], period)

    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    devices, names = ring_nets(Path(corner.netlist).read_text(), (ROOT / "benches" / "noise.sp").read_text())
    nets = probe_nets(names)
    (folder / "noise_inputs.sp").write_text(noise_inputs(dco, codes, levels, nets))
    found = corner.run("noise.sp", "noise", minutes=20)
    if found.get("noise_points") != len(levels):
        raise NoiseError("noise.sp did not finish every bias point")
    grid, spectra = read_spectra(folder, len(levels))
    transfer = read_transfers(found, len(levels))
    keys, device_spectra = read_device_spectra(folder, len(levels), grid, spectra)
    probes = read_probes(found, len(levels), len(nets))
    transfers, images = device_transfers(keys, devices, names, probes, transfer)

    # the sensitivity and the held-point transfer must predict the ring's measured gain before the
    # estimate built on them is given
    f0 = 1.0 / period
    h = isf(points)
    predicted = isf_tuning(f0, h, transfer)
    check_tuning(predicted, ring_gain)
    offsets = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), 400)
    white, slow, shares = ring_phase_noise_by_device(offsets, f0, h, grid, spectra, device_spectra, transfers,
                                                     images)
    ring = white + slow
    sources = budget(offsets, f0, ring, stage_ps * 1e-12, fine_step_hz(dco, f0), gain, loop)
    write_spectra(corner.folder / "phase_noise.csv", offsets, sources, ring)
    write_shares(corner.folder / "noise_devices.csv", keys, offsets, shares)
    by_node = ring_phase_noise(offsets, f0, h, grid, spectra, transfer)
    node_sources = budget(offsets, f0, by_node, stage_ps * 1e-12, fine_step_hz(dco, f0), gain, loop)

    def at_1mhz(values):
        return float(10 * np.log10(np.interp(1e6, offsets, values)))

    figures = dict(jitter_ps=jitter_s(offsets, sources["total"], f0) * 1e12,
                   jitter_by_node_estimate_ps=jitter_s(offsets, node_sources["total"], f0) * 1e12,
                   jitter_ring_estimate_ps=jitter_s(offsets, sources["ring"], f0) * 1e12,
                   jitter_tdc_estimate_ps=jitter_s(offsets, sources["tdc"], f0) * 1e12,
                   jitter_fine_dac_estimate_ps=jitter_s(offsets, sources["fine_dac"], f0) * 1e12,
                   ring_1mhz_estimate_dbc=at_1mhz(ring), ring_white_1mhz_estimate_dbc=at_1mhz(white),
                   ring_slow_1mhz_estimate_dbc=at_1mhz(slow), ring_by_node_1mhz_estimate_dbc=at_1mhz(by_node),
                   isf_kicks=len(phases), isf_peak_ps_per_fc=float(np.max(np.abs(delays))) * 1e-3,
                   tuning_mhz_per_ua=ring_gain / 1e12, isf_tuning_mhz_per_ua=predicted / 1e12,
                   noise_f0_mhz=f0 / 1e6)
    return figures


def write_shares(path, keys, offsets, shares):
    """Each device's share of the free ring's slow part at 100 kHz, 1 MHz and 10 MHz, largest first."""
    columns = (1e5, 1e6, 1e7)
    at = np.array([[np.interp(f, offsets, row) for f in columns] for row in shares])
    rows = ["device,slow_100khz_dbc,slow_1mhz_dbc,slow_10mhz_dbc"]
    for n in np.argsort(-at[:, 1]):
        rows.append(",".join([keys[n]] + [f"{10 * np.log10(v):.2f}" if v > 0 else "-inf" for v in at[n]]))
    Path(path).write_text("\n".join(rows) + "\n")


def fine_step_hz(dco, frequency):
    table = loop_model.code_table(dco)
    return loop_model.fine_step(dco, table, frequency)


def write_spectra(path, offsets, sources, ring):
    names = ["free_ring"] + list(sources)
    rows = [",".join(["offset_hz"] + [f"{name}_dbc" for name in names])]
    for n, offset in enumerate(offsets):
        values = [ring[n]] + [sources[name][n] for name in sources]
        rows.append(",".join([f"{offset:.6g}"] + [f"{10 * np.log10(v):.3f}" for v in values]))
    Path(path).write_text("\n".join(rows) + "\n")


def plot(csv_path, png_path, run_name):
    """PNG of phase noise by source from a model run's phase_noise.csv."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    lines = Path(csv_path).read_text().splitlines()
    names = lines[0].split(",")[1:]
    data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=90)
    labels = dict(free_ring="ring, free running", ring="ring in the loop", tdc="TDC quantisation",
                  fine_dac="fine-DAC quantisation", total="total in the loop")
    for n, name in enumerate(names):
        key = name.removesuffix("_dbc")
        style = "--" if key == "free_ring" else "-"
        axes.semilogx(data[:, 0], data[:, n + 1], style, label=labels.get(key, key),
                      linewidth=2.5 if key == "total" else 1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 900 MHz by source, an estimate from the model bench\n{run_name}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] != "plot":
        raise SystemExit("usage: noise.py plot PHASE_NOISE_CSV PNG RUN_NAME")
    plot(sys.argv[2], sys.argv[3], sys.argv[4])
