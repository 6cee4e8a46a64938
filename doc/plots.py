# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the sign-off bench records
# ----------------------------------------------------------------------------
"""Writes doc/gain_s11.png, doc/nf.png, doc/iip3.png and doc/two_tone.png.

Run by `make plots` from the project's root, after the run that leaves the
records in build/plots:

    signoff sim signoff/lna.toml sparam noise pdlift --corner CORNERS
        --samples 0 --out build/plots

CORNERS are the five corners of the specification and the crossings of its
ranges that the configuration keeps as corners; `doc/plots.py --corners`
prints them for that run. Every curve and figure is of the extracted core,
with the bias and decoupling blocks as schematics. A missing record or
figure stops the script with its name, and no plot is written.
"""

import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError, spectrum                     # noqa: E402
from measure.sparam import check_reach, s_from_z, z_matrix     # noqa: E402

# ----------------------------------------------------------------------------
# Run and records
# ----------------------------------------------------------------------------

SPECIFICATION = "signoff/lna.limits.toml"
CONFIGURATION = "signoff/lna.toml"
RECORDS       = "build/plots/spec/{bench}/{corner}"
RUN           = ("signoff sim signoff/lna.toml sparam noise pdlift "
                 "--corner <the corners shown> --samples 0 --out build/plots")

SOURCE_OHM    = 100.0
BAND_GHZ      = (0.5, 2.5)
NF_AT_GHZ     = 1.8
NF_AGREE_DB   = 0.01          # curve at 1.8 GHz against the printed figure

WIDTH_IN      = 6.0
HEIGHT_IN     = 4.0
DPI           = 110


class PlotError(Exception):
    """A record or figure that a plot needs and the run did not leave."""


def corner_names(path):
    """Names of the [[corner]] tables of one configuration file."""
    with open(path, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise PlotError(f"{path}: no [[corner]] table")
    return names


def corners():
    """(corners of the specification, crossings kept as corners)."""
    return corner_names(SPECIFICATION), corner_names(CONFIGURATION)


def limits():
    """Limits of the plotted rows, from the specification."""
    with open(SPECIFICATION, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    wanted = {"gain": "min", "s11": "max", "noise_figure": "max", "iip3": "min"}
    out = {}
    for name, side in wanted.items():
        if side not in rows.get(name, {}):
            raise PlotError(f"{SPECIFICATION}: no {side} of row {name}")
        out[name] = float(rows[name][side])
    return out


def folder(bench, corner):
    """Records folder of one bench at one corner; fail if absent."""
    path = RECORDS.format(bench=bench, corner=corner)
    if not os.path.isdir(path):
        raise PlotError(f"missing records folder {path} (bench {bench} at "
                        f"{corner} did not run; run `make plots`)")
    return path


def printed_figures(path, names):
    """Figures printed as 'name = number' in a log; fail if one is absent."""
    if not os.path.isfile(path):
        raise PlotError(f"missing log {path} (its bench did not finish)")
    found = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                found[match.group(1)] = float(match.group(2))
    for name in names:
        if name not in found:
            raise PlotError(f"{path}: no figure {name}")
        if not np.isfinite(found[name]):
            raise PlotError(f"{path}: figure {name} is {found[name]}")
    return found


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def gain_s11(corner):
    """Frequency, gain from the EMF (output unloaded) and S11, PD on."""
    records = folder("sparam", corner)
    port1 = spectrum.read_ac(os.path.join(records, "sparam_on_port1.dat"),
                             ["v1", "v2"])
    port2 = spectrum.read_ac(os.path.join(records, "sparam_on_port2.dat"),
                             ["v1", "v2"])
    freq = port1.scale
    check_reach(freq, 0.1e9, 10e9, where=port1.path)
    z = z_matrix((port1.vector("v1"), port1.vector("v2")),
                 (port2.vector("v1"), port2.vector("v2")))
    gain = z[:, 1, 0] / (z[:, 0, 0] + SOURCE_OHM)
    s = s_from_z(freq, z)
    return freq, 20 * np.log10(abs(gain)), 20 * np.log10(abs(s[:, 0, 0]))


def noise_figure(corner):
    """Frequency and NF, PD on, checked against the printed 1.8 GHz figure."""
    records = folder("noise", corner)
    record = spectrum.read_wrdata(os.path.join(records, "nf_on.dat"))
    if record.scale_name != "frequency":
        raise PlotError(f"{record.path}: scale is {record.scale_name!r}, "
                        "not 'frequency'")
    freq, nf = record.scale, record.vector("nf")
    check_reach(freq, BAND_GHZ[0] * 1e9, BAND_GHZ[1] * 1e9, where=record.path)
    printed = printed_figures(os.path.join(records, "run.log"), ["nf_on_db"])
    curve = float(np.interp(NF_AT_GHZ * 1e9, freq, nf))
    if abs(curve - printed["nf_on_db"]) > NF_AGREE_DB:
        raise PlotError(f"{record.path}: NF at {NF_AT_GHZ} GHz is {curve:.3f} "
                        f"dB, the bench printed nf_on_db = "
                        f"{printed['nf_on_db']:.3f} dB")
    return freq, nf


def iip3(corner):
    """IIP3 (dBm) with PD on and off, as the pdlift bench printed them."""
    path = os.path.join(folder("pdlift", corner), "post.log")
    figures = printed_figures(path, ["iip3_on_dbm", "iip3_off_dbm"])
    return figures["iip3_on_dbm"], figures["iip3_off_dbm"]


def two_tone_points(mode, level):
    """Pin (dBm), fundamental and IM3 output (dBV), pdlift records at tt."""
    path = os.path.join(folder("pdlift", "tt"), f"twotone_{mode}_m{abs(level)}.dat")
    record = spectrum.read_tran(path, ["vout", "vemf"])
    vectors = [record.vector("vout"), record.vector("vemf")]
    _, (vout, vemf) = spectrum.uniform_window(record.scale, vectors, 10e-9)
    pin = spectrum.available_power_dbm(spectrum.amplitude(vemf, 1.80e9, 10e-9))
    fundamental = 20 * np.log10(spectrum.amplitude(vout, 1.80e9, 10e-9))
    im3 = 20 * np.log10(max(spectrum.amplitude(vout, 1.70e9, 10e-9),
                            spectrum.amplitude(vout, 2.00e9, 10e-9)))
    return pin, fundamental, im3


def read_all():
    """Every record and figure the plots need, read before any is drawn."""
    specification, crossings = corners()
    data = {"specification": specification, "crossings": crossings,
            "limits": limits(), "gain_s11": {}, "nf": {}, "iip3": {},
            "two_tone": {}}
    for corner in specification + crossings:
        data["gain_s11"][corner] = gain_s11(corner)
        data["nf"][corner] = noise_figure(corner)
        data["iip3"][corner] = iip3(corner)
    for mode in ("on", "off"):
        data["two_tone"][mode] = [two_tone_points(mode, level)
                                  for level in (-40, -30)]
    return data


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# The specification's corners are solid and the crossings dashed, each in a
# colour of its own; the legend holds the first in its top row.

def styles(specification, crossings):
    """Line style of each corner (dict name -> keyword arguments)."""
    out = {}
    for index, corner in enumerate(specification):
        out[corner] = dict(color=f"C{index}", linestyle="-", linewidth=1.1)
    for index, corner in enumerate(crossings):
        out[corner] = dict(color=f"C{index + len(specification)}",
                           linestyle="--", linewidth=1.1)
    return out


def corner_legend(figure, axis, specification, crossings):
    """One legend below the axes, specification corners in the top row."""
    handles, labels = axis.get_legend_handles_labels()
    lookup = dict(zip(labels, handles))
    order = []
    for index in range(max(len(specification), len(crossings))):
        for group in (specification, crossings):
            if index < len(group):
                order.append(group[index])
    figure.legend([lookup[name] for name in order], order, loc="lower center",
                  ncol=max(len(specification), len(crossings)), fontsize=6.5,
                  frameon=False, bbox_to_anchor=(0.5, 0.06),
                  handlelength=2.4, columnspacing=0.9)


def caption(figure, text):
    """Bottom lines: extracted core and the run that made the plot."""
    figure.text(0.01, 0.035, text, fontsize=6.5, color="0.25")
    figure.text(0.01, 0.01, f"Run: {RUN}", fontsize=6, color="0.25",
                family="monospace")


def mark_band(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axis.grid(True, which="both", color="0.85", linewidth=0.5)


def plot_gain_s11(data, path):
    specification, crossings = data["specification"], data["crossings"]
    style = styles(specification, crossings)
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    for corner in specification + crossings:
        freq, gain, s11 = data["gain_s11"][corner]
        left.plot(freq / 1e9, gain, label=corner, **style[corner])
        right.plot(freq / 1e9, s11, label=corner, **style[corner])
    ticks = [0.1, 0.2, 0.5, 1, 2, 5, 10]
    for axis in (left, right):
        mark_band(axis)
        axis.set_xscale("log")
        axis.set_xlim(0.1, 10)
        axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.tick_params(labelsize=7)
    gain_min, s11_max = data["limits"]["gain"], data["limits"]["s11"]
    left.hlines(gain_min, *BAND_GHZ, color="k", linewidth=2)
    left.text(0.03, 0.04, f"black: at least {gain_min:g} dB,\n"
              f"{BAND_GHZ[0]:g} to {BAND_GHZ[1]:g} GHz (shaded)",
              transform=left.transAxes, fontsize=6.5)
    right.hlines(s11_max, *BAND_GHZ, color="k", linewidth=2)
    right.text(0.03, 0.04, f"black: at most {s11_max:g} dB,\n"
               f"{BAND_GHZ[0]:g} to {BAND_GHZ[1]:g} GHz (shaded)",
               transform=right.transAxes, fontsize=6.5)
    left.set_ylabel("gain from EMF (dB)", fontsize=8)
    right.set_ylabel("S11 (dB)", fontsize=8)
    figure.suptitle("Gain and input match, PD on, extracted core, "
                    f"{len(specification + crossings)} corners", fontsize=9)
    corner_legend(figure, left, specification, crossings)
    caption(figure, "Extracted core lna_core.")
    figure.tight_layout(rect=(0, 0.16, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_nf(data, path):
    specification, crossings = data["specification"], data["crossings"]
    style = styles(specification, crossings)
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner in specification + crossings:
        freq, nf = data["nf"][corner]
        axis.plot(freq / 1e9, nf, label=corner, **style[corner])
    nf_max = data["limits"]["noise_figure"]
    axis.axhline(nf_max, color="k", linewidth=1.5)
    axis.axvline(NF_AT_GHZ, color="k", linewidth=0.8, linestyle=":")
    axis.annotate(f"limit: at most {nf_max:g} dB at {NF_AT_GHZ:g} GHz (dotted)",
                  (0.95, nf_max), xytext=(0, -9),
                  textcoords="offset points", fontsize=7)
    axis.set_xlim(*BAND_GHZ)
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.tick_params(labelsize=7)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("noise figure (dB)", fontsize=8)
    axis.set_title("Noise figure, PD on, extracted core, "
                   f"{len(specification + crossings)} corners", fontsize=9)
    corner_legend(figure, axis, specification, crossings)
    caption(figure, "Extracted core lna_core; noiseless 100 ohm source.")
    figure.tight_layout(rect=(0, 0.16, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_iip3(data, path):
    specification, crossings = data["specification"], data["crossings"]
    names = specification + crossings
    position = np.arange(len(names))
    on = np.array([data["iip3"][name][0] for name in names])
    off = np.array([data["iip3"][name][1] for name in names])
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axis.vlines(position, np.minimum(on, off), np.maximum(on, off),
                color="0.6", linewidth=1)
    axis.plot(position, on, "o", color="C0", label="PD on")
    axis.plot(position, off, "o", color="C3", markerfacecolor="white",
              label="PD off")
    iip3_min = data["limits"]["iip3"]
    axis.axhline(iip3_min, color="k", linewidth=2,
                 label=f"limit, PD on: at least {iip3_min:g} dBm")
    axis.axvline(len(specification) - 0.5, color="0.4", linewidth=0.8)
    low = min(on.min(), off.min(), iip3_min)
    high = max(on.max(), off.max(), iip3_min)
    axis.set_ylim(low - 1, high + 0.15 * (high - low) + 1)
    for text, middle in (("corners of the specification", len(specification) / 2),
                         ("crossings", len(specification) + len(crossings) / 2)):
        axis.text(middle - 0.5, 0.97, text, transform=axis.get_xaxis_transform(),
                  ha="center", va="top", fontsize=7)
    axis.set_xticks(position)
    axis.set_xticklabels(names, rotation=30, ha="right", fontsize=7)
    axis.tick_params(axis="y", labelsize=7)
    axis.grid(True, axis="y", color="0.85", linewidth=0.5)
    axis.set_ylabel("IIP3 (dBm per tone)", fontsize=8)
    axis.set_title("IIP3, two tones at 1.80 and 1.90 GHz, extracted core",
                   fontsize=9, pad=18)
    axis.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0),
                ncol=3, frameon=False)
    caption(figure, "Extracted core lna_core; pdlift bench, the lower IIP3 of "
            "its -40 and -30 dBm levels.")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_two_tone(data, path):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    sweep = np.linspace(-50, 10, 61)
    for mode, colour in (("on", "C0"), ("off", "C3")):
        points = data["two_tone"][mode]
        pin = np.array([p[0] for p in points])
        fundamental = np.array([p[1] for p in points])
        im3 = np.array([p[2] for p in points])
        axis.plot(pin, fundamental, "o", color=colour)
        axis.plot(pin, im3, "s", color=colour)
        axis.plot(sweep, fundamental[0] + (sweep - pin[0]), color=colour,
                  linewidth=0.8)
        axis.plot(sweep, im3[0] + 3 * (sweep - pin[0]), color=colour,
                  linewidth=0.8, linestyle="--", label=f"PD {mode}")
    axis.set_ylim(-160, 20)
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.tick_params(labelsize=7)
    axis.set_xlabel("input power per tone (dBm)", fontsize=8)
    axis.set_ylabel("output line (dBV)", fontsize=8)
    axis.set_title("Two-tone test at 1.80 and 1.90 GHz, tt, extracted core",
                   fontsize=9)
    axis.legend(fontsize=7)
    caption(figure, "Extracted core lna_core; pdlift bench at tt; "
            "circles fundamental, squares IM3.")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    try:
        if argv[1:] == ["--corners"]:
            print(",".join(sum(corners(), [])))
            return 0
        if argv[1:]:
            raise PlotError(f"unknown arguments {' '.join(argv[1:])} "
                            "(none, or --corners)")
        data = read_all()
    except (PlotError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"doc/plots.py: error: {error}", file=sys.stderr)
        return 1
    plot_gain_s11(data, "doc/gain_s11.png")
    plot_nf(data, "doc/nf.png")
    plot_iip3(data, "doc/iip3.png")
    plot_two_tone(data, "doc/two_tone.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
