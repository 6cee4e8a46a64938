# ----------------------------------------------------------------------------
# sparam.py    S-parameters, Rollett K and Delta from Z injection
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from . import MeasureError, records_dir, run_cli
from .spectrum import parse_modes, read_ac

Z0 = 100.0
BAND = (0.5e9, 2.5e9)          # in-band figures
STABILITY_BAND = (0.1e9, 10e9)  # K and Delta
GRID_TOL = 1e-6                # relative tolerance on frequencies


def record_names(mode):
    """File names of one mode's two records."""
    return f"sparam_{mode}_port1.dat", f"sparam_{mode}_port2.dat"


def z_matrix(port1, port2):
    """Z (n, 2, 2) from the two injection records' (v1, v2) pairs.

    Each record injects 1 A into one port with the other open, so its
    port voltages are a column of Z.
    """
    v1a, v2a = port1
    v1b, v2b = port2
    z = np.empty((len(v1a), 2, 2), dtype=complex)
    z[:, 0, 0] = v1a
    z[:, 1, 0] = v2a
    z[:, 0, 1] = v1b
    z[:, 1, 1] = v2b
    return z


def s_from_z(freq, z, z0=Z0):
    """S (n, 2, 2) of a Z matrix, both ports z0, through scikit-rf."""
    import skrf  # imported here: only this script needs it
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="Hz")
    ntwk = skrf.Network.from_z(z, frequency=frequency, z0=z0)
    return ntwk.s


def stability(s):
    """(Rollett K, |Delta|) per frequency of S (n, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero at some frequency; "
                           "Rollett K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) \
        / (2 * loop)
    return k, np.abs(delta)


def check_reach(freq, lo, hi, where):
    """Fail unless the grid reaches from lo to hi."""
    if freq[0] > lo * (1 + GRID_TOL) or freq[-1] < hi * (1 - GRID_TOL):
        raise MeasureError(f"{where}: frequency grid {freq[0]:.6g} to "
                           f"{freq[-1]:.6g} Hz does not reach {lo:.6g} to "
                           f"{hi:.6g} Hz")


def band_values(freq, values, lo, hi):
    """Values on the grid points in [lo, hi], and interpolated at lo, hi."""
    inside = (freq >= lo) & (freq <= hi)
    edges = np.interp([lo, hi], freq, values)
    return np.concatenate([values[inside], edges])


def figures_from_s(freq, s):
    """The four figures of one network (dict name -> value)."""
    freq = np.asarray(freq, dtype=float)
    check_reach(freq, *STABILITY_BAND, where="S-parameters")
    k, delta = stability(s)
    s11_db = 20 * np.log10(np.abs(s[:, 0, 0]))
    s21_db = 20 * np.log10(np.abs(s[:, 1, 0]))
    return {
        "s11_max_db": float(np.max(band_values(freq, s11_db, *BAND))),
        "k_min": float(np.min(band_values(freq, k, *STABILITY_BAND))),
        "delta_max": float(np.max(band_values(freq, delta, *STABILITY_BAND))),
        "s21_min_db": float(np.min(band_values(freq, s21_db, *BAND))),
    }


def measure_mode(folder, mode):
    """Figures of one mode from its two records."""
    name1, name2 = record_names(mode)
    path1, path2 = os.path.join(folder, name1), os.path.join(folder, name2)
    rec1 = read_ac(path1, ("v1", "v2"))
    rec2 = read_ac(path2, ("v1", "v2"))
    f1, f2 = rec1.scale, rec2.scale
    if len(f1) != len(f2) or not np.allclose(f1, f2, rtol=GRID_TOL, atol=0):
        raise MeasureError(f"{path1} and {path2}: frequency grids differ")
    check_reach(f1, *STABILITY_BAND, where=path1)
    z = z_matrix((rec1.vector("v1"), rec1.vector("v2")),
                 (rec2.vector("v1"), rec2.vector("v2")))
    s = s_from_z(f1, z)
    if not np.all(np.isfinite(s)):
        raise MeasureError(f"mode {mode}: S-parameters are not finite")
    with np.errstate(divide="raise"):
        try:
            return figures_from_s(f1, s)
        except FloatingPointError:
            raise MeasureError(f"mode {mode}: |S11| or |S21| is zero at "
                               "some frequency; its level in dB is "
                               "undefined") from None


def worse(per_mode):
    """The worse of each figure over the modes (dict of dicts -> dict)."""
    vals = list(per_mode.values())
    return {
        "s11_max_db": max(v["s11_max_db"] for v in vals),
        "k_min": min(v["k_min"] for v in vals),
        "delta_max": max(v["delta_max"] for v in vals),
        "s21_min_db": min(v["s21_min_db"] for v in vals),
    }


def sparam_figures(folder, modes):
    """The figures to print, in order (dict name -> value)."""
    return worse({mode: measure_mode(folder, mode) for mode in modes})


def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.sparam",
        description="S11, S21, Rollett K and Delta from "
                    "sparam_<mode>_port{1,2}.dat Z-injection records.")
    p.add_argument("--dir", default=None,
                   help="records folder (default: $SIGNOFF_DIR)")
    p.add_argument("--modes", default="on,off",
                   help="modes, e.g. on,off (figures are the worse over them)")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = records_dir(args.dir)
    return sparam_figures(folder, parse_modes(args.modes))


def main(argv=None):
    return run_cli("measure.sparam", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
