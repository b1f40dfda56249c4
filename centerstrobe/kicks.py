"""PPV extraction from small kicks on the oscillator's tune pin"""

import numpy as np

from centerstrobe import lock, ppv, waves

KICKS = 25
KICK_SPACING = 100
KICK_WIDTH = 20e-12
KICK_HEIGHT = 0.15
HARMONICS = 6


def extract_ppv(corner, band, volts, frequency):
    """PPV of the vtune pin from triangular kicks spread over one cycle.

    frequency must be the core's own at volts with this drive, or the kicks bunch in phase."""
    period = 1 / frequency
    kicks = ppv.kick_times(20e-9, period, KICKS, KICK_SPACING)
    points = ppv.triangle_train(kicks, KICK_WIDTH, KICK_HEIGHT, volts)
    tune = f"vtune_drive vtune 0 {lock.pwl_text(points)}"
    stop = kicks[-1] + KICK_SPACING * period
    from centerstrobe.blocks import oscillator_run

    data = oscillator_run(corner, "ppv", band, tune, stop, "0.5p")
    crossings = waves.differential_crossings(data["time"], data["v(tank_p)"], data["v(tank_n)"])
    crossings = crossings[crossings > 6e-9]
    pulse_time = np.linspace(-KICK_WIDTH / 2, KICK_WIDTH / 2, 201)
    pulse = (pulse_time, 1 - 2 * np.abs(pulse_time) / KICK_WIDTH)
    spacing = KICK_SPACING * period
    return ppv.extract(crossings, kicks, KICK_HEIGHT * KICK_WIDTH / 2, guard=KICK_WIDTH,
                       settle=0.5 * spacing, span=0.4 * spacing, harmonics=HARMONICS, pulse=pulse)


