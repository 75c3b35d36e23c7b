# ------------------------------------------------------------------------------
# fit.py: ring model fit to extracted-core runs
# ------------------------------------------------------------------------------

import dataclasses
import math
import re

import numpy as np

MODES = ("pa", "pb")
CENTRE = 1.80
TEMPERATURE_TERMS = ("k10", "k11", "k12", "k13", "k14", "k20", "k21", "k22", "k23", "k24")

POINT_LINE = re.compile(r"(?m)^point +(.+?)\s*$")
FIELDS = ("index", "mode", "level", "temp", "vss1", "freq", "rail", "pin", "current", "start")


class FitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    mode: str
    level: float
    temp: float
    vss1: float
    freq: float
    rail: float
    pin: float
    current: float
    start: float = math.nan


@dataclasses.dataclass
class Model:
    f0_a: float
    a1_a: float
    a2_a: float
    a3_a: float
    a4_a: float
    f0_b: float
    a1_b: float
    a2_b: float
    a3_b: float
    a4_b: float
    vtp: float
    rho_a: float
    rho_b: float
    i0: float
    i1: float
    i2: float
    r_source: float
    t_fit: float
    k10: float = 0.0
    k11: float = 0.0
    k12: float = 0.0
    k13: float = 0.0
    k14: float = 0.0
    k20: float = 0.0
    k21: float = 0.0
    k22: float = 0.0
    k23: float = 0.0
    k24: float = 0.0
    vss1_fit: float = 0.0
    s_a: float = 0.0
    s_b: float = 0.0
    t_start_a: float = 2.5e-9
    t_start_b: float = 2.5e-9

    # Twin of the equations in guasm_ring_model.sv
    def current(self, volts):
        x = np.asarray(volts, float) - CENTRE
        return self.i0 * (1 + self.i1 * x + self.i2 * x * x)

    def pin(self, mode, level):
        level = np.asarray(level, float)
        return level if mode == "pa" else level - self.r_source * self.current(level)

    def ring_volts(self, mode, level):
        volts = self.pin(mode, level)
        rho = self.rho_a if mode == "pa" else self.rho_b
        return volts - self.current(volts) * rho / (volts - self.vtp)

    def frequency(self, mode, level, temp=None, vss1=None):
        temp = self.t_fit if temp is None else temp
        vss1 = self.vss1_fit if vss1 is None else vss1
        y = self.ring_volts(mode, level) - CENTRE
        tau = np.asarray(temp, float) - self.t_fit
        side = mode[-1]
        f0, a1, a2, a3, a4 = (getattr(self, f"{name}_{side}") for name in ("f0", "a1", "a2", "a3", "a4"))
        slope = getattr(self, f"s_{side}")
        first = self.k10 + self.k11 * y + self.k12 * y**2 + self.k13 * y**3 + self.k14 * y**4
        second = self.k20 + self.k21 * y + self.k22 * y**2 + self.k23 * y**3 + self.k24 * y**4
        return (f0 * (1 + a1 * y + a2 * y**2 + a3 * y**3 + a4 * y**4)
                * (1 + tau * first + tau**2 * second)
                * (1 + slope * (np.asarray(vss1, float) - self.vss1_fit)))

    def header_offset_mv(self, volts=CENTRE):
        """PA to PB offset at equal pin voltage, as a reading shift."""
        drop_a = volts - self.ring_volts("pa", volts)
        current = self.current(volts)
        drop_b = current * self.rho_b / (volts - self.vtp)
        return float((drop_b - drop_a) * 1e3)

    def verilog(self):
        pairs = [f".{field.name.upper()}({getattr(self, field.name):.10g})" for field in dataclasses.fields(self)]
        return "#(" + ", ".join(pairs) + ")"


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def read_points(text):
    """Points printed by the fit decks, one 'point' line each."""
    points = []
    for line in POINT_LINE.findall(text):
        words = line.split()
        if len(words) != len(FIELDS):
            raise FitError(f"a point line has {len(words)} fields, not {len(FIELDS)}: {line}")
        values = dict(zip(FIELDS, words))
        if values["mode"] not in MODES:
            raise FitError(f"unknown header mode {values['mode']}")
        try:
            numbers = {name: float(values[name]) for name in FIELDS[2:]}
        except ValueError as error:
            raise FitError(f"a point line holds a non-number: {line}") from error
        if not all(math.isfinite(numbers[name]) for name in FIELDS[2:-1]):
            raise FitError(f"a point line holds a value that is not finite: {line}")
        if numbers["freq"] <= 0 or numbers["current"] <= 0:
            raise FitError(f"a point has no ring running: {line}")
        points.append(Point(values["mode"], **numbers))
    if not points:
        raise FitError("no point lines were found")
    return points


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _solve(matrix, values, what):
    matrix, values = np.asarray(matrix, float), np.asarray(values, float)
    if matrix.shape[0] < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError(f"too few distinct points to fit {what}")
    return np.linalg.lstsq(matrix, values, rcond=None)[0]


def fit(points, r_source, t_fit, vss1_fit, temperature_points=(), vss1_points=()):
    """Current, header and ring terms from points at t_fit and vss1_fit, then temperature and VSS1 terms.

    The temperature terms need both headers' points at two temperatures other than t_fit."""
    base = [point for point in points if abs(point.temp - t_fit) < 1e-6 and abs(point.vss1 - vss1_fit) < 1e-9]
    if len(base) != len(points):
        raise FitError("every fit point must be at the fit temperature and VSS1")
    for mode in MODES:
        if sum(point.mode == mode for point in base) < 3:
            raise FitError(f"the fit needs at least three points through {mode}")

    # Ring current
    pin = np.array([point.pin for point in base])
    current = np.array([point.current for point in base])
    x = pin - CENTRE
    c0, c1, c2 = _solve(np.column_stack([np.ones_like(x), x, x * x]), current, "the ring current")

    # Header drop: drop * V = rho_m * I + VTP * drop is linear in rho_a, rho_b and VTP
    drop = pin - np.array([point.rail for point in base])
    is_a = np.array([point.mode == "pa" for point in base], float)
    matrix = np.column_stack([current * is_a, current * (1 - is_a), drop])
    rho_a, rho_b, vtp = _solve(matrix, drop * pin, "the header drop")

    shape = {f"{name}_{side}": 0.0 for name in ("f0", "a1", "a2", "a3", "a4") for side in "ab"}
    model = Model(**shape, vtp=vtp, rho_a=rho_a, rho_b=rho_b, i0=c0, i1=c1 / c0, i2=c2 / c0,
                  r_source=r_source, t_fit=t_fit, vss1_fit=vss1_fit)

    # Ring frequency of each header against the rail that the model itself
    # gives: a quartic, or a curve through every point where there are fewer
    for mode in MODES:
        chosen = [point for point in base if point.mode == mode]
        degree = min(4, len(chosen) - 1)
        y = np.array([float(model.ring_volts(mode, point.level)) for point in chosen]) - CENTRE
        freq = np.array([point.freq for point in chosen])
        terms = _solve(np.column_stack([y**power for power in range(degree + 1)]), freq, f"the ring frequency through {mode}")
        terms = list(terms) + [0.0] * (4 - degree)
        side = mode[-1]
        setattr(model, f"f0_{side}", float(terms[0]))
        for power in range(1, 5):
            setattr(model, f"a{power}_{side}", float(terms[power] / terms[0]))

    # Start time of each header, from its own start
    for mode in MODES:
        starts = [point.start for point in base if point.mode == mode and math.isfinite(point.start)]
        if starts:
            setattr(model, f"t_start_{mode[-1]}", float(np.mean(starts)))

    # Temperature terms, shared by both headers, as a ratio to the fit
    # temperature. A term linear in y left 1.6% at ss_cold and a cubic 0.03%,
    # so each power of tau takes a quartic in y.
    if temperature_points:
        if {point.mode for point in temperature_points} != set(MODES):
            raise FitError("the temperature terms need points through both headers")
        rows, ratios = [], []
        for point in temperature_points:
            tau = point.temp - t_fit
            y = float(model.ring_volts(point.mode, point.level)) - CENTRE
            rows.append([tau * y**power for power in range(5)] + [tau * tau * y**power for power in range(5)])
            ratios.append(point.freq / float(model.frequency(point.mode, point.level)) - 1)
        terms = _solve(rows, ratios, "the temperature terms")
        for number, name in enumerate(TEMPERATURE_TERMS):
            setattr(model, name, float(terms[number]))

    # VSS1 terms, one a header
    for mode in MODES:
        chosen = [point for point in vss1_points if point.mode == mode]
        if not chosen:
            continue
        shift = np.array([point.vss1 - vss1_fit for point in chosen])
        ratio = np.array([point.freq / float(model.frequency(mode, point.level)) - 1 for point in chosen])
        slope = _solve(shift[:, None], ratio, f"the VSS1 term through {mode}")[0]
        setattr(model, "s_a" if mode == "pa" else "s_b", float(slope))
    return model


def error_pct(model, points):
    """Largest model error against the given runs, in percent of the run."""
    if not points:
        raise FitError("no runs to compare")
    return max(abs(float(model.frequency(p.mode, p.level, p.temp, p.vss1)) / p.freq - 1) * 100 for p in points)
