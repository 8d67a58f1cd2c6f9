# ----------------------------------------------------------------------------
# equations.py  ramp, loop, comparator and code of the channel
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK = 50e-9
RAMP_COUNTS = 1024
CODE_MAX = 1023
VREF_INIT = 0.4
VREF_LAST = 1.4
LINE_FIRST, LINE_LAST = 6, 1023      # counts of the straight-line fit
START_COUNTS, END_COUNT = 26, 1015   # sampled trajectory windows


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

@dataclass
class Ramp:
    """V(t) = Vhold + s*t + bow(t) + start(t) + end(t), t from the ramp_on edge."""
    hold: float                 # start level held when az1 opens (count -10)
    slope: float                # V/s of the line through counts 6 to 1023
    offset: float               # line at t = 0, less the hold level
    bow: np.ndarray             # cubic of the residual over counts 26 to 1023, in t/Tramp
    start_t: np.ndarray         # sampled departure from line and bow, counts -2 to 26
    start_v: np.ndarray
    end_t: np.ndarray           # the same from count 1015, through the ramp_on kick
    end_v: np.ndarray
    held_end: float             # level held after the ramp, count 1070

    @property
    def span(self) -> float:
        return self.held_end - self.hold

    def line(self, t):
        t = np.asarray(t, dtype=float)
        x = t / (RAMP_COUNTS * CLOCK)
        return self.hold + self.offset + self.slope * t + np.polyval(self.bow, x)

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        v = self.line(np.clip(t, 0, RAMP_COUNTS * CLOCK))
        v = v + np.where(t < START_COUNTS * CLOCK,
                         np.interp(t, self.start_t, self.start_v), 0.0)
        v = v + np.where(t >= END_COUNT * CLOCK,
                         np.interp(t, self.end_t, self.end_v), 0.0)
        return np.where(t < self.start_t[0], self.hold, v)

    def time_at(self, level: float) -> float:
        """First time the ramp reaches a level; inf if it never does."""
        grid = np.arange(self.start_t[0], self.end_t[-1], CLOCK / 20)
        values = self(grid)
        above = np.nonzero(values >= level)[0]
        if len(above) == 0:
            return np.inf
        i = above[0]
        if i == 0:
            return float(grid[0])
        fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
        return float(grid[i - 1] + fraction * (grid[i] - grid[i - 1]))


def ramp_from_samples(t: np.ndarray, v: np.ndarray) -> Ramp:
    """Split one transistor ramp into line, bow and sampled start and end."""
    if len(t) < 100 or t[0] > -10 * CLOCK or t[-1] < 1070 * CLOCK:
        raise ModelError("ramp samples do not cover counts -10 to 1070")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ModelError("ramp samples are not ordered and finite")
    hold = float(np.interp(-10 * CLOCK, t, v))
    counts = np.arange(LINE_FIRST, LINE_LAST + 1)
    at_counts = np.interp(counts * CLOCK, t, v)
    slope, intercept = np.polyfit(counts * CLOCK, at_counts, 1)
    if slope <= 0:
        raise ModelError("ramp does not rise")
    bow_counts = np.arange(START_COUNTS, LINE_LAST + 1)
    residual = np.interp(bow_counts * CLOCK, t, v) - (intercept + slope * bow_counts * CLOCK)
    bow = np.polyfit(bow_counts / RAMP_COUNTS, residual, 3)
    partial = Ramp(hold, slope, intercept - hold, bow, np.array([-2 * CLOCK, 0.0]),
                   np.zeros(2), np.array([1e9, 2e9]), np.zeros(2), 0.0)
    fine = 5e-9
    start_t = np.arange(-2 * CLOCK, START_COUNTS * CLOCK + fine / 2, fine)
    start_v = np.interp(start_t, t, v) - partial.line(np.clip(start_t, 0, None))
    start_v[-1] = 0.0
    end_t = np.arange(END_COUNT * CLOCK, 1070 * CLOCK + fine / 2, fine)
    end_v = np.interp(end_t, t, v) - partial.line(np.clip(end_t, 0, RAMP_COUNTS * CLOCK))
    return Ramp(hold, slope, intercept - hold, bow, start_t, start_v, end_t, end_v,
                float(np.interp(1070 * CLOCK, t, v)))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def loop_factor(span: float, gm_over_i: float, cf: float, cg: float) -> float:
    """a = gm*Tramp/CR * Cf/(Cf+Cg), with gm*Tramp/CR = span * gm/I."""
    return span * gm_over_i * cf / (cf + cg)


def gate_gain(level: float, gm_over_i: float) -> float:
    """Move of the crossing at a level above the start for a unit gate step."""
    return level * gm_over_i


def ramp_memory(a: float) -> float:
    """Growth of noise integrated in a ramp, which returns in the next with weight a."""
    stable(a)
    return np.sqrt(1 + a / (2 * (2 - a)))


def gate_memory(a: float) -> float:
    """Growth of a charge step left on G every cycle: 1/sqrt(1 - (1 - a)^2)."""
    stable(a)
    return 1 / np.sqrt(a * (2 - a))


def stable(a: float) -> None:
    if not 0 < a < 2:
        raise ModelError(f"loop factor {a:.3f} outside 0 to 2: the loop does not settle")


# ----------------------------------------------------------------------------
# Comparator and code
# ----------------------------------------------------------------------------

@dataclass
class Comparator:
    """Trip lag in clocks against code, between characterised codes."""
    codes: np.ndarray
    lag: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.codes)
        self.codes = np.asarray(self.codes, dtype=float)[order]
        self.lag = np.asarray(self.lag, dtype=float)[order]
        if len(self.codes) < 2 or np.any(np.diff(self.codes) == 0):
            raise ModelError("comparator lag needs two or more distinct codes")
        if not np.all(np.isfinite(self.lag)):
            raise ModelError("comparator lag is not finite")

    def __call__(self, code):
        return np.interp(code, self.codes, self.lag)


@dataclass
class Channel:
    ramp: Ramp
    comparator: Comparator
    lat: int
    vref_init: float = VREF_INIT

    def trip_time(self, vin: float) -> float:
        """COMP rises when the ramp has risen by vin - VREF_INIT, plus the lag."""
        t_cross = self.ramp.time_at(self.ramp.hold + vin - self.vref_init)
        ideal = (vin - self.vref_init) * RAMP_COUNTS
        return t_cross + self.comparator(ideal) * CLOCK

    def code(self, vin: float) -> int:
        """First count k with synchronised COMP high is j + 2; CODE = k - LAT."""
        t = self.trip_time(vin)
        if not np.isfinite(t):
            return CODE_MAX
        j = int(np.floor(t / CLOCK))
        if j + 2 > 1073:
            return CODE_MAX
        return int(np.clip(j + 2 - self.lat, 0, CODE_MAX))

    def transitions(self) -> np.ndarray:
        """Input of each code edge c = 1 to 1023, where COMP meets the edge
        that ends count c + LAT - 3."""
        levels = np.empty(CODE_MAX)
        for c in range(1, CODE_MAX + 1):
            t_cross = (c + self.lat - 2 - self.comparator(c)) * CLOCK
            levels[c - 1] = self.vref_init + float(self.ramp(t_cross)) - self.ramp.hold
        return levels


def linearity(levels: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """INL and DNL in LSB against the line through the first and last edges."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise ModelError("code edges missing or not finite")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise ModelError("code edges do not rise")
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def worst(values) -> float:
    """Value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def linearity_figures(levels: np.ndarray) -> dict[str, float]:
    """Largest INL and DNL magnitudes, which the rows bound, and their signed worst."""
    inl, dnl = linearity(levels)
    return {
        "inl_lsb": abs(worst(inl)),
        "dnl_lsb": abs(worst(dnl)),
        "inl_signed_lsb": worst(inl),
        "dnl_signed_lsb": worst(dnl),
    }


# ----------------------------------------------------------------------------
# Noise, input-referred at mid-scale
# ----------------------------------------------------------------------------

def window_mean(frequency, density, window: float) -> float:
    """Variance of a noise's mean over a window: integral of S(f)*sinc^2."""
    x = np.pi * np.asarray(frequency) * window
    return float(np.trapezoid(np.asarray(density) * np.sinc(x / np.pi) ** 2, frequency))


def difference(frequency, density, delay: float, shape=None) -> float:
    """Variance of n(t + delay) - n(t), as auto-zero leaves it: 4 sin^2(pi f delay)."""
    weight = 4 * np.sin(np.pi * np.asarray(frequency) * delay) ** 2
    if shape is not None:
        weight = weight * shape
    return float(np.trapezoid(np.asarray(density) * weight, frequency))


def ktc_charge(kelvin: float, capacitance: float) -> float:
    return np.sqrt(BOLTZMANN * kelvin * capacitance)


@dataclass
class NoiseTerms:
    terms: dict = field(default_factory=dict)

    def add(self, name: str, lsb: float) -> None:
        if not np.isfinite(lsb) or lsb < 0:
            raise ModelError(f"noise term {name} is {lsb}")
        self.terms[name] = float(lsb)

    @property
    def total(self) -> float:
        return float(np.sqrt(sum(v * v for v in self.terms.values())))
