# ----------------------------------------------------------------------------
# p1db.py    Input 1 dB compression point from a level sweep
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

from . import MeasureError, records_dir, run_cli
from .spectrum import (amplitude, available_power_dbm, check_coherent, db20,
                       level_token, parse_levels, read_tran, token_level,
                       uniform_window)

VECTORS = ("vout", "vemf")
LEVEL_MATCH_DB = 0.5    # measured Pin within this of the file's level
COMPRESSION_DB = 1.0
_NAME = re.compile(r"^p1db_([mp][0-9]+)\.dat$")


def record_name(level_dbm):
    """File name of one record, e.g. p1db_m20.dat."""
    return f"p1db_{level_token(level_dbm)}.dat"


def find_levels(folder):
    """Levels (dBm) of every p1db_<level>.dat in folder."""
    matches = [_NAME.match(name) for name in os.listdir(folder)]
    levels = [token_level(m.group(1)) for m in matches if m]
    if not levels:
        raise MeasureError(f"{folder}: no p1db_<level>.dat records")
    return sorted(set(levels))


def gain_point(t, vout, vemf, tone, window, where="record"):
    """(Pin dBm, gain dB) of one record at the tone."""
    check_coherent([tone], window)
    _, (yo, ye) = uniform_window(t, [vout, vemf], window, min_rate=tone)
    e = amplitude(ye, tone, window)
    pin = available_power_dbm(e)
    gain = db20(amplitude(yo, tone, window), f"{where}: output tone") - db20(e)
    return pin, gain


def p1db_from_sweep(pins, gains, names=None):
    """P1dB and small-signal gain from a sweep sorted by rising Pin.

    pins, gains: sequences in ascending Pin order.  Returns (p1db_dbm,
    gain_small_signal_db).  Fails, naming the highest level, if the gain
    never falls 1 dB below the small-signal gain.
    """
    if len(pins) < 2:
        raise MeasureError("the sweep needs two levels at least")
    for a, b in zip(pins, pins[1:]):
        if not b > a:
            raise MeasureError("Pin does not rise from level to level")
    names = names or [f"{p:.2f} dBm" for p in pins]
    g0 = gains[0]                           # small-signal: lowest level
    target = g0 - COMPRESSION_DB
    for i in range(1, len(pins)):
        if gains[i] <= target:
            g_a, g_b = gains[i - 1], gains[i]
            p_a, p_b = pins[i - 1], pins[i]
            p1 = p_a + (target - g_a) * (p_b - p_a) / (g_b - g_a)
            return p1, g0
    raise MeasureError(f"the sweep never compresses by {COMPRESSION_DB:g} dB: "
                       f"at the highest level {names[-1]} the gain is "
                       f"{g0 - gains[-1]:.3f} dB below the small-signal gain")


def p1db_figures(folder, levels, tone, window):
    """The figures to print, in order (dict name -> value)."""
    pins, gains, names = [], [], []
    for level in sorted(levels):
        path = os.path.join(folder, record_name(level))
        rec = read_tran(path, VECTORS)
        pin, gain = gain_point(rec.scale, rec.vector("vout"),
                               rec.vector("vemf"), tone, window, where=path)
        if abs(pin - level) > LEVEL_MATCH_DB:
            raise MeasureError(f"{path}: measured Pin {pin:.3f} dBm does not "
                               f"match the file's level {level:g} dBm")
        pins.append(pin)
        gains.append(gain)
        names.append(f"{level_token(level)} ({level:g} dBm, "
                     f"{record_name(level)})")
    p1, g0 = p1db_from_sweep(pins, gains, names)
    return {"p1db_dbm": p1, "gain_small_signal_db": g0}


def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.p1db",
        description="Input 1 dB compression point from "
                    "p1db_<level>.dat records.")
    p.add_argument("--dir", default=None,
                   help="records folder (default: $SIGNOFF_DIR)")
    p.add_argument("--tone", type=float, default=1.8e9, help="tone (Hz)")
    p.add_argument("--window", type=float, default=10e-9,
                   help="coherent window at the end of each record (s)")
    p.add_argument("--levels", default=None,
                   help="available powers (dBm), e.g. --levels=-40,-30,-20; "
                        "default: every p1db_<level>.dat in the folder")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = records_dir(args.dir)
    levels = parse_levels(args.levels) if args.levels else find_levels(folder)
    return p1db_figures(folder, levels, args.tone, args.window)


def main(argv=None):
    return run_cli("measure.p1db", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
