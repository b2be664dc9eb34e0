# Spectrum of output edges

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

from .errors import InputError
from .files import place_figure, shown

COLUMNS = ("time_s", "edge", "phase")
EDGE_NAMES = {"rise": True, "fall": False}
PHASES = ("fixed", "spread")
PERIOD_TOLERANCE = 0.001
AGREEMENT_DB = 0.1

# The times of an unmodulated clock carry rounding near 1e-18 s, so a period jitter within 1 fs counts as none
ZERO_JITTER_S = 1e-15

# A fixed line below this share of 1/(n·pi), the largest that any duty gives, is rounding, not a line
VANISHED_LINE = 1e-6

# Point samples move every edge by up to one step, so the grid puts this many samples into the shortest high or
# low time. On the committed edge files that is a step near 1 ps, and the FFT then agrees with the series within
# 0.001 dB, while 16 samples miss by up to 0.3 dB
SAMPLES_PER_SPACING = 4096
MAX_SAMPLES = 2 ** 24


class Edge(NamedTuple):
    time: float
    rising: bool
    line: int


class Clock(NamedTuple):
    """One period of a two-level waveform: its rising and falling edges from the first rising edge on."""
    rises: numpy.ndarray
    falls: numpy.ndarray
    period: float


# Edge file

def read_edges(path):
    """The edges of each phase, in time order, each with its line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(path, f"cannot read the edge file ({error.strerror})")
    except UnicodeDecodeError:
        raise InputError(path, "the edge file is not text")

    header, phases, previous = None, {phase: [] for phase in PHASES}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            for name in COLUMNS:
                if name not in fields:
                    raise InputError(path, f"no column {name} in the header", number)
            header = fields
            continue
        if len(fields) != len(header):
            raise InputError(path, f"{len(fields)} fields where the header has {len(header)}", number)
        row = dict(zip(header, fields))

        # One edge
        try:
            time = float(row["time_s"])
        except ValueError:
            time = math.nan
        if not math.isfinite(time):
            raise InputError(path, f"garbled time {row['time_s']!r}", number)
        if row["edge"] not in EDGE_NAMES:
            raise InputError(path, f"edge {row['edge']!r} is neither rise nor fall", number)
        if row["phase"] not in PHASES:
            raise InputError(path, f"phase {row['phase']!r} is neither fixed nor spread", number)
        if previous is not None and time <= previous.time:
            raise InputError(path, f"time {row['time_s']} s is not later than the row at line {previous.line}", number)
        edge = Edge(time, EDGE_NAMES[row["edge"]], number)

        # Rising and falling edges take turns within a phase
        own = phases[row["phase"]]
        if not own and not edge.rising:
            raise InputError(path, f"the {row['phase']} rows must start with a rising edge", number)
        if own and own[-1].rising == edge.rising:
            raise InputError(path, f"two {row['edge']} edges in a row in the {row['phase']} rows, the other at line "
                                   f"{own[-1].line}", number)
        own.append(edge)
        previous = edge
    if header is None:
        raise InputError(path, "no header line")
    return phases


def fixed_clock(path, edges, f0):
    """The whole periods of the fixed rows as one period, and T0, their mean period."""
    rises = [edge for edge in edges if edge.rising]
    falls = [edge for edge in edges if not edge.rising]
    periods = max(len(rises) - 1, 0)
    if periods < 2:
        raise InputError(path, f"the fixed rows hold {periods} whole period{'' if periods == 1 else 's'}, at least 2 are needed",
                         edges[-1].line if edges else None)
    nominal = 1 / f0
    for before, after in zip(rises, rises[1:]):
        period = after.time - before.time
        if abs(period / nominal - 1) > PERIOD_TOLERANCE:
            raise InputError(path, f"the fixed period that ends here is {period * 1e9:.6g} ns, "
                                   f"{(period / nominal - 1) * 100:+.4f} % off 1/f0 = {nominal * 1e9:.6g} ns, past "
                                   f"{PERIOD_TOLERANCE * 100:g} %", after.line)
    start = rises[0].time
    clock = Clock(numpy.array([edge.time - start for edge in rises[:periods]]),
                  numpy.array([edge.time - start for edge in falls[:periods]]), rises[-1].time - start)
    return clock, periods, clock.period / periods


def spread_clock(path, edges, cells, t0):
    """The spread rows as one modulation period of 2N·T0, and the period jitter of their rising edges, where
    ZERO_JITTER_S or less counts as none."""
    expected = 4 * cells
    if len(edges) != expected:
        line = edges[expected].line if len(edges) > expected else (edges[-1].line if edges else None)
        raise InputError(path, f"the spread rows hold {len(edges)} edges, not 4N = {expected} (N = {cells})", line)
    rises = [edge for edge in edges if edge.rising]
    falls = [edge for edge in edges if not edge.rising]
    period = 2 * cells * t0
    start, end = rises[0].time, rises[0].time + period
    if falls[-1].time >= end:
        raise InputError(path, f"the last falling edge lies {(falls[-1].time - end) * 1e12:.6g} ps past one "
                               f"modulation period (2N·T0 = {period * 1e9:.6g} ns) from the first rising edge",
                         falls[-1].line)

    # The last period ends on the first rising edge of the next modulation period
    ends = [edge.time for edge in rises[1:]] + [end]
    jitter = [after - before.time - t0 for before, after in zip(rises, ends)]
    jitter = [0.0 if abs(value) <= ZERO_JITTER_S else value for value in jitter]
    check_sign(path, jitter, rises, cells)
    clock = Clock(numpy.array([edge.time - start for edge in rises]),
                  numpy.array([edge.time - start for edge in falls]), period)
    return clock, jitter


def check_sign(path, jitter, rises, cells):
    """The period jitter keeps one sign for exactly N periods and takes the other for the next N; a phase without
    any period jitter passes."""
    signs = [0 if value == 0 else (1 if value > 0 else -1) for value in jitter]
    if not any(signs):
        return
    first = signs[0]
    kept = next((index for index, sign in enumerate(signs) if sign != first or sign == 0), len(signs))
    if kept != cells:
        index = min(kept, cells)
        if signs[index] == 0:
            found = f"period {index + 1} of the spread rows, from this rising edge, has no period jitter"
        else:
            found = f"the period jitter of the spread rows keeps its sign for {kept} periods"
        raise InputError(path, f"{found}, and it must keep one sign for exactly N = {cells} periods and then take "
                               f"the other", rises[index].line)
    for index in range(cells, 2 * cells):
        if signs[index] != -first:
            raise InputError(path, f"period {index + 1} of the spread rows, from this rising edge, does not take the "
                                   f"opposite sign of periods 1 to {cells}", rises[index].line)


# Lines

def lines(clock, orders):
    """|c_m| of the waveform's Fourier series at the orders m, from its edges in closed form."""
    orders = numpy.asarray(orders, dtype=float)
    omega = 2 * numpy.pi * orders / clock.period
    high = (numpy.exp(-1j * numpy.outer(omega, clock.rises)) - numpy.exp(-1j * numpy.outer(omega, clock.falls)))
    return numpy.abs(high.sum(axis=1) / (1j * omega * clock.period))


def sample_count(clock, orders, per_spacing):
    """Samples over one period: per_spacing of them in the shortest high or low time, as a power of two, enough
    for the highest order and at most MAX_SAMPLES."""
    times = numpy.sort(numpy.concatenate([clock.rises, clock.falls, [clock.period]]))
    spacing = numpy.diff(times).min()
    fine = 2 ** math.ceil(math.log2(clock.period / spacing * per_spacing))
    return max(min(fine, MAX_SAMPLES), 2 ** math.ceil(math.log2(4 * max(orders))))


def sampled_lines(clock, orders, per_spacing=None):
    """|c_m| at the orders m from numpy's FFT of the waveform sampled over one period, and the sample count."""
    samples = sample_count(clock, orders, per_spacing or SAMPLES_PER_SPACING)
    grid = numpy.arange(samples) * (clock.period / samples)
    level = (numpy.searchsorted(clock.rises, grid, side="right")
             - numpy.searchsorted(clock.falls, grid, side="right")).astype(float)
    return numpy.abs(numpy.fft.rfft(level))[numpy.asarray(orders)] / samples, samples


def band(harmonic, cells):
    """Orders of the spread lines from (n - 0.5)·f0 to (n + 0.5)·f0, both ends included."""
    return numpy.arange(2 * cells * harmonic - cells, 2 * cells * harmonic + cells + 1)


def largest_in_band(orders, amplitudes, harmonic, cells):
    """The order and amplitude of the largest line in the band; lines outside it are passed over."""
    inside = numpy.isin(orders, band(harmonic, cells))
    index = numpy.flatnonzero(inside)[numpy.argmax(numpy.asarray(amplitudes)[inside])]
    return int(orders[index]), float(amplitudes[index])


def eq1_db(delta, harmonic, f0, fm):
    """Eq. (1) of the reference paper, 10·log10(δ·n·f0 / fm), evaluated by sympy; None at δ = 0."""
    import sympy

    if delta <= 0:
        return None
    d, n, f, m = sympy.symbols("delta n f0 fm", positive=True)
    attenuation = 10 * sympy.log(d * n * f / m, 10)
    values = {d: sympy.Float(delta, 30), n: sympy.Integer(harmonic), f: sympy.Float(f0, 30), m: sympy.Float(fm, 30)}
    return float(attenuation.subs(values).evalf(30))


def measure(path, harmonic, f0, cells, per_spacing=None):
    """Every figure of one edge file."""
    if harmonic < 1:
        raise InputError("--harmonic", f"{harmonic} is below 1")
    if not (math.isfinite(f0) and f0 > 0):
        raise InputError("--f0", f"{f0} is not a frequency")
    if cells < 1:
        raise InputError("--cells", f"{cells} is not a cell count")
    phases = read_edges(path)
    fixed, repeats, t0 = fixed_clock(path, phases["fixed"], f0)
    spread, jitter = spread_clock(path, phases["spread"], cells, t0)

    # Fixed line at n·f0
    fixed_line = float(lines(fixed, [repeats * harmonic])[0])
    if fixed_line * harmonic * math.pi < VANISHED_LINE:
        duty = numpy.mean(fixed.falls - fixed.rises) / t0
        raise InputError(path, f"the fixed clock has no line at {harmonic}·f0 (its duty is {duty * 100:.4f} %), so "
                               f"there is nothing to attenuate there; choose another --harmonic")

    # Spread lines in the band, and the same by FFT
    orders = band(harmonic, cells)
    order, spread_line = largest_in_band(orders, lines(spread, orders), harmonic, cells)
    sampled, samples = sampled_lines(spread, orders, per_spacing)
    fm = 1 / spread.period
    delta = max(abs(value) for value in jitter) / t0
    return {
        "attenuation_db": 20 * math.log10(fixed_line / spread_line),
        "attenuation_fft_db": 20 * math.log10(fixed_line / float(sampled.max())),
        "eq1_db": eq1_db(delta, harmonic, 1 / t0, fm),
        "delta": delta,
        "fm_hz": fm,
        "largest_line_hz": order * fm,
        "fft_samples": samples,
        "fixed": fixed, "repeats": repeats, "spread": spread, "fixed_line": fixed_line, "t0": t0,
    }


# Plot

def figure(result, harmonic, cells, path):
    """Spread and fixed lines around n·f0 relative to the fixed line, eq. (1) and the band marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    floor = -60.0
    f0 = 1 / result["t0"]
    orders = numpy.arange(max(round(2 * cells * (harmonic - 0.6)), 1), round(2 * cells * (harmonic + 0.6)) + 1)
    relative = 20 * numpy.log10(numpy.maximum(lines(result["spread"], orders) / result["fixed_line"], 1e-12))
    frequencies = orders * result["fm_hz"] / 1e6

    drawn, axes = pyplot.subplots(figsize=(8, 4.6))
    # The fixed line goes behind, because a spread line lies at n·f0 too
    axes.vlines([harmonic * f0 / 1e6], floor, 0, color="0.7", linewidth=5, zorder=1,
                label=f"fixed line at {harmonic}·f0 (0 dB)")
    axes.vlines(frequencies, floor, numpy.maximum(relative, floor), color="C0", linewidth=1.2, zorder=2,
                label="spread lines")
    for edge in (harmonic - 0.5, harmonic + 0.5):
        axes.axvline(edge * f0 / 1e6, color="0.5", linestyle=":", linewidth=0.8)
    if result["eq1_db"] is not None:
        axes.axhline(-result["eq1_db"], color="r", linestyle="--", linewidth=0.9,
                     label=f"eq. (1): {-result['eq1_db']:.2f} dB")
    axes.plot([result["largest_line_hz"] / 1e6], [-result["attenuation_db"]], "o", color="C1",
              label=f"largest spread line: {-result['attenuation_db']:.2f} dB")
    axes.set_ylim(floor, 5)
    axes.set_xlabel(f"frequency (MHz), band from {harmonic - 0.5:g}·f0 to {harmonic + 0.5:g}·f0 dotted")
    axes.set_ylabel("line relative to the fixed line (dB)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    drawn.suptitle(f"Zero-RBW lines around {harmonic}·f0, N = {cells}, fm = {result['fm_hz'] / 1e3:.6g} kHz")
    drawn.text(0.01, 0.005, f"edges: {shown(path)}", fontsize=7, ha="left", va="bottom")
    drawn.tight_layout(rect=(0, 0.03, 1, 1))
    return drawn


def plot(result, harmonic, cells, path, target):
    """Write the figure to target, or stop naming target when it cannot be written."""
    from matplotlib import pyplot

    drawn = figure(result, harmonic, cells, path)
    try:
        return place_figure(drawn, target, "abode-spectrum-")
    finally:
        pyplot.close(drawn)


def main(arguments):
    result = measure(arguments.edges, arguments.harmonic, arguments.f0, arguments.cells)
    print(f"reading {shown(arguments.edges)}")
    print(f"attenuation_db = {result['attenuation_db']:.4f}")
    print(f"attenuation_fft_db = {result['attenuation_fft_db']:.4f}")
    if result["eq1_db"] is not None:
        print(f"eq1_db = {result['eq1_db']:.4f}")
    print(f"delta = {result['delta']:.6f}")
    print(f"fm_hz = {result['fm_hz']:.1f}")
    print(f"largest_line_hz = {result['largest_line_hz']:.1f}")
    print(f"fft_samples = {result['fft_samples']}")
    if arguments.plot:
        print(f"wrote {shown(plot(result, arguments.harmonic, arguments.cells, arguments.edges, arguments.plot))}")
    difference = abs(result["attenuation_db"] - result["attenuation_fft_db"])
    if difference > AGREEMENT_DB:
        print(f"abode spectrum: the exact series and the FFT of {result['fft_samples']} samples differ by "
              f"{difference:.4f} dB, past {AGREEMENT_DB} dB", file=sys.stderr)
        return 1
    if result["eq1_db"] is None:
        print("abode spectrum: eq. (1) has no value without period jitter", file=sys.stderr)
    return 0


def arguments_of(command):
    command.add_argument("edges", metavar="EDGES",
                         help="CSV of output edges with the columns time_s, edge (rise or fall) and phase (fixed or "
                              "spread)")
    command.add_argument("--harmonic", type=int, default=5, help="the harmonic n of f0 (default: %(default)s)")
    command.add_argument("--f0", type=float, default=100e6, help="the clock frequency in Hz (default: %(default)s)")
    command.add_argument("--cells", type=int, default=32, help="the array's cell count N (default: %(default)s)")
    command.add_argument("--plot", help="write a plot of the lines around n·f0 here (default: no plot)")
