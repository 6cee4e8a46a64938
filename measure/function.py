# ----------------------------------------------------------------------------
# function.py    Whole-circuit transient: gain, supply power, spurs
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from . import MeasureError, records_dir, run_cli
from .spectrum import (amplitude, check_coherent, db20, line_spectrum,
                       read_tran, uniform_window)

VECTORS = ("vout", "vemf", "idd", "vdd")
RECORD = "func.dat"


def function_figures_from(t, vout, vemf, idd, vdd, tone, window, fmax,
                          where="record"):
    """gain_db, power_mw and spur_dbc of one record (time t non-uniform)."""
    check_coherent([tone], window)
    if not fmax > tone:
        raise MeasureError(f"--fmax {fmax:g} Hz must exceed the tone "
                           f"{tone:g} Hz")
    _, (yo, ye, yi, yv) = uniform_window(t, [vout, vemf, idd, vdd], window,
                                         min_rate=fmax)
    out_tone = amplitude(yo, tone, window)
    gain = db20(out_tone, f"{where}: output tone") - \
        db20(amplitude(ye, tone, window), f"{where}: EMF tone")
    mean_v, mean_i = float(np.mean(yv)), float(np.mean(yi))
    if not mean_v > 0:
        raise MeasureError(f"{where}: mean vdd {mean_v:.6g} V is not positive")
    if not mean_i > 0:
        raise MeasureError(f"{where}: mean idd {mean_i:.6g} A is not positive "
                           "(idd is the current drawn from the supply)")
    freqs, amps = line_spectrum(yo, window)
    m = int(round(tone * window))           # bin of the tone
    k = np.arange(len(freqs))
    # Neither DC nor the tone and its harmonics
    search = (k > 0) & (k % m != 0) & (freqs <= fmax * (1 + 1e-9))
    if not np.any(search):
        raise MeasureError("no spectral line to search for spurs below --fmax")
    spur = float(np.max(amps[search]))
    return {
        "gain_db": gain,
        "power_mw": mean_v * mean_i * 1e3,
        "spur_dbc": db20(spur, f"{where}: largest spur") - db20(out_tone),
    }


def function_figures(folder, tone, window, fmax):
    """The figures to print, in order (dict name -> value)."""
    path = os.path.join(folder, RECORD)
    rec = read_tran(path, VECTORS)
    return function_figures_from(rec.scale, *(rec.vector(v) for v in VECTORS),
                                 tone, window, fmax, where=path)


def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.function",
        description="Gain, supply power and largest spur from func.dat.")
    p.add_argument("--dir", default=None,
                   help="records folder (default: $SIGNOFF_DIR)")
    p.add_argument("--tone", type=float, default=1.8e9, help="tone (Hz)")
    p.add_argument("--window", type=float, default=20e-9,
                   help="coherent window at the end of the record (s)")
    p.add_argument("--fmax", type=float, default=20e9,
                   help="highest frequency searched for spurs (Hz)")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = records_dir(args.dir)
    return function_figures(folder, args.tone, args.window, args.fmax)


def main(argv=None):
    return run_cli("measure.function", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
