import io
import math
from pathlib import Path

import numpy as np
from PIL import Image

# a committed figure must stay under this size
MOST_BYTES = 200_000
DPI = 90


class FigureError(RuntimeError):
    pass


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt



def save(figure, path, run):
    """Writes the figure with the run in a footer, and refuses a file past MOST_BYTES."""
    plt = pyplot()
    figure.text(0.01, 0.005, f"run: {run}", fontsize=7, color="0.35", ha="left", va="bottom")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # plots need no more than 256 colours, and a palette image is a third of the size
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png", bbox_inches="tight")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as drawn:
        drawn.convert("RGB").quantize(colors=256).save(path, format="PNG", optimize=True)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise FigureError(f"{path} is {size} bytes, past the {MOST_BYTES} that a committed figure may take")
    return path


def grid(count, columns):
    rows = max(1, math.ceil(count / columns))
    figure, axes = pyplot().subplots(rows, columns, figsize=(3.3 * columns, 2.6 * rows + 0.4), squeeze=False)
    for extra in axes.flat[count:]:
        extra.set_visible(False)
    return figure, list(axes.flat)


def kit_histograms(classes, path, run):
    """classes: [(class, [error per point in %], median in % or None)]."""
    if not classes:
        raise FigureError("no kit class to draw")
    figure, axes = grid(len(classes), 5)
    for axis, (kind, errors, median) in zip(axes, classes):
        errors = np.asarray(errors, dtype=float)
        shown = errors[np.isfinite(errors)]
        if shown.size:
            low, high = float(shown.min()), float(shown.max())
            if high - low < 1e-6 * max(1.0, abs(high)):
                low, high = low - 0.5, high + 0.5
            axis.hist(shown, bins=min(30, max(5, shown.size // 4)), range=(low, high), color="tab:blue")
        title = f"{kind}: {shown.size} points" if median is None else f"{kind}: median {median:.1f} %"
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("error against the kit (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    figure.suptitle("Library against the kit's tables, by arc class", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))
    return save(figure, path, run)


def method_ratios(classes, limit, path, run):
    """classes: [(class, {method: [(brute sigma, method sigma)]})], one panel a class."""
    if not classes:
        raise FigureError("no method class to draw")
    figure, axes = grid(len(classes), 3)
    from matplotlib import ticker

    markers = {"smos": ("o", "tab:orange"), "bpv": ("s", "tab:green")}
    for axis, (kind, by_method) in zip(axes, classes):
        for method, pairs in by_method.items():
            if not pairs:
                continue
            brute, other = np.array(pairs, dtype=float).T
            marker, colour = markers.get(method, ("x", "tab:gray"))
            axis.scatter(brute, other / brute, s=10, marker=marker, color=colour, label=method, alpha=0.7)
        axis.axhline(1.0, color="0.3", linewidth=0.8)
        axis.axhspan(1 - limit, 1 + limit, color="0.9", zorder=0)
        axis.set_title(kind, fontsize=9)
        axis.ticklabel_format(axis="x", useOffset=False)
        axis.xaxis.set_major_locator(ticker.MaxNLocator(4))
        axis.set_xlabel("brute sigma (fJ)", fontsize=8)
        axis.set_ylabel("sigma over brute", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.suptitle(f"smos and bpv sigma of every energy event over brute's (band: the {limit:.0%} class limit)",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))
    return save(figure, path, run)


def sensitivities(cell, events, parameters, values, path, run):
    """values: events by parameters, the energy moved by one per-device sigma of each parameter, in fJ."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(events), len(parameters)) or not values.size:
        raise FigureError(f"{cell}: {values.shape} sensitivities for {len(events)} events and "
                          f"{len(parameters)} parameters")
    height = min(14.0, 1.6 + 0.11 * len(events))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(min(14.0, 2.5 + 0.22 * len(parameters)), height))
    bound = float(np.max(np.abs(values))) or 1.0
    image = axis.imshow(values, aspect="auto", cmap="RdBu_r", vmin=-bound, vmax=bound, interpolation="nearest")
    axis.set_xticks(range(len(parameters)))
    axis.set_xticklabels(parameters, rotation=90, fontsize=6)
    # every event is labelled up to the 160 of sg13g2_a221oi_1
    step = max(1, math.ceil(len(events) / 170))
    axis.set_yticks(range(0, len(events), step))
    axis.set_yticklabels(events[::step], fontsize=5 if len(events) > 60 else 6)
    colour = figure.colorbar(image, ax=axis)
    colour.set_label("fJ per device sigma", fontsize=8)
    axis.set_title(f"{cell}: bpv sensitivity of each event's energy to each device parameter", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, path, run)


def round_trip(constants, limit, deviations, path, run):
    """constants: [(name, recovered over injected, expected error, observable)]."""
    if not constants:
        raise FigureError("no round-trip constant to draw")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7.5, 3.6))
    for number, (name, ratio, expected, observable) in enumerate(constants):
        colour = "tab:blue" if observable else "0.6"
        axis.errorbar(number, ratio, yerr=deviations * expected, fmt="o", color=colour, capsize=3)
    axis.axhline(1.0, color="0.3", linewidth=0.8)
    axis.axhspan(1 - limit, 1 + limit, color="0.9", zorder=0)
    axis.set_xticks(range(len(constants)))
    axis.set_xticklabels([name for name, *_ in constants], rotation=30, fontsize=8, ha="right")
    axis.set_ylabel("recovered over injected", fontsize=8)
    axis.set_title(f"Round trip: recovered constants with {deviations} expected errors (grey: not observable), "
                   f"band {limit:.0%}", fontsize=9)
    axis.tick_params(labelsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path, run)
