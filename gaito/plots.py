"""Plots of the datasheet, small PNGs drawn with matplotlib's Agg backend."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE_IN = (6.0, 4.0)
DPI = 100
BAND_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def tuning(path, corners, curves, ends, vtune_range):
    """Model carrier against vtune, one panel per corner, with transistor end points as markers."""
    plt.rcParams.update({"font.size": 7})
    figure, axes = plt.subplots(2, 2, figsize=SIZE_IN, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, corners):
        for band, colour in zip(sorted(curves[corner]), BAND_COLOURS):
            vtune, freq = zip(*curves[corner][band])
            axis.plot(vtune, freq, color=colour, linewidth=1, label=f"band {band}")
            axis.plot(vtune_range, ends[corner][band], linestyle="none", marker="o", markersize=3,
                      markerfacecolor="none", color=colour)
        axis.axhspan(13.6, 14.4, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=8)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("vtune (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("carrier (GHz)")
    axes.flat[0].legend(loc="upper left", fontsize=6, ncol=2)
    save(figure, path)
    plt.rcdefaults()


def startup(path, starts):
    """Tank envelope in mV differential peak against time in ns, one line per corner."""
    plt.rcParams.update({"font.size": 8})
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for corner, (stamps, amplitudes) in starts.items():
        axis.plot(stamps * 1e9, amplitudes * 1e3, linewidth=1.2, label=corner)
    axis.set_xlabel("time from the start of the run (ns)")
    axis.set_ylabel("tank amplitude (mV, differential peak)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, path)
    plt.rcdefaults()


def phase_noise(path, terms):
    """Phase-noise terms at 1 MHz as grouped bars, one group per term."""
    plt.rcParams.update({"font.size": 8})
    series = [(f"{corner}, {variant}", values) for corner, variants in terms.items()
              for variant, values in variants.items()]
    names = []
    for _, values in series:
        names += [name for name in values if name not in names]
    lowest = min(value for _, values in series for value in values.values())
    floor = 10 * (lowest // 10) - 10
    width = 0.8 / len(series)

    figure, axis = plt.subplots(figsize=SIZE_IN)
    for index, (label, values) in enumerate(series):
        positions = [number + (index - (len(series) - 1) / 2) * width
                     for number, name in enumerate(names) if name in values]
        heights = [values[name] - floor for name in names if name in values]
        axis.bar(positions, heights, width, bottom=floor, label=label)
    highest = max(value for _, values in series for value in values.values())
    axis.set_ylim(floor, 10 * (highest // 10) + 10)
    axis.set_xticks(range(len(names)), names, rotation=20)
    axis.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axis.grid(axis="y", alpha=0.3)
    axis.legend()
    save(figure, path)
    plt.rcdefaults()
