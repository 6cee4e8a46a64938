# ----------------------------------------------------------------------------
# twotone.py    Two-tone IIP3 from coherent transient records
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from . import MeasureError, records_dir, run_cli
from .spectrum import (amplitude, available_power_dbm, check_coherent, db20,
                       level_token, parse_levels, parse_modes, read_tran,
                       uniform_window)

# vlin is a linear copy of the board's input network driven by the same
# source, so its IM3 lines are the floor of the method.
VECTORS = ("vout", "vemf", "vlin")
TONE_BALANCE_DB = 0.1   # f2 EMF tone within this of the f1 tone
LEVEL_MATCH_DB = 0.5    # measured Pin within this of the file's level


def record_name(mode, level_dbm):
    """File name of one record, e.g. twotone_on_m40.dat."""
    return f"twotone_{mode}_{level_token(level_dbm)}.dat"


def _im3(vec, f1, f2, f_lo, f_hi, window, what):
    """Larger IM3 product of a vector, with the fundamental on its side.

    Returns (fundamental amplitude, IM3 amplitude, side) with side 'lo' for
    2f1-f2 (against f1) or 'hi' for 2f2-f1 (against f2).
    """
    a1, a2 = amplitude(vec, f1, window), amplitude(vec, f2, window)
    lo, hi = amplitude(vec, f_lo, window), amplitude(vec, f_hi, window)
    if lo >= hi:
        fund, im3, side = a1, lo, "lo"
    else:
        fund, im3, side = a2, hi, "hi"
    db20(fund, f"{what} fundamental")
    db20(im3, f"{what} IM3 product")
    return fund, im3, side


def analyse_twotone(t, vout, vemf, vlin, f1, f2, window, where="record"):
    """IIP3 and IM3 of one two-tone record (time t non-uniform).

    Returns a dict: pin_dbm, iip3_dbm, im3_db (larger output IM3 line, dB of
    amplitude), im3_dbc, lin_im3_dbc (the linear stand-in's larger IM3 line
    against its own same-side fundamental) and side ('lo' or 'hi').
    """
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"tones must satisfy 0 < f1 < f2 < 2 f1 "
                           f"(f1 = {f1:g}, f2 = {f2:g})")
    f_lo, f_hi = 2 * f1 - f2, 2 * f2 - f1
    check_coherent([f1, f2, f_lo, f_hi], window)
    _, (yo, ye, yl) = uniform_window(t, [vout, vemf, vlin], window,
                                     min_rate=f_hi)
    e1, e2 = amplitude(ye, f1, window), amplitude(ye, f2, window)
    pin = available_power_dbm(e1)
    unbalance = db20(e2, f"{where}: EMF tone at f2") - db20(e1)
    if abs(unbalance) > TONE_BALANCE_DB:
        raise MeasureError(f"{where}: EMF tones differ by {unbalance:.3f} dB "
                           f"(limit {TONE_BALANCE_DB} dB)")
    fund, im3, side = _im3(yo, f1, f2, f_lo, f_hi, window, f"{where}: vout")
    lfund, lim3, _ = _im3(yl, f1, f2, f_lo, f_hi, window, f"{where}: vlin")
    p_fund, p_im3 = db20(fund), db20(im3)
    return {
        "pin_dbm": pin,
        "iip3_dbm": pin + (p_fund - p_im3) / 2.0,
        "im3_db": p_im3,
        "im3_dbc": p_im3 - p_fund,
        "lin_im3_dbc": db20(lim3) - db20(lfund),
        "side": side,
    }


def analyse_file(path, f1, f2, window):
    """analyse_twotone on one record file."""
    rec = read_tran(path, VECTORS)
    return analyse_twotone(rec.scale, rec.vector("vout"), rec.vector("vemf"),
                           rec.vector("vlin"), f1, f2, window, where=path)


def measure_mode(folder, mode, levels, f1, f2, window):
    """All levels of one mode.

    Returns (per-level results in ascending level order, summary dict with
    iip3_dbm (lower over levels), im3_slope and im3_floor_margin_db).
    """
    if len(levels) < 2:
        raise MeasureError("--levels needs two levels at least "
                           "(for im3_slope)")
    results = []
    for level in sorted(levels):
        path = os.path.join(folder, record_name(mode, level))
        res = analyse_file(path, f1, f2, window)
        if abs(res["pin_dbm"] - level) > LEVEL_MATCH_DB:
            raise MeasureError(f"{path}: measured Pin "
                               f"{res['pin_dbm']:.3f} dBm does not match "
                               f"the file's level {level:g} dBm")
        res["level"] = level
        results.append(res)
    low, high = results[0], results[-1]
    d_pin = high["pin_dbm"] - low["pin_dbm"]
    if not d_pin > 0:
        raise MeasureError(f"mode {mode}: Pin does not rise from the lowest "
                           "to the highest level")
    summary = {
        "iip3_dbm": min(r["iip3_dbm"] for r in results),
        "im3_slope": (high["im3_db"] - low["im3_db"]) / d_pin,
        "im3_floor_margin_db": min(r["im3_dbc"] - r["lin_im3_dbc"]
                                   for r in results),
    }
    return results, summary


def twotone_figures(folder, modes, levels, f1, f2, window):
    """The figures to print, in order (dict name -> value)."""
    figures = {}
    per_mode = {}
    for mode in modes:
        per_mode[mode] = measure_mode(folder, mode, levels, f1, f2, window)
    if len(modes) == 1:
        results, summary = per_mode[modes[0]]
        figures["iip3_dbm"] = summary["iip3_dbm"]
        for r in results:
            figures[f"iip3_{level_token(r['level'])}_dbm"] = r["iip3_dbm"]
        figures["im3_slope"] = summary["im3_slope"]
        figures["im3_floor_margin_db"] = summary["im3_floor_margin_db"]
        return figures
    for mode in modes:
        results, summary = per_mode[mode]
        for r in results:
            name = f"iip3_{mode}_{level_token(r['level'])}_dbm"
            figures[name] = r["iip3_dbm"]
        figures[f"iip3_{mode}_dbm"] = summary["iip3_dbm"]
        figures[f"im3_slope_{mode}"] = summary["im3_slope"]
    figures["im3_floor_margin_db"] = min(per_mode[m][1]["im3_floor_margin_db"]
                                         for m in modes)
    if "on" in per_mode and "off" in per_mode:
        figures["iip3_lift_db"] = (per_mode["on"][1]["iip3_dbm"]
                                   - per_mode["off"][1]["iip3_dbm"])
    return figures


def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.twotone",
        description="Two-tone IIP3 from twotone_<mode>_<level>.dat records.")
    p.add_argument("--dir", default=None,
                   help="records folder (default: $SIGNOFF_DIR)")
    p.add_argument("--f1", type=float, default=1.80e9, help="tone 1 (Hz)")
    p.add_argument("--f2", type=float, default=1.90e9, help="tone 2 (Hz)")
    p.add_argument("--window", type=float, default=10e-9,
                   help="coherent window at the end of each record (s)")
    p.add_argument("--levels", default="-40,-30",
                   help="per-tone available powers (dBm), "
                        "e.g. --levels=-40,-30")
    p.add_argument("--modes", default="on",
                   help="modes, e.g. on, or on,off for the "
                        "post-distortion lift")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = records_dir(args.dir)
    return twotone_figures(folder, parse_modes(args.modes),
                           parse_levels(args.levels), args.f1, args.f2,
                           args.window)


def main(argv=None):
    return run_cli("measure.twotone", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
