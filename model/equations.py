# ----------------------------------------------------------------------------
# equations.py  ramp, loop, comparator and code of the channel
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from functools import cached_property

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

    @cached_property
    def samples(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """The ramp every CLOCK / 20 from its sampled start to its sampled
        end, and the highest level it has reached by each sample."""
        grid = np.arange(self.start_t[0], self.end_t[-1], CLOCK / 20)
        values = self(grid)
        return grid, values, np.maximum.accumulate(values)

    def time_at(self, level: float) -> float:
        """First time the ramp reaches a level; inf if it never does."""
        grid, values, reached = self.samples
        i = int(np.searchsorted(reached, level, side="left"))
        if i == len(grid):
            return np.inf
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
    """Trip lag in clocks against the input's place above VREF_INIT in LSB,
    between characterised places. From never_from up the channel read no
    trip, so those inputs never trip."""
    places: np.ndarray
    lag: np.ndarray
    never_from: float = np.inf

    def __post_init__(self):
        order = np.argsort(self.places)
        self.places = np.asarray(self.places, dtype=float)[order]
        self.lag = np.asarray(self.lag, dtype=float)[order]
        if len(self.places) < 2 or np.any(np.diff(self.places) == 0):
            raise ModelError("comparator lag needs two or more distinct places")
        if not np.all(np.isfinite(self.lag)) or not np.all(np.isfinite(self.places)):
            raise ModelError("comparator lag is not finite")
        if self.never_from <= self.places[-1]:
            raise ModelError(f"the channel tripped at {self.places[-1]:g} LSB, above "
                             f"{self.never_from:g} LSB where it read no trip")

    @classmethod
    def from_table(cls, table: dict) -> "Comparator":
        """From {place: lag in clocks, or None where the channel read no trip}."""
        tripped = {float(place): lag for place, lag in table.items() if lag is not None}
        silent = [float(place) for place, lag in table.items() if lag is None]
        return cls(np.array(list(tripped)), np.array([float(lag) for lag in tripped.values()]),
                   min(silent, default=np.inf))

    def __call__(self, place):
        lag = np.interp(place, self.places, self.lag)
        return np.where(np.asarray(place) >= self.never_from, np.inf, lag)


EDGE_TOLERANCE_LSB = 1e-7
EDGE_BRACKET_LSB = 30


@dataclass
class Channel:
    ramp: Ramp
    comparator: Comparator
    lat: int
    vref_init: float = VREF_INIT

    def place(self, vin: float) -> float:
        """The input's distance above VREF_INIT in LSB of a 1 V span."""
        return (vin - self.vref_init) * RAMP_COUNTS

    def trip_time(self, vin: float) -> float:
        """COMP rises when the ramp has risen by vin - VREF_INIT, plus the lag."""
        t_cross = self.ramp.time_at(self.ramp.hold + vin - self.vref_init)
        return t_cross + self.comparator(self.place(vin)) * CLOCK

    def code(self, vin: float) -> int:
        """First count k with synchronised COMP high is j + 2; CODE = k - LAT."""
        t = self.trip_time(vin)
        if not np.isfinite(t):
            return CODE_MAX
        j = int(np.floor(t / CLOCK))
        if j + 2 > 1073:
            return CODE_MAX
        return int(np.clip(j + 2 - self.lat, 0, CODE_MAX))

    def edge(self, c: int) -> float:
        """Input at which COMP meets the edge that ends count c + LAT - 3.

        The lag depends on the input, so the trip time of an input, its
        ramp crossing plus the lag at its place, is bisected against the
        edge between inputs 30 LSB either side of place c. Near the top the
        lag grows by several clocks an LSB where the ramp stops, which a
        bisection follows and a fixed-point iteration would not.
        """
        t_edge = (c + self.lat - 2) * CLOCK
        low, high = c - EDGE_BRACKET_LSB, c + EDGE_BRACKET_LSB

        def late(place):
            return self.trip_time(self.vref_init + place / RAMP_COUNTS) >= t_edge

        if late(low) or not late(high):
            raise ModelError(f"code edge {c} lies outside {EDGE_BRACKET_LSB} LSB of its place")
        while high - low > EDGE_TOLERANCE_LSB:
            middle = 0.5 * (low + high)
            if late(middle):
                high = middle
            else:
                low = middle
        return self.vref_init + high / RAMP_COUNTS

    def transitions(self) -> np.ndarray:
        """Input of each code edge c = 1 to 1023."""
        return np.array([self.edge(c) for c in range(1, CODE_MAX + 1)])


def code_widths(levels: np.ndarray, codes=(1, 2, 3, 4)) -> dict[str, float]:
    """Width in LSB of a 1 V span of each code, from its two edges (edge c at levels[c - 1])."""
    levels = np.asarray(levels, dtype=float)
    out = {}
    for c in codes:
        if not 1 <= c < len(levels):
            raise ModelError(f"code {c} has no two edges")
        out[f"code_width_{c}_lsb"] = float((levels[c] - levels[c - 1]) * RAMP_COUNTS)
    return out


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
