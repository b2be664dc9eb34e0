# Measured profile of the variants

from pathlib import Path

from . import design
from .errors import InputError
from .runs import EDGES, PROFILE_LIMIT, bench_of, profile_error, read_steps


def measured(folders, names, corners):
    """Steps of every variant at every corner, each from the first of the run folders that holds it."""
    steps = {}
    for name in names:
        found = read_steps(folders, bench_of(name), corners)
        for corner in corners:
            if corner not in found:
                held = ", ".join(map(str, folders))
                raise InputError(folders[0], f"no run of {bench_of(name)} at {corner} in {held}")
            steps[(name, corner)] = found[corner][0]
    return steps


def profile(steps, names, corners):
    """dD_n / peak, e_n and the worst |e_n| of each corner and edge, over the variants' levels."""
    levels = [(index + 1) / len(names) for index in range(len(names))]
    result = {}
    for corner in corners:
        for edge in EDGES:
            values = [steps[(name, corner)][edge] for name in names]
            worst, index, errors = profile_error(values, levels)
            peak = max(values)
            result[(corner, edge)] = {
                "normalised": [value / peak for value in values],
                "errors": errors,
                "worst": worst,
                "worst_variant": names[index],
                "peak_ps": peak,
            }
    return result


def report(result, names, corners):
    print("measured dD_n / peak, rising / falling:")
    print(f"  {'variant':<13} {'ideal':>6}  " + "  ".join(f"{corner:>13}" for corner in corners))
    for index, name in enumerate(names):
        cells = [f"{result[(corner, 'rise')]['normalised'][index]:.4f}/{result[(corner, 'fall')]['normalised'][index]:.4f}"
                 for corner in corners]
        print(f"  {name:<13} {(index + 1) / len(names):>6.4f}  " + "  ".join(f"{cell:>13}" for cell in cells))
    worst = {}
    for corner in corners:
        edge = max(EDGES, key=lambda key: result[(corner, key)]["worst"])
        entry = result[(corner, edge)]
        worst[corner] = entry["worst"]
        print(f"  worst at {corner}: {entry['worst']:.4f} ({entry['worst_variant']}, {edge}), "
              f"peak {result[(corner, 'rise')]['peak_ps']:.2f} / {result[(corner, 'fall')]['peak_ps']:.2f} ps")
    return worst


def plot(result, names, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    levels = [(index + 1) / len(names) for index in range(len(names))]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 7), sharex=True, height_ratios=(2, 1))
    upper.plot(range(1, len(names) + 1), levels, "k-", label="ideal")
    for corner in corners:
        for edge, marker in (("rise", "o"), ("fall", "x")):
            entry = result[(corner, edge)]
            upper.plot(range(1, len(names) + 1), entry["normalised"], marker, linestyle="none", markersize=4,
                       label=f"{corner} {edge}")
            lower.plot(range(1, len(names) + 1), entry["errors"], marker + "-", markersize=3, linewidth=0.6,
                       label=f"{corner} {edge}")
    for limit in (PROFILE_LIMIT, -PROFILE_LIMIT):
        lower.axhline(limit, color="r", linewidth=0.8)
    upper.set_ylabel("dD_n / peak")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(True, linewidth=0.3)
    lower.set_ylabel("e_n")
    lower.set_xlabel("variant n (level n / 16 of the peak)" if len(names) == 16 else "variant n")
    lower.grid(True, linewidth=0.3)
    figure.suptitle("Variants between neighbours of their own kind, extracted, onecell bench")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return path


def main(arguments):
    data = design.load(arguments.sizing)
    names = list(data["cells"])
    corners = [corner.strip() for corner in arguments.corners.split(",") if corner.strip()]
    if not corners:
        raise InputError("--corners", "no corner given")
    steps = measured(arguments.runs, names, corners)
    result = profile(steps, names, corners)
    worst = report(result, names, corners)
    if arguments.plot:
        print(f"wrote {plot(result, names, corners, arguments.plot)}")
    past = {corner: value for corner, value in worst.items() if value > PROFILE_LIMIT}
    if past:
        print(f"abode profile: past {PROFILE_LIMIT} at " + ", ".join(f"{corner} ({value:.4f})"
                                                                      for corner, value in past.items()))
        return 1
    print(f"abode profile: every corner within {PROFILE_LIMIT}")
    return 0


def arguments_of(command):
    command.add_argument("runs", nargs="+", help="folders of signoff sim runs of the variant benches")
    command.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners of the runs")
    command.add_argument("--sizing", default=str(design.DEFAULT))
    command.add_argument("--plot", help="write a plot of measured against ideal here")
