# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the sign-off bench records
# ----------------------------------------------------------------------------
"""Writes doc/gain_s11.png and doc/two_tone.png (run by `make plots`).

Reads the records that `signoff sim` leaves for the sparam bench at every
corner and for the pdlift bench at tt. Every curve is of the extracted core.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import spectrum                                   # noqa: E402
from measure.sparam import z_matrix, s_from_z                  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SPARAM = "build/signoff/lna.sim.sparam/spec/sparam/{corner}"
PDLIFT = "build/signoff/lna.sim.pdlift/spec/pdlift/tt"
SOURCE_OHM = 100.0


# ----------------------------------------------------------------------------
# Gain and S11
# ----------------------------------------------------------------------------

def gain_s11(corner):
    """Frequency, gain from the EMF (output unloaded) and S11, PD on."""
    folder = SPARAM.format(corner=corner)
    port1 = spectrum.read_ac(os.path.join(folder, "sparam_on_port1.dat"),
                             ["v1", "v2"])
    port2 = spectrum.read_ac(os.path.join(folder, "sparam_on_port2.dat"),
                             ["v1", "v2"])
    freq = port1.scale
    z = z_matrix((port1.vector("v1"), port1.vector("v2")),
                 (port2.vector("v1"), port2.vector("v2")))
    gain = z[:, 1, 0] / (z[:, 0, 0] + SOURCE_OHM)
    s = s_from_z(freq, z)
    return freq, 20 * np.log10(abs(gain)), 20 * np.log10(abs(s[:, 0, 0]))


def plot_gain_s11(path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        freq, gain, s11 = gain_s11(corner)
        top.plot(freq / 1e9, gain, label=corner)
        bottom.plot(freq / 1e9, s11, label=corner)
    for axis in (top, bottom):
        axis.axvspan(0.5, 2.5, color="0.92")
        axis.grid(True, which="both", color="0.8")
        axis.set_xscale("log")
    top.axhline(10, color="k", linestyle="--", linewidth=0.8)
    bottom.axhline(-7, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("gain from EMF (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7, ncol=5, loc="lower center")
    top.set_title("Gain and input match, PD on, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ----------------------------------------------------------------------------
# Two-tone
# ----------------------------------------------------------------------------

def two_tone_points(mode, level):
    """Pin (dBm), fundamental and IM3 output (dB), f1 side."""
    path = os.path.join(PDLIFT, f"twotone_{mode}_m{abs(level)}.dat")
    record = spectrum.read_tran(path, ["vout", "vemf"])
    vectors = [record.vector("vout"), record.vector("vemf")]
    _, (vout, vemf) = spectrum.uniform_window(record.scale, vectors, 10e-9)
    pin = spectrum.available_power_dbm(spectrum.amplitude(vemf, 1.80e9, 10e-9))
    fundamental = 20 * np.log10(spectrum.amplitude(vout, 1.80e9, 10e-9))
    im3 = 20 * np.log10(max(spectrum.amplitude(vout, 1.70e9, 10e-9),
                            spectrum.amplitude(vout, 2.00e9, 10e-9)))
    return pin, fundamental, im3


def plot_two_tone(path):
    figure, axis = plt.subplots(figsize=(6, 4))
    sweep = np.linspace(-50, 10, 61)
    for mode, colour in (("on", "C0"), ("off", "C3")):
        points = [two_tone_points(mode, level) for level in (-40, -30)]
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
    axis.grid(True, color="0.8")
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output line (dBV)")
    axis.set_title("Two-tone test at 1.80 and 1.90 GHz, tt, extracted core", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    plot_gain_s11("doc/gain_s11.png")
    plot_two_tone("doc/two_tone.png")
