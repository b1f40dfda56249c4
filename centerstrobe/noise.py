"""Noise sources of the loop at one corner"""

import os
import re
from dataclasses import dataclass, field

import numpy as np

from centerstrobe import blocks, lock, oscillator, spice, waves

BOLTZMANN = 1.380649e-23
POINTS = 12
OFFSETS = np.logspace(3, 9, 61)
BASEBAND = "dec 5 1e3 1e10"
CORE_BASEBAND = "dec 5 1e3 1e9"
CARRIER_SPAN = 0.02

# noise generators that count as bias and tail rather than as the oscillator's own
BIAS_DEVICES = re.compile(r"^[a-z]\.(xbias\.|x(vco|pump)_diode\.|"
                          r"xcore\.x(diode|boost_\w+|tail_diode|tail|source|replica|rtop|rbottom)\.)")

# gate transitions from each pin to the detector or the clock tree, and their node estimate
EDGES = {"reference": 4 + 3, "feedback": 3 + 6 + 4 + 3, "output": 4}
NODE_CAPACITANCE = 10e-15
EXCESS_NOISE = 2.0


class NoiseError(ValueError):
    """A noise run or its inputs from which no spectrum can be read."""


@dataclass
class NoiseSources:
    """One-sided spectra of each noise source at its injection points, on the offsets in frequency.

    Injections: vco (free-running phase at the output, rad^2/Hz), pump (current into vctl, A^2/Hz),
    reference (phase at the reference input, rad^2/Hz) and output (phase added after the loop,
    rad^2/Hz). The filter's resistors are given by resistor_psd (4kT, V^2/Hz per Ohm), because
    their values belong to the loop."""

    frequency: np.ndarray
    spectra: dict
    resistor_psd: float
    corner: str = ""
    figures: dict = field(default_factory=dict)
    cpu_s: float = 0.0

    def names(self):
        return [*self.spectra, "filter"]

    def psd(self, name, injection, frequency):
        """Spectrum of one source at one injection point, interpolated on log scales."""
        if name not in self.spectra or injection not in self.spectra[name]:
            raise NoiseError(f"no spectrum of {name} at {injection}")
        values = np.asarray(self.spectra[name][injection], dtype=float)
        if values.shape != np.shape(self.frequency) or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"the spectrum of {name} at {injection} is garbled")
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise NoiseError(f"the spectrum of {name} covers only {self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        logs = np.log(np.maximum(values, 1e-300))
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), logs))


def processor_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def loglog(frequency, values, offsets):
    """values (last axis on frequency) interpolated on log scales at offsets, which the sweep must cover."""
    frequency = np.asarray(frequency, dtype=float)
    if (frequency.size < 2 or np.min(offsets) < frequency[0] * (1 - 1e-9)
            or np.max(offsets) > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"a sweep of {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the offsets")
    logs = np.log(np.maximum(values, 1e-300))
    return np.exp(np.apply_along_axis(lambda row: np.interp(np.log(offsets), np.log(frequency), row), -1, logs))


def cycle_levels(time, plus, minus, points, cycles=8):
    """Mean tank voltages at points phases over the last cycles, phase 0 at a rising differential crossing."""
    edges = waves.differential_crossings(time, plus, minus, "rise")
    if edges.size < cycles + 1:
        raise NoiseError(f"{edges.size} rising crossings are too few for {cycles} cycles")
    edges = edges[-cycles - 1:]
    phases = np.arange(points) / points
    levels = np.zeros((2, points))
    for start, stop in zip(edges[:-1], edges[1:]):
        moments = start + phases * (stop - start)
        levels += [np.interp(moments, time, plus), np.interp(moments, time, minus)]
    return phases, levels / cycles


def quiet_stretch(path, before):
    """Time, tank_p and tank_n from a transient's table, up to before."""
    data = spice.table(path, ["time", "v(tank_p)", "v(tank_n)"])
    kept = data["time"] < before
    return data["time"][kept], data["v(tank_p)"][kept], data["v(tank_n)"][kept]


def device_names(display):
    """Device-level output noise vectors listed by display, without their generators' components."""
    names = set(re.findall(r"^\s*onoise_([a-z]\.[\w.]+):", display, re.MULTILINE | re.IGNORECASE))
    devices = sorted(name for name in names if not any(name.startswith(other + "_") for other in names))
    if not devices:
        raise NoiseError("the noise run listed no device contributions")
    return devices


def analyses(corner, name, body, jobs):
    """Noise analyses of one deck, each job being (setup lines, output, sweep).

    Returns the device names and, for each job, the frequency, the squared total and the squared
    spectrum of each device ([device, frequency], A^2/Hz for an output sensed by a 1 Ohm source)."""
    probe = spice.run(corner, f"{name}_devices", body + spice.control(
        f"noise {jobs[0][1]} vsense_input lin 2 1e6 2e6 1", "setplot noise1", "display"))
    devices = device_names(probe)
    vectors = " ".join(f"onoise_{device}" for device in devices)

    # every noise analysis leaves a spectrum plot and an integrated plot
    lines, tables = [], []
    for index, (setup, output, sweep) in enumerate(jobs):
        table = corner.folder / f"{name}_{index}.txt"
        lines += [*setup, f"noise {output} vsense_input {sweep} 1", f"setplot noise{2 * index + 1}",
                  f"wrdata {table} onoise_spectrum {vectors}"]
        tables.append(table)
    log = spice.run(corner, name, body + spice.control(*lines))
    if "Using SPARSE" not in log:
        raise NoiseError(f"{name} did not run on the default sparse solver, and KLU breaks .noise")

    results = []
    for table in tables:
        data = spice.table(table, ["frequency", "total", *devices])
        results.append((data["frequency"], data["total"] ** 2, np.array([data[device] ** 2 for device in devices])))
    return devices, results


def sense_lines(levels):
    """Sources that hold the tank nodes and 1 Ohm transresistances that read their currents."""
    return [
        "",
        "* tank held at one point of the cycle",
        f"vhold_p tank_p 0 {levels[0]:.6f}",
        f"vhold_n tank_n 0 {levels[1]:.6f}",
        "hsense_p sense_p 0 vhold_p 1",
        "hsense_n sense_n 0 vhold_n 1",
        "vsense_input sense_input 0 0 ac 1",
        "rsense_input sense_input 0 1k",
    ]


def frozen_core(band, volts, levels):
    """Bias, core, bank and buffer with the tank held, the tune pin driven and the varactor gates summed.

    The coil is left out, because it would short the two held tank nodes at DC."""
    text = oscillator.netlist(band, f"vtune_drive vtune 0 {volts:.6f}", kick=False)
    coil = "xcoil tank_p tank_n 0 coil\n"
    if coil not in text:
        raise NoiseError("the oscillator bench no longer places the coil as xcoil")
    lines = sense_lines(levels) + ["bgate_sum gate_sum 0 v=v(xcore.gate_p)+v(xcore.gate_n)"]
    return text.replace(coil, "") + "\n".join(lines) + "\n"


def carrier_sweep(frequency):
    return f"lin 2 {frequency * (1 - CARRIER_SPAN / 2):.6e} {frequency * (1 + CARRIER_SPAN / 2):.6e}"


def side_products(plus, minus, difference):
    """x*y from |x|^2, |y|^2 and |x - y|^2."""
    return (plus + minus - difference) / 2


def signed_sides(plus, minus, product):
    """Real currents x and y into the two sides, taking the larger side's sign as fixed over the cycle.

    plus, minus and product are arrays [point, device, frequency]. A device's transfer into a held
    node is a current division, so its sign does not change along the cycle."""
    main_plus = plus.sum(axis=(0, 2)) >= minus.sum(axis=(0, 2))
    main = np.where(main_plus[None, :, None], plus, minus)
    other = np.where(main_plus[None, :, None], minus, plus)
    first = np.sqrt(main)
    tiny = first <= 1e-6 * np.max(first, axis=0, keepdims=True)
    second = np.where(tiny, np.sqrt(other), product / np.where(tiny, 1.0, first))
    x = np.where(main_plus[None, :, None], first, second)
    y = np.where(main_plus[None, :, None], second, first)
    return x, y


def frequency_noise(isf_plus, isf_minus, carrier, baseband, static=None):
    """White and baseband frequency noise (Hz^2/Hz) of each device, [device] and [device, frequency].

    isf_plus and isf_minus are the phase sensitivities (cycles per coulomb) of the two tank nodes
    at each point. carrier and baseband are (|x|^2, |y|^2, x*y) arrays, [point, device] at the
    carrier and [point, device, frequency] at baseband. The white part is the cycle mean of the
    weighted noise at the carrier. The baseband part is the square of the cycle mean of the signed
    weighted noise, which carries flicker noise up through the mean of the sensitivity. static
    (Hz/A), where given, replaces the cycle mean of the common-mode sensitivity."""
    a = isf_plus[:, None]
    b = isf_minus[:, None]
    plus, minus, product = carrier
    white = np.mean(a ** 2 * plus + b ** 2 * minus + 2 * a * b * product, axis=0)

    # split each device's current into common and differential parts
    x, y = signed_sides(*baseband)
    common = (a + b) / 2
    if static is not None:
        common = common - np.mean(common) + static
    mean = np.mean(common[..., None] * (x + y) + ((a - b) / 2)[..., None] * (x - y), axis=0)
    return np.maximum(white, 0), mean ** 2


def gated(frequency, psd, duty, reference):
    """Spectrum at low offsets of a noise current that flows for duty of each reference period.

    The square gate has harmonics of duty*sinc(k*duty), and each folds the noise at k times the
    reference down to the offset. psd is on frequency and is held at its last value above it."""
    harmonics = np.arange(1, int(np.ceil(6 / duty)) + 1)
    weights = (duty * np.sinc(harmonics * duty)) ** 2
    folded = np.array([np.interp(k * reference, frequency, psd) for k in harmonics])
    return duty ** 2 * psd + 2 * np.sum(weights * folded)


def isf_pair(isf, phases):
    """Sensitivities of tank_p and tank_n at each phase, the second by the core's symmetry."""
    plus = np.asarray(isf(phases), dtype=float)
    minus = np.asarray(isf(np.asarray(phases) + 0.5), dtype=float)
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))) or not np.any(plus):
        raise NoiseError("the tank's phase sensitivity is missing or not finite")
    return plus, minus


@dataclass
class CoreNoise:
    """Each device's share of the core's noise, rows by device and columns on frequency.

    white and baseband are frequency noise (Hz^2/Hz), gates the noise of the sum of the varactor
    gate voltages (V^2/Hz)."""

    devices: list
    frequency: np.ndarray
    white: np.ndarray
    baseband: np.ndarray
    gates: np.ndarray


def core_noise(corner, band, volts, phases, levels, isf, carrier, static):
    """Noise of the core's devices with the tank held at each point's voltages.

    Each device's noise current into the held nodes is weighted by the tank's phase sensitivity at
    that point. Its baseband sweeps end at the highest offset, where the pump's must go on, because
    the pump's noise folds down from harmonics of the reference."""
    body = frozen_core(band, volts, levels[:, 0])

    # reach each operating point by source stepping
    # Newton's first run fails at every held point, and the default dynamic gmin stepping then takes
    # about 900 iterations each time, three times the cost of the noise sweeps of all 73 analyses.
    body += ".option gminsteps=0\n"
    jobs = []
    for index in range(phases.size):
        setup = [f"alter vhold_p dc={levels[0, index]:.6f}", f"alter vhold_n dc={levels[1, index]:.6f}"]
        for output in ("v(sense_p)", "v(sense_n)", "v(sense_p,sense_n)"):
            jobs += [(setup, output, carrier_sweep(carrier)), ([], output, CORE_BASEBAND)]
            setup = []

    # varactor gates with the tank at its common level
    common = float(np.mean(levels))
    jobs.append(([f"alter vhold_p dc={common:.6f}", f"alter vhold_n dc={common:.6f}"], "v(gate_sum)",
                 CORE_BASEBAND))
    devices, results = analyses(corner, "noise_core", body, jobs)
    frequency = results[1][0]

    # arrange as [point, output, device, frequency]
    cores = np.array([results[k][2] for k in range(0, 6 * phases.size, 2)]).reshape(phases.size, 3, len(devices), -1)
    bases = np.array([results[k][2] for k in range(1, 6 * phases.size, 2)]).reshape(phases.size, 3, len(devices), -1)
    carrier_part = cores.mean(axis=-1)
    carrier_sides = (carrier_part[:, 0], carrier_part[:, 1], side_products(*carrier_part.transpose(1, 0, 2)))
    base_sides = (bases[:, 0], bases[:, 1], side_products(bases[:, 0], bases[:, 1], bases[:, 2]))
    plus, minus = isf_pair(isf, phases)
    white, baseband = frequency_noise(plus, minus, carrier_sides, base_sides, static)
    return CoreNoise(devices, frequency, white, baseband, results[-1][2])


def coil_noise(corner, common, carrier, isf):
    """White frequency noise (Hz^2/Hz) of the coil's loss, with both ends held at the tank's common level."""
    body = "\n".join(["xcoil tank_p tank_n 0 coil", *sense_lines((common, common))]) + "\n"
    jobs = [([], output, carrier_sweep(carrier)) for output in ("v(sense_p)", "v(sense_n)", "v(sense_p,sense_n)")]
    _, results = analyses(corner, "noise_coil", body, jobs)
    plus, minus, difference = (float(np.mean(result[1])) for result in results)
    product = side_products(plus, minus, difference)
    phases = np.arange(POINTS) / POINTS
    a, b = isf_pair(isf, phases)
    return float(np.mean(a ** 2 * plus + b ** 2 * minus + 2 * a * b * product))


def tail_sensitivity(corner, band, volts, step=0.1e-6):
    """Static change of frequency with the core's supply current (Hz/A), by moving ibias_vco both ways."""
    results = []
    for sign in (-1, 1):
        extra = f"\nitail_step ibias_vco 0 dc {sign * step:.4e}\n"
        data = blocks.oscillator_run(corner, f"noise_tail{sign:+d}", band, f"vtune_drive vtune 0 {volts:.6f}", 14e-9,
                                     "2p", extra, saves=("v(tank_p)", "v(tank_n)", "i(vcore_supply)"))
        frequency, _ = oscillator.oscillation(data["time"], data["v(tank_p)"], data["v(tank_n)"], 8e-9, 14e-9)
        current = -waves.average(data["time"], data["i(vcore_supply)"], 8e-9, 14e-9)
        results.append((frequency, current))
    (low_frequency, low_current), (high_frequency, high_current) = results
    if not high_current > low_current:
        raise NoiseError("a larger bias current did not raise the core's supply current")
    return (high_frequency - low_frequency) / (high_current - low_current)


def pump_deck(corner, volts):
    """Bias and pump with both switches on and vctl held at the lock voltage, its current sensed."""
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; load of the other output",
        "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
        f"vhold_vctl vctl 0 {volts:.6f}",
        "hsense_vctl sense_vctl 0 vhold_vctl 1",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        "vsense_input sense_input 0 0 ac 1",
        "rsense_input sense_input 0 1k",
    ]) + "\n"


def pump_noise(corner, volts):
    """Noise current (A^2/Hz) into vctl with both switches on, by device, on the baseband sweep."""
    devices, results = analyses(corner, "noise_pump", pump_deck(corner, volts), [([], "v(sense_vctl)", BASEBAND)])
    frequency, _, by_device = results[0]
    return devices, frequency, by_device


def overlap(corner, volts, rise):
    """Time that up and dn are both high after simultaneous ref and fb edges, in the pump's own load."""
    period = 1 / lock.REFERENCE
    edges = [2e-9 + k * period for k in range(4)]
    points = lock.pwl_text(lock.reference_pwl(edges, corner.vdd, rise, period / 2 - rise))
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "vhold hold 0 0",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; load of the other output",
        f"vref_source ref_source 0 {points}",
        "rref_source ref_source ref 50",
        f"vfb_source fb_source 0 {points}",
        "rfb_source fb_source fb 50",
        "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        f"vhold_vctl vctl 0 {volts:.6f}",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
    ]) + "\n"
    table = corner.folder / "noise_overlap.txt"
    saves = ("v(up)", "v(dn)")

    # step by the truncation error of the logic edges
    # A fixed 1 ps step spent nearly all of its points between the edges. With trtol=1 and a 100 ps
    # maximum the overlap lies within 0.5 ps of the 1 ps run at every corner.
    spice.run(corner, "noise_overlap", body + ".option trtol=1\n" + f".save {' '.join(saves)}\n" + spice.control(
        f"tran 1p {edges[-1] + period / 2:.6e} 0 100p", f"wrdata {table} {' '.join(saves)}"))
    data = spice.table(table, ["time", *saves])
    half = corner.vdd / 2
    both = np.minimum(data["v(up)"], data["v(dn)"])
    starts = waves.crossings(data["time"], both, half, "rise")
    stops = waves.crossings(data["time"], both, half, "fall")
    starts = starts[starts > edges[1] - period / 4]
    widths = [stops[stops > start][0] - start for start in starts if np.any(stops > start)]
    if len(widths) < 2:
        raise NoiseError("up and dn were not both high after the later reference edges")
    return float(np.median(widths))


def edge_jitter(corner, rise):
    """rms time noise of one CMOS gate transition, sqrt(g kT/C) over the edge's slope (an estimate)."""
    kelvin = corner.temp + 273.15
    slope = 0.8 * corner.vdd / rise
    return float(np.sqrt(EXCESS_NOISE * BOLTZMANN * kelvin / NODE_CAPACITANCE) / slope)


def split(devices, by_device):
    """Sum of the rows of by_device for the oscillator's own devices and for bias and tail."""
    bias = np.array([bool(BIAS_DEVICES.match(device)) for device in devices])
    return by_device[~bias].sum(axis=0), by_device[bias].sum(axis=0)


def sources(corner, fit, kickset, cycle, band=None):
    """Noise of every source at the corner, from .noise runs of the blocks at the lock point.

    fit is the block runs' dict (vlock, gain at the lock point, rise of fb), band the band in lock
    where fit holds none, and kickset the kick run whose tank entry gives the phase sensitivity.
    cycle holds time, tank_p and tank_n of a free-running stretch at the lock point's tune level,
    from which the tank's levels over a cycle are read."""
    start = processor_seconds()
    band = fit.get("band", band)
    missing = [name for name in ("vlock", "gain", "rise") if name not in fit] + (["band"] if band is None else [])
    if missing:
        raise NoiseError("the block runs give no " + ", ".join(missing))
    if "tank" not in kickset.ppv:
        raise NoiseError("the kick run has no tank entry")
    isf = kickset.ppv["tank"]
    carrier = float(kickset.frequency)
    volts = float(fit["vlock"])
    gain = float(fit["gain"])

    # sample the tank over the cycle
    phases, levels = cycle_levels(*cycle, POINTS)
    blocks.progress(f"noise: tank from {levels.min():.3f} to {levels.max():.3f} V over {POINTS} points")

    # take slow common-mode current through the static sensitivity, which the kicks' mean misses
    sensitivity = tail_sensitivity(corner, band, volts)
    blocks.progress(f"noise: the core moves by {sensitivity / 1e9:.1f} MHz/mA of supply current, "
                    f"the tank's mean sensitivity says {float(isf.mean) / 1e9:.1f}")

    # weigh the core's device noise by the sensitivity
    core = core_noise(corner, band, volts, phases, levels, isf, carrier, sensitivity)
    white_own, white_bias = split(core.devices, core.white[:, None])
    baseband_own, baseband_bias = split(core.devices, core.baseband)
    gate_own, gate_bias = split(core.devices, core.gates)
    coil = coil_noise(corner, float(np.mean(levels)), carrier, isf)
    blocks.progress(f"noise: {len(core.devices)} generators in the core deck, coil {coil:.3g} Hz^2/Hz")
    own = white_own + baseband_own + (gain / 2) ** 2 * gate_own + coil
    bias = white_bias + baseband_bias + (gain / 2) ** 2 * gate_bias
    oscillator_phase = loglog(core.frequency, own, OFFSETS) / OFFSETS ** 2
    bias_phase = loglog(core.frequency, bias, OFFSETS) / OFFSETS ** 2

    # gate the pump's noise by its time on in lock
    pump_devices, pump_frequency, pump_by_device = pump_noise(corner, volts)
    pump_own, pump_bias = split(pump_devices, pump_by_device)
    on_time = overlap(corner, volts, float(fit["rise"]))
    duty = on_time * lock.REFERENCE
    pump_own = gated(pump_frequency, pump_own, duty, lock.REFERENCE)
    pump_bias = gated(pump_frequency, pump_bias, duty, lock.REFERENCE)
    blocks.progress(f"noise: up and dn overlap for {on_time * 1e12:.0f} ps, a duty of {duty:.3f}")

    # estimate the edges of the divider, detector and buffers
    edge = edge_jitter(corner, float(fit["rise"]))
    reference_time = (EDGES["reference"] + EDGES["feedback"]) * edge ** 2
    output_time = EDGES["output"] * edge ** 2
    reference_phase = (2 * np.pi * lock.REFERENCE) ** 2 * 2 * reference_time / lock.REFERENCE
    output_phase = (2 * np.pi * lock.TARGET) ** 2 * 2 * output_time / lock.TARGET

    spectra = {
        "oscillator": {"vco": oscillator_phase},
        "pump": {"pump": loglog(pump_frequency, pump_own, OFFSETS)},
        "divider": {"reference": np.full(OFFSETS.shape, reference_phase),
                    "output": np.full(OFFSETS.shape, output_phase)},
        "bias": {"vco": bias_phase, "pump": loglog(pump_frequency, pump_bias, OFFSETS)},
    }
    at_megahertz = float(10 * np.log10(np.interp(1e6, OFFSETS, oscillator_phase + bias_phase) / 2))
    blocks.progress(f"noise: {edge * 1e15:.0f} fs rms an edge by estimate, free-running oscillator "
                    f"{at_megahertz:.1f} dBc/Hz at 1 MHz")
    figures = dict(overlap_ps=on_time * 1e12, edge_jitter_fs=edge * 1e15, tail_mhz_per_ma=sensitivity / 1e9,
                   vco_phase_noise_1mhz_dbc=at_megahertz)
    return NoiseSources(OFFSETS.copy(), spectra, 4 * BOLTZMANN * (corner.temp + 273.15), corner.name, figures,
                        processor_seconds() - start)
