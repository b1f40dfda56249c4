"""Calibration runs at the ends of the temperature range"""

import copy
import re

import numpy as np

from centerstrobe import blocks, lock, oscillator, spice

SUPPLIES = (1.14, 1.26)
TEMPERATURES = (-40.0, 125.0)
LEVEL_LOW = 0.20
LEVEL_HIGH = 0.95
PAIR_V = 0.15
CLOSE_HZ = 3e6
MOST_RUNS = 4


class HoldError(RuntimeError):
    """A header that can't be moved to another supply and temperature, or a band whose lock point isn't found."""


def header_text(text, vdd, temp):
    """The corner's header with its temperature and supply replaced, models and options kept."""
    lines, found = [], {"temp": 0, "vdd": 0}
    for line in text.splitlines():
        if re.match(r"\s*\.temp\b", line, re.IGNORECASE):
            line, found["temp"] = f".temp {temp:g}", found["temp"] + 1
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            line, found["vdd"] = f".param vdd={vdd:g}", found["vdd"] + 1
        lines.append(line)
    if found != {"temp": 1, "vdd": 1}:
        raise HoldError(f"the header holds {found['temp']} .temp and {found['vdd']} .param vdd lines, not one each")
    return "\n".join(lines) + "\n"


def shifted(corner, vdd, temp):
    """Copy of the corner at another supply and temperature, with its own header and run folder."""
    name = f"hold_{vdd * 1000:.0f}mv_{temp:+.0f}c"
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner.header.read_text(), vdd, temp))
    moved = copy.copy(corner)
    moved.name, moved.vdd, moved.temp, moved.header, moved.folder = f"{corner.name} {name}", vdd, temp, header, folder
    return moved


def bracket_band(corner, preset, guess, cache, spacing=None):
    """Band that the search picks at preset, walked to from a guess.

    The binary search ends on the highest code whose band still reaches the target and then keeps
    the nearer of it and the next code. Where the bands fall in frequency as the code rises, that
    code is the one whose band reaches the target while the next one does not, so stepping from a
    nearby guess finds it in two or three runs instead of five. With spacing, the frequency step
    from one code to the next, the walk first jumps from the guess to the code that the guess's
    own frequency predicts."""
    def frequency(band):
        return blocks.band_frequency(corner, band, preset, cache)

    code = min(max(int(guess), 0), oscillator.BANDS - 1)

    # jump by the guess's distance from the target
    if spacing:
        jump = int(np.floor((frequency(code) - lock.TARGET) / abs(spacing)))
        code = min(max(code + jump, 0), oscillator.BANDS - 1)

    # step down while the band falls short
    while code > 0 and frequency(code) < lock.TARGET:
        code -= 1

    # step up while the next band still reaches
    while code < oscillator.BANDS - 1 and frequency(code) >= lock.TARGET and frequency(code + 1) >= lock.TARGET:
        code += 1

    # keep the nearer of the pair
    if code == 0 and frequency(0) < lock.TARGET:
        return 0
    candidates = [code] + ([code + 1] if code < oscillator.BANDS - 1 else [])
    return min(candidates, key=lambda band: abs(frequency(band) - lock.TARGET))


def crossing(known, slope=None):
    """Lock voltage from runs that pin it down, or None while they don't.

    slope, the band's local gain read at another temperature of the same supply, lets a single run
    close to the target pin the lock voltage down."""
    volts = sorted(known)

    # two neighbouring levels either side of the target
    for low, high in zip(volts, volts[1:]):
        if (known[low] - lock.TARGET) * (known[high] - lock.TARGET) <= 0 and high - low <= PAIR_V:
            return lock.crossing_voltage([low, high], [known[low], known[high]])[0]

    # one level close to the target and its nearest neighbour
    if len(volts) >= 2:
        nearest = min(volts, key=lambda level: abs(known[level] - lock.TARGET))
        if abs(known[nearest] - lock.TARGET) <= CLOSE_HZ:
            partner = min((level for level in volts if level != nearest), key=lambda level: abs(level - nearest))
            return lock.crossing_voltage([nearest, partner], [known[nearest], known[partner]])[0]

    # one level close to the target and the slope from elsewhere
    if len(volts) == 1 and slope:
        (level, frequency), = known.items()
        if abs(frequency - lock.TARGET) <= CLOSE_HZ:
            return level + (lock.TARGET - frequency) / slope
    return None


def local_slope(known):
    """Slope (Hz/V) of the straight line through the two runs nearest the target, or None."""
    if len(known) < 2:
        return None
    low, high = sorted(sorted(known, key=lambda level: abs(known[level] - lock.TARGET))[:2])
    if high - low > PAIR_V or known[high] <= known[low]:
        return None
    return (known[high] - known[low]) / (high - low)


def next_level(known, preset, gain, estimate=None):
    """Tune level of the next run: the preset first, then the straight line through the closest runs.

    estimate, the band's frequency at the preset where it can be told from its neighbours' runs,
    moves the first run from the preset to where the gain puts the target."""
    if not known:
        return preset if estimate is None else preset + (lock.TARGET - estimate) / gain
    if len(known) == 1:
        (volts, frequency), = known.items()
        return volts + (lock.TARGET - frequency) / gain
    closest = sorted(known, key=lambda level: abs(known[level] - lock.TARGET))[:2]
    return lock.crossing_voltage(closest, [known[level] for level in closest])[0]


class Point:
    """One supply and temperature at the corner's process, with the band chosen there and its runs."""

    def __init__(self, corner, vdd, temp):
        main = abs(vdd - corner.vdd) < 1e-9 and abs(temp - corner.temp) < 1e-9
        self.corner = corner if main else shifted(corner, vdd, temp)
        self.main = main
        self.vdd, self.temp = vdd, temp
        self.preset = blocks.PRESET_SHARE * vdd
        self.band = None
        self.bands = {}
        self.levels = {}
        self.locks = {}
        self.runs = 0

    def choose(self, guess, spacing=None):
        """Band that the search picks here."""
        before = len(self.bands)
        self.band = bracket_band(self.corner, self.preset, guess, self.bands, spacing)
        self.runs += len(self.bands) - before
        return self.band

    def preset_estimate(self, band, spacing):
        """Frequency of band at the preset from the nearest band run here and the band spacing, or None."""
        if not spacing or not self.bands:
            return None
        nearest = min(self.bands, key=lambda other: (abs(other - band), other))
        return self.bands[nearest] - (band - nearest) * abs(spacing)

    def lock_voltage(self, band, gain, spacing=None, slope=None):
        """Tune voltage at which band runs at the target here, from as few tuning runs as pin it down.

        A band that the walk has not run here starts where the spacing from its nearest run band
        and the gain put the target, rather than at the preset. A lock point beyond the levels
        tried is extended along the last straight line, which places it outside the monitor's
        window but not exactly. slope, the band's local gain from another point, lets a band that
        the walk has not run here lock from one run close to the target."""
        if band in self.locks:
            return self.locks[band]
        known = self.levels.setdefault(band, {})
        if band in self.bands:
            known.setdefault(self.preset, self.bands[band])
        estimate = None if known else self.preset_estimate(band, spacing)
        for _ in range(MOST_RUNS + 1):
            found = crossing(known, slope)
            if found is not None:
                self.locks[band] = found
                return found
            level = float(np.clip(next_level(known, self.preset, gain, estimate), LEVEL_LOW, LEVEL_HIGH))
            if level in known:
                closest = sorted(known, key=lambda volts: abs(known[volts] - lock.TARGET))[:2]
                found = lock.crossing_voltage(closest, [known[volts] for volts in closest])[0]
                blocks.progress(f"hold: band {band} does not reach {lock.TARGET / 1e9:g} GHz by {level:.2f} V "
                                f"at {self.vdd:g} V, {self.temp:g} C, extended to {found:.3f} V")
                self.locks[band] = found
                return found
            frequency, _ = blocks.level_frequency(self.corner, f"hold_band{band}_{len(known)}", band,
                                                  blocks.filter_drive(level), self.vdd)
            known[level] = frequency
            self.runs += 1
            blocks.progress(f"hold: band {band} at {self.vdd:g} V, {self.temp:g} C, vtune {level:.3f} V "
                            f"gives {frequency / 1e9:.4f} GHz")
        raise HoldError(f"band {band} at {self.vdd:g} V, {self.temp:g} C: no lock point after {MOST_RUNS} runs")


def spacing_of(searched):
    """Median frequency step from one band code to the next among the bands of a search, or None."""
    codes = sorted(searched)
    steps = [(searched[low] - searched[high]) / (high - low) for low, high in zip(codes, codes[1:])]
    return float(np.median(steps)) if steps else None


def points(corner, band, levels, searched=None):
    """Every supply and temperature end with the band chosen there.

    The corner's own point, where one exists, takes the band, the search's runs and the tuning runs
    that the bench has made. Each other point starts its walk from the band chosen at the nearest
    point, and jumps by the band spacing of the corner's search."""
    searched = searched or {}
    spacing = spacing_of(searched)
    found = [Point(corner, vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
    found.sort(key=lambda point: (abs(point.temp - corner.temp), abs(point.vdd - corner.vdd)))
    done = []
    for point in found:
        if point.main:
            point.band = band
            point.levels[band] = dict(levels)
            point.bands.update(searched)
        else:
            nearest = min(done, key=lambda other: (abs(other.temp - point.temp), abs(other.vdd - point.vdd)),
                          default=None)
            point.choose(band if nearest is None else nearest.band, spacing)
        blocks.progress(f"hold: at {point.vdd:g} V and {point.temp:g} C the search picks band {point.band}")
        done.append(point)
    return {(point.vdd, point.temp): point for point in found}


def lock_voltages(corner, band, levels, gain, searched=None):
    """Lock voltage at the calibration and after the move, for each supply and calibration temperature.

    searched holds the corner's band search at its preset, by band. Returns (supply, calibration
    temperature, other temperature, calibrated volts, moved volts) rows and the number of
    simulator runs made for them."""
    chosen = points(corner, band, levels, searched)
    spacing = spacing_of(searched or {})
    rows = []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            other = next(end for end in TEMPERATURES if end != temp)
            here, there = chosen[vdd, temp], chosen[vdd, other]
            calibrated = here.lock_voltage(here.band, gain, spacing)
            moved = there.lock_voltage(here.band, gain, spacing, local_slope(here.levels[here.band]))
            blocks.progress(f"hold: band {here.band} at {vdd:g} V locks at {calibrated:.3f} V at {temp:g} C "
                            f"and at {moved:.3f} V at {other:g} C")
            rows.append((vdd, temp, other, calibrated, moved))
    return rows, sum(point.runs for point in chosen.values())
