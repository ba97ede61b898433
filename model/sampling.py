# ----------------------------------------------------------------------------
# sampling.py : kT/C and the tracking error of the sampling switches
# ----------------------------------------------------------------------------
import math

import numpy as np

from model.weights import gain

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TRACK_CLOCKS = 2.5
STEPS_PER_TAU = 5


def ktc_rms_v(temp_c, c_f):
    """rms of kT/C frozen on one top plate."""
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / c_f)


def sampled_f(params, half):
    """Capacitance that samples the input, a * c_top_f."""
    return gain(params.steps(half), params.vref_v) * params.c_top(half)


def ron_ohm(params, v):
    return np.interp(v, params.switch_vin_v, params.switch_ron_ohm)


def track(params, half, vin, sample_times, start_v):
    """Bottom-plate voltage at each sampling instant (f3) for the input vin(t),
    tracked through source_ohm and Ron of the switch into the sampled
    capacitance from r1, 2.5 clocks earlier, starting at start_v.
    Fixed-step RK4 at STEPS_PER_TAU steps per shortest time constant."""
    capacitance = sampled_f(params, half)
    window = TRACK_CLOCKS / params.clock_hz
    tau_min = (params.source_ohm + params.switch_ron_ohm.min()) * capacitance
    steps = max(1, math.ceil(STEPS_PER_TAU * window / tau_min))
    dt = window / steps

    def slope(t, v):
        return (vin(t) - v) / ((params.source_ohm + ron_ohm(params, v)) * capacitance)

    t = np.asarray(sample_times, dtype=float) - window
    v = np.broadcast_to(np.asarray(start_v, dtype=float), t.shape).copy()
    for _ in range(steps):
        k1 = slope(t, v)
        k2 = slope(t + dt / 2, v + dt / 2 * k1)
        k3 = slope(t + dt / 2, v + dt / 2 * k2)
        k4 = slope(t + dt, v + dt * k3)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t = t + dt
    return v
