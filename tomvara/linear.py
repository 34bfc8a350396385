"""Linear phase-domain model of the dual-path loop at the reference rate."""
from dataclasses import dataclass

import numpy as np
from scipy import optimize


@dataclass(frozen=True)
class Loop:
    ip: float           # proportional pump current, A
    r: float            # proportional resistor, ohm
    cp: float           # ripple capacitor across R, F
    kp: float           # proportional tuning gain, Hz/V
    ii: float           # integral pump current, A
    cint: float         # integral capacitor, F
    ki: float           # integral tuning gain, Hz/V
    n: int              # divide ratio
    period: float       # reference period, s
    delay: float = 0.0  # PFD and transport delay, s

    def __post_init__(self):
        values = [self.ip, self.r, self.kp, self.ii, self.cint, self.ki, self.n, self.period]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"loop parameters must be positive numbers: {self}")
        if not (np.isfinite(self.cp) and self.cp >= 0):
            raise ValueError(f"cp must be zero or positive, got {self.cp}")
        if not (0 <= self.delay < self.period):
            raise ValueError(f"delay must lie within one reference period, got {self.delay}")

    @property
    def tau(self):
        return self.r * self.cp

    @property
    def crossover_rate(self):
        """Proportional path's unity-gain rate, rad/s."""
        return self.ip * self.r * self.kp / self.n

    @property
    def zero_rate(self):
        """Integral over proportional gain, rad/s."""
        return self.ii * self.ki / (self.cint * self.ip * self.r * self.kp)


FIRST_CUT = Loop(ip=320e-6, r=20e3, cp=0.475e-12, kp=50e6,
                 ii=24e-6, cint=20e-12, ki=200e6, n=32, period=8e-9)


# FREQUENCY DOMAIN

def _continuous(s, loop):
    proportional = loop.ip * loop.r * loop.kp / (s * (1 + s * loop.tau))
    integral = loop.ii * loop.ki / (loop.cint * s**2)
    return (proportional + integral) / loop.n


def open_loop(f, loop):
    """Loop gain at F (Hz), with the sampling approximated by half a period of delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return _continuous(s, loop) * np.exp(-s * (loop.period / 2 + loop.delay))


def discrete_open_loop(z, loop):
    """Loop gain from one cycle's phase error to the next cycles' feedback phase.

    Each cycle's pump pulse is taken as an impulse of charge at the reference
    edge plus the delay.
    """
    z = np.asarray(z, dtype=complex)
    period, delay, tau = loop.period, loop.delay, loop.tau
    proportional = loop.ip * loop.r * loop.kp * period / loop.n
    integral = loop.ii * loop.ki * period / (loop.cint * loop.n)
    ripple = 0.0
    if tau > 0:
        ripple = np.exp(-(period - delay) / tau) / (z - np.exp(-period / tau))
    return (proportional * (1 / (z - 1) - ripple)
            + integral * (period * z / (z - 1)**2 - delay / (z - 1)))


def closed_loop(f, loop, sampled=False):
    """Jitter transfer at F (Hz): output phase over N times reference phase.

    With SAMPLED the reference is taken once a cycle and the output phase is
    the loop filter's response to that pulse train, ripple pole included.
    """
    f = np.asarray(f, dtype=float)
    if not sampled:
        gain = open_loop(f, loop)
        return gain / (1 + gain)
    s = 2j * np.pi * f
    forward = _continuous(s, loop) * np.exp(-s * loop.delay)
    return forward / (1 + discrete_open_loop(np.exp(s * loop.period), loop))


def _grid(loop):
    return np.logspace(2, np.log10(0.5 / loop.period), 4000)


def crossover(loop):
    """Frequency where the open-loop gain falls through one, Hz."""
    grid = _grid(loop)
    magnitude = np.abs(open_loop(grid, loop))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no gain crossover below half the reference rate")
    k = below[0]
    return optimize.brentq(lambda f: abs(open_loop(f, loop)) - 1, grid[k - 1], grid[k], xtol=1e-6)


def phase_margin(loop):
    """Phase margin at the crossover, degrees."""
    f = crossover(loop)
    s = 2j * np.pi * f
    lead = np.angle(_continuous(s, loop) * s**2)
    return float(np.degrees(lead - 2 * np.pi * f * (loop.period / 2 + loop.delay)))


def bandwidth(loop, sampled=False):
    """Frequency where the jitter transfer falls through -3 dB, Hz."""
    grid = _grid(loop)
    threshold = 2**-0.5
    below = np.nonzero(np.abs(closed_loop(grid, loop, sampled)) < threshold)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point below half the reference rate")
    k = below[0]
    return optimize.brentq(lambda f: abs(closed_loop(f, loop, sampled)) - threshold,
                           grid[k - 1], grid[k], xtol=1e-6)


def peaking_db(loop, sampled=False):
    """Largest gain of the jitter transfer, dB."""
    grid = _grid(loop)
    magnitude = np.abs(closed_loop(grid, loop, sampled))
    k = int(np.argmax(magnitude))
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    best = optimize.minimize_scalar(lambda f: -abs(closed_loop(f, loop, sampled)),
                                    bounds=(low, high), method="bounded",
                                    options={"xatol": 1e-6 * high})
    return float(20 * np.log10(max(-best.fun, magnitude[k])))


# TIME DOMAIN

def step_response(loop, phase0, freq0, cycles):
    """Reference edge times and the phase error (fb minus ref, s) at each.

    PHASE0 is the phase error at the first edge and FREQ0 the oscillator's
    frequency error (Hz) with both loop filters at rest. The filters and the
    oscillator phase are integrated exactly over each part of the cycle.
    """
    if cycles < 1:
        raise ValueError("need at least one cycle")
    period, tau = loop.period, loop.tau
    oscillator = loop.n / period
    proportional = integral = advance = 0.0
    error = np.empty(cycles)

    def integrate(sign, span):
        nonlocal proportional, integral, advance
        settled = sign * loop.ip * loop.r
        if tau > 0:
            decay = np.exp(-span / tau)
            area = settled * span + (proportional - settled) * tau * (1 - decay)
            proportional = settled + (proportional - settled) * decay
        else:
            area = settled * span
            proportional = settled
        ramp = sign * loop.ii / loop.cint
        area_integral = integral * span + 0.5 * ramp * span**2
        integral += ramp * span
        advance += (loop.kp * area + loop.ki * area_integral + freq0 * span) / oscillator

    for k in range(cycles):
        error[k] = phase0 - advance
        width = abs(error[k])
        if loop.delay + width >= period:
            raise ValueError(f"phase error {error[k]:.3g} s at cycle {k} leaves the linear range")

        # A leading fb edge starts its pulse before the reference edge. The
        # pulse is placed after it for either sign, which moves it by at most
        # the error and is second order.
        integrate(0.0, loop.delay)
        integrate(np.sign(error[k]), width)
        integrate(0.0, period - loop.delay - width)

    return period * np.arange(cycles), error
