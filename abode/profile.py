# Measured profile of the variants

from . import design
from .errors import InputError
from .files import ProjectPath, place_figure, shown
from .runs import EDGES, PROFILE_LIMIT, bench_of, post_log, profile_error, read_steps


def measured(folders, names, corners):
    """Steps of every variant at every corner, each from the one run folder that holds it; stops when two folders
    hold the same variant at a corner that is read."""
    steps = {}
    for name in names:
        bench = bench_of(name)
        for corner in corners:
            held = [folder for folder in folders if post_log(folder, bench, corner).parent.is_dir()]
            if len(held) > 1:
                raise InputError(", ".join(shown(folder) for folder in held),
                                 f"each holds spec/{bench}/{corner}, the run of {name} at {corner}; give every "
                                 f"variant and corner in one run folder only")
        found = read_steps(folders, bench, corners)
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


def caption(runs, sizing):
    """The inputs of a plot, as its caption names them."""
    return f"runs: {', '.join(shown(folder) for folder in runs)}; sizing: {shown(sizing)}"


def error_range(result):
    """Half the height of the e_n panel: half again the largest |e_n|, so that the errors fill the panel."""
    largest = max(abs(error) for entry in result.values() for error in entry["errors"])
    return max(1.5 * largest, 0.002)


def figure(result, names, corners, runs, sizing):
    """The measured steps against the ideal levels above, e_n and the limit below, and the inputs in a caption."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    variants = range(1, len(names) + 1)
    levels = [(index + 1) / len(names) for index in range(len(names))]
    drawn, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 7.4), sharex=True, height_ratios=(2, 1))
    upper.plot(variants, levels, "k-", label="ideal")
    for corner in corners:
        for edge, marker in (("rise", "o"), ("fall", "x")):
            entry = result[(corner, edge)]
            upper.plot(variants, entry["normalised"], marker, linestyle="none", markersize=4, label=f"{corner} {edge}")
            lower.plot(variants, entry["errors"], marker + "-", markersize=3, linewidth=0.6)
    upper.set_ylabel("dD_n / peak")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(True, linewidth=0.3)

    # Limit lines where the range reaches them, else a note
    half = error_range(result)
    if half > PROFILE_LIMIT:
        lower.axhline(PROFILE_LIMIT, color="r", linewidth=0.8, label=f"limit ±{PROFILE_LIMIT}")
        lower.axhline(-PROFILE_LIMIT, color="r", linewidth=0.8)
        lower.legend(fontsize=7, loc="upper right")
    else:
        lower.text(0.99, 0.96, f"limit ±{PROFILE_LIMIT} lies outside this range", transform=lower.transAxes,
                   ha="right", va="top", fontsize=7, color="r")
    lower.set_ylim(-half, half)
    lower.set_ylabel("e_n")
    lower.set_xlabel(f"variant n (level n / {len(names)} of the peak)")
    lower.grid(True, linewidth=0.3)
    drawn.suptitle("Variants between neighbours of their own kind, extracted, onecell bench")
    drawn.text(0.01, 0.005, caption(runs, sizing), fontsize=7, ha="left", va="bottom", wrap=True)
    drawn.tight_layout(rect=(0, 0.03, 1, 1))
    return drawn


def plot(result, names, corners, path, runs, sizing):
    """Write the figure to path, or stop naming path when it cannot be written."""
    from matplotlib import pyplot

    drawn = figure(result, names, corners, runs, sizing)
    try:
        return place_figure(drawn, path, "abode-profile-")
    finally:
        pyplot.close(drawn)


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
        print(f"wrote {shown(plot(result, names, corners, arguments.plot, arguments.runs, arguments.sizing))}")
    past = {corner: value for corner, value in worst.items() if value > PROFILE_LIMIT}
    if past:
        print(f"abode profile: past {PROFILE_LIMIT} at " + ", ".join(f"{corner} ({value:.4f})"
                                                                      for corner, value in past.items()))
        return 1
    print(f"abode profile: every corner within {PROFILE_LIMIT}")
    return 0


def arguments_of(command):
    command.add_argument("runs", nargs="+", metavar="RUNS",
                         help="folders of signoff sim runs of the variant benches; each variant at each corner "
                              "must be in one folder only")
    command.add_argument("--corners", default="tt,ss,ff",
                         help="comma-separated corners of the runs (default: %(default)s)")
    command.add_argument("--sizing", default=ProjectPath("design/dca.json"),
                         help="the sizing file that names the variants (default: %(default)s)")
    command.add_argument("--plot", help="write a plot of measured against ideal here (default: no plot)")
