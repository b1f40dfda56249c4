"""Integrated jitter of the loop by noise source"""

import numpy as np

LOW_HZ = 1e4
HIGH_HZ = 1e8
SAMPLES = 801
REQUIRED = ("oscillator", "pump", "filter", "divider", "bias")
RESISTORS = {"r1": "r1_ohm", "r3": "r3_ohm"}


class NoiseModelError(ValueError):
    """A source or transfer that the jitter can't be integrated from."""


def offsets():
    return np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), SAMPLES)


def output_spectra(loop, sources, frequency):
    """Output phase noise (rad^2/Hz, one-sided) of each source at the given offsets."""
    transfers = loop.transfers(frequency)
    names = sources.names()
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise NoiseModelError("no noise given for " + ", ".join(missing))

    def gain(injection):
        if injection == "output":
            return np.ones_like(frequency)
        if injection not in transfers:
            raise NoiseModelError(f"the loop gives no transfer from {injection}")
        values = np.abs(np.asarray(transfers[injection])) ** 2
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise NoiseModelError(f"the transfer from {injection} is garbled")
        return values

    # sum each source's injections as uncorrelated
    spectra = {}
    for name, injections in sources.spectra.items():
        if not injections:
            raise NoiseModelError(f"{name} has no spectrum")
        spectra[name] = sum(gain(injection) * sources.psd(name, injection, frequency) for injection in injections)

    # filter resistors from the loop's own values
    spectra["filter"] = sum(gain(injection) * sources.resistor_psd * float(getattr(loop, attribute))
                            for injection, attribute in RESISTORS.items())
    return spectra


def output_hz(loop):
    return float(loop.reference_hz) * float(loop.ratio)


def jitter(loop, sources):
    """Integrated rms jitter (ps) from LOW_HZ to HIGH_HZ, and each source's share (ps) by name."""
    frequency = offsets()
    spectra = output_spectra(loop, sources, frequency)
    to_ps = 1e12 / (2 * np.pi * output_hz(loop))
    shares = {name: float(np.sqrt(np.trapezoid(spectrum, frequency)) * to_ps) for name, spectrum in spectra.items()}
    if not all(np.isfinite(value) for value in shares.values()):
        raise NoiseModelError("a source integrates to a value that is not finite")
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return total, shares


def level(spectrum):
    """L(f) in dBc/Hz of a one-sided phase spectrum, with silent sources drawn at -300 dBc/Hz."""
    return 10 * np.log10(np.maximum(spectrum / 2, 1e-30))


def plot(loop, sources, path):
    """Single-sideband phase noise of each source and of their sum at the output."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = offsets()
    spectra = output_spectra(loop, sources, frequency)
    total, shares = jitter(loop, sources)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    for name, spectrum in spectra.items():
        axes.semilogx(frequency, level(spectrum), label=f"{name} {shares[name]:.3f} ps")
    axes.semilogx(frequency, level(sum(spectra.values())), "k--", linewidth=1.5, label=f"total {total:.3f} ps")
    axes.set_xlabel("offset from 6.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {sources.corner or 'an unnamed corner'}, estimated from .noise and kick "
                   "sensitivities", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
