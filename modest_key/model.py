"""Start-up error model of the array: stable fraction and masked bit error at a skew code.

Every voltage is a skew as mk_skew_ref applies it (VSK), in volts, at the cell's skew switches before the release.

A cell's offset s is the negated skew toward 1 at which its start-up value changes: the cell starts at 1 when
the applied skew u toward 1 satisfies s + u + n > 0. Its flip point, signed toward its preferred value
p = sign(s), is x = p·s. The noise n on the decision is Gaussian with sigma

    sigma_u = sigma_n / g                                                                   (1)

where sigma_n is the differential node noise at the metastable point and g the share of the applied skew that
the nodes still hold when the ramp starts.

Enrollment runs three power-ups at 27 C and 1.20 V: plain (t1), toward 0 with VSK(c) (t2) and toward 1 (t3).
A cell is marked stable when t1 = t2 = 1 or t1 = t3 = 0, so

    P_stable(s) = Phi(s/sigma_u)·Phi((s - V)/sigma_u) + Phi(-s/sigma_u)·Phi(-(s + V)/sigma_u),  V = VSK(c)     (2)

At each end j of the range (-40 and 85 C, 1.08 and 1.32 V) the offset drifts to s_j. The drift, taken in the
direction of the preference so that a negative drift is toward the other value,

    w_j = p·(s_j - s)                                                                       (3)

is fitted across the cells as a Gaussian whose mean follows the flip point,

    w_j = alpha_j·x + beta_j + e_j,   (e_1 .. e_4) ~ N(0, C)                                (4)

where C is the covariance of the four ends' residuals over the cells (the two cold ends move together, and
against the hot ones). A stable cell whose response t1 is its preference repeats it at every end with

    R(x) = P(x + alpha_j·x + beta_j + e_j + n_j > 0 for every j)                            (5)

and one marked with the other value (t1 against its preference, by noise) with

    A(x) = P(x + alpha_j·x + beta_j + e_j + n_j < 0 for every j)

where each later power-up has its own noise n_j ~ N(0, sigma_u). Both are taken over a fixed-seed sample of
DRAWS Gaussian draws.

With s ~ N(mu_s, sigma_s), fitted to the cells at enrollment, the model gives

    stable fraction  F = integral of P_stable(s)·N(s) ds                                    (6)
    masked error     E = integral of [Phi(x/sigma_u)·Phi((x - V)/sigma_u)·(1 - R(x))
                          + Phi(-x/sigma_u)·Phi(-(x + V)/sigma_u)·(1 - A(x))]·N(s) ds / F  (7)

The Gaussians carry the tail beyond the cells simulated. Beside them, the count is the cells simulated that are
marked stable without noise (x > V) and whose offset changes sign at some end (x + w_j < 0).

The cells file holds one cell a line, its offset s in mV at enrollment and then at each end; lines starting
with # are comments and the first other line names the columns. Cited: the separatrix and the skewed power-up
tests, and node noise as the square root of kT/C, from Estimation during Design Phases of Suitable SRAM Cells
for PUF Applications Using Separatrix and Mismatch Metrics (Sections 3.2 and 4.1).
"""

import argparse
import math
import statistics
import sys
from dataclasses import dataclass

import numpy

ENROLLMENT = "enroll"
ENDS = ("cold_low", "cold_high", "hot_low", "hot_high")
COLUMNS = ("cell", ENROLLMENT) + ENDS
MIN_CELLS = 100
# integration grid, in sigmas of s either side of its mean
SPAN = 8.0
POINTS = 4001
# draws of the drift residuals and the noise, and the flip points at which R and A are tabulated
DRAWS = 20000
SEED = 1
TABLE = 321


class ModelError(ValueError):
    pass


@dataclass
class Cells:
    """Offsets in volts: enrollment, and each end by name."""
    enroll: list
    ends: dict


def parse_cells(text, name="cells", min_cells=MIN_CELLS):
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines:
        raise ModelError(f"{name}: empty")
    header = lines[0].split()
    if tuple(header) != COLUMNS:
        raise ModelError(f"{name}: columns {' '.join(header)!r}, {' '.join(COLUMNS)!r} expected")
    rows = []
    for number, line in enumerate(lines[1:], 1):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ModelError(f"{name}: row {number} has {len(words)} values, {len(COLUMNS)} expected")
        try:
            values = [float(word) * 1e-3 for word in words[1:]]
        except ValueError:
            raise ModelError(f"{name}: row {number} is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{name}: row {number} is not finite: {line!r}")
        rows.append(values)
    if len(rows) < min_cells:
        raise ModelError(f"{name}: {len(rows)} cells, at least {min_cells} expected")
    return Cells([row[0] for row in rows], {end: [row[1 + index] for row in rows] for index, end in enumerate(ENDS)})


def read_cells(path, min_cells=MIN_CELLS):
    with open(path) as stream:
        return parse_cells(stream.read(), str(path), min_cells)


def format_cells(cells):
    lines = [" ".join(COLUMNS)]
    for index, offset in enumerate(cells.enroll):
        values = [offset] + [cells.ends[end][index] for end in ENDS]
        lines.append(" ".join([str(index)] + [f"{value * 1e3:.4f}" for value in values]))
    return "\n".join(lines) + "\n"


def phi(z):
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


def step(value, sigma):
    """Phi(value/sigma), a step where sigma is zero."""
    if sigma > 0:
        return phi(value / sigma)
    return 1.0 if value > 0 else 0.0


def decision_sigma(node_noise, gain):
    """Equation 1: node noise referred to the applied skew."""
    if not gain > 0 or node_noise < 0:
        raise ModelError(f"the release gain {gain:g} and the node noise {node_noise:g} V give no skew noise")
    return node_noise / gain


def stable_probability(s, vsk, sigma):
    """Equation 2."""
    return step(s, sigma) * step(s - vsk, sigma) + step(-s, sigma) * step(-(s + vsk), sigma)


def drifts(cells, end):
    """Equation 3, for every cell at one end."""
    return [(1.0 if offset >= 0 else -1.0) * (later - offset) for offset, later in zip(cells.enroll, cells.ends[end])]


@dataclass
class Drift:
    alpha: float
    beta: float
    sigma: float


def fit_drift(flips, drifts):
    """Equation 4, least squares of one end's drift against the flip point."""
    if len(flips) != len(drifts) or len(flips) < 3:
        raise ModelError("the drift fit needs at least three cells with a flip point and a drift each")
    mean_x, mean_w = statistics.fmean(flips), statistics.fmean(drifts)
    spread = sum((x - mean_x) ** 2 for x in flips)
    alpha = sum((x - mean_x) * (w - mean_w) for x, w in zip(flips, drifts)) / spread if spread > 0 else 0.0
    beta = mean_w - alpha * mean_x
    residuals = [w - alpha * x - beta for x, w in zip(flips, drifts)]
    sigma = math.sqrt(sum(r * r for r in residuals) / (len(flips) - 2))
    return Drift(alpha, beta, sigma)


def flip_probability(x, drift, sigma):
    """One end alone: the chance to read the other value."""
    return step(-(x + drift.alpha * x + drift.beta), math.hypot(drift.sigma, sigma))


class Ends:
    """Equation 5: R(x) and A(x) over the four ends, from the drift fits and the residuals' covariance."""

    def __init__(self, drifts, covariance, sigma, top):
        self.alpha = numpy.array([drift.alpha for drift in drifts])
        self.beta = numpy.array([drift.beta for drift in drifts])
        generator = numpy.random.default_rng(SEED)
        covariance = numpy.asarray(covariance, dtype=float).reshape(len(drifts), len(drifts))
        residuals = generator.multivariate_normal(numpy.zeros(len(drifts)), covariance, DRAWS, method="eigh")
        self.draws = residuals + sigma * generator.standard_normal((DRAWS, len(drifts)))
        self.x = numpy.linspace(0.0, top, TABLE)
        self.repeat, self.against = zip(*(self.probabilities(x) for x in self.x))

    def probabilities(self, x):
        margins = x + self.alpha * x + self.beta + self.draws
        return float(numpy.mean(numpy.all(margins > 0, axis=1))), float(numpy.mean(numpy.all(margins < 0, axis=1)))

    def at(self, x):
        return float(numpy.interp(x, self.x, self.repeat)), float(numpy.interp(x, self.x, self.against))


@dataclass
class Figures:
    code: int
    vsk: float
    stable: float
    masked_error: float


def figures(mean, sigma_s, vsk, sigma, ends, code=None):
    """Equations 6 and 7 by the trapezoidal rule over the Gaussian of s."""
    if not sigma_s > 0:
        raise ModelError(f"the spread of the offsets is {sigma_s:g} V")
    stable = error = 0.0
    width = 2 * SPAN * sigma_s / (POINTS - 1)
    for point in range(POINTS):
        s = mean - SPAN * sigma_s + point * width
        weight = math.exp(-0.5 * ((s - mean) / sigma_s) ** 2) / (sigma_s * math.sqrt(2 * math.pi)) * width
        if point in (0, POINTS - 1):
            weight /= 2
        x = abs(s)
        kept = step(x, sigma) * step(x - vsk, sigma)
        against = step(-x, sigma) * step(-(x + vsk), sigma)
        stable += (kept + against) * weight
        if ends is not None:
            repeat, opposite = ends.at(x)
            error += (kept * (1 - repeat) + against * (1 - opposite)) * weight
    return Figures(code, vsk, stable, error / stable if stable > 0 else float("nan"))


def stable_fraction(mean, sigma_s, vsk, sigma):
    """Equation 6 alone."""
    return figures(mean, sigma_s, vsk, sigma, None).stable


def count(cells, vsk):
    """Cells marked stable without noise, and those of them whose offset changes sign at some end."""
    marked = flipped = 0
    for index, offset in enumerate(cells.enroll):
        if abs(offset) > vsk:
            marked += 1
            flipped += any(abs(offset) + drifts(cells, end)[index] < 0 for end in ENDS)
    return marked, flipped


@dataclass
class Model:
    mean: float
    sigma_s: float
    sigma: float
    drifts: dict
    covariance: list
    raw_sigmas: dict

    def __post_init__(self):
        top = abs(self.mean) + SPAN * self.sigma_s
        self.ends = Ends(list(self.drifts.values()), self.covariance, self.sigma, top)

    def at(self, code, vsk):
        return figures(self.mean, self.sigma_s, vsk, self.sigma, self.ends, code)


def fit(cells, node_noise, gain):
    """The model's parameters from the cells' offsets, the node noise and the release gain."""
    if len(cells.enroll) < 3:
        raise ModelError("the fit needs at least three cells")
    flips = [abs(offset) for offset in cells.enroll]
    fitted = {end: fit_drift(flips, drifts(cells, end)) for end in ENDS}
    residuals = numpy.array([[w - fitted[end].alpha * x - fitted[end].beta for x, w in zip(flips, drifts(cells, end))]
                             for end in ENDS])
    covariance = (residuals @ residuals.T / (len(flips) - 2)).tolist()
    raw = {end: statistics.stdev([later - offset for later, offset in zip(cells.ends[end], cells.enroll)])
           for end in ENDS}
    return Model(statistics.fmean(cells.enroll), statistics.stdev(cells.enroll), decision_sigma(node_noise, gain),
                 fitted, covariance, raw)


def parse_codes(text, name="vsk"):
    """VSK of each code: lines 'code volts', every code 0 to 15 once."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        try:
            code, volts = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise ModelError(f"{name}: line {number} is not 'code volts': {line!r}") from None
        if len(words) != 2 or not 0 <= code <= 15 or code in table or not math.isfinite(volts) or volts <= 0:
            raise ModelError(f"{name}: line {number} is not a new code 0 to 15 with a positive VSK: {line!r}")
        table[code] = volts
    if sorted(table) != list(range(16)):
        raise ModelError(f"{name}: codes {sorted(table)}, 0 to 15 expected")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="stable fraction and masked bit error from the cells' offsets")
    parser.add_argument("cells", help="offsets in mV: cell enroll cold_low cold_high hot_low hot_high")
    parser.add_argument("codes", help="VSK in volts of each skew code: code volts")
    parser.add_argument("--noise-mv", type=float, required=True, help="differential node noise, mV rms")
    parser.add_argument("--gain", type=float, required=True, help="share of the skew held when the ramp starts")
    parser.add_argument("--code", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        cells = read_cells(arguments.cells)
        with open(arguments.codes) as stream:
            codes = parse_codes(stream.read(), arguments.codes)
        model = fit(cells, arguments.noise_mv * 1e-3, arguments.gain)
        if arguments.code not in codes:
            raise ModelError(f"code {arguments.code} is not 0 to 15")
    except (OSError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    report(model, cells, codes, arguments.code)
    return 0


def report(model, cells, codes, code, out=None):
    """The figures at the code, its neighbours and the fit, as 'name = value' lines."""
    out = out or sys.stdout
    chosen = model.at(code, codes[code])
    print(f"stable_pct = {100 * chosen.stable:.3f}", file=out)
    print(f"masked_ber_pct = {100 * chosen.masked_error:.4f}", file=out)
    for neighbour in (code - 1, code + 1):
        if neighbour in codes:
            other = model.at(neighbour, codes[neighbour])
            print(f"stable_pct_c{neighbour} = {100 * other.stable:.3f}", file=out)
            print(f"masked_ber_pct_c{neighbour} = {100 * other.masked_error:.4f}", file=out)
    print(f"flip_mean_mv = {1e3 * model.mean:.3f}", file=out)
    print(f"flip_sigma_mv = {1e3 * model.sigma_s:.3f}", file=out)
    for end, drift in model.drifts.items():
        print(f"drift_sigma_{end}_mv = {1e3 * drift.sigma:.3f}", file=out)
        print(f"drift_mean_{end}_mv = {1e3 * drift.beta:.3f}", file=out)
        print(f"drift_slope_{end} = {drift.alpha:.4f}", file=out)
        print(f"drift_raw_sigma_{end}_mv = {1e3 * model.raw_sigmas[end]:.3f}", file=out)
    print(f"drift_sigma_mv = {1e3 * max(drift.sigma for drift in model.drifts.values()):.3f}", file=out)
    print(f"drift_ratio = {max(drift.sigma for drift in model.drifts.values()) / model.sigma_s:.4f}", file=out)
    print(f"drift_raw_ratio = {max(model.raw_sigmas.values()) / model.sigma_s:.4f}", file=out)
    print(f"noise_skew_mv = {1e3 * model.sigma:.3f}", file=out)
    marked, flipped = count(cells, codes[code])
    print(f"cells = {len(cells.enroll)}", file=out)
    print(f"stable_count = {marked}", file=out)
    print(f"flip_count = {flipped}", file=out)


if __name__ == "__main__":
    sys.exit(main())
