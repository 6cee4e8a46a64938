# ----------------------------------------------------------------------------
# im3_sweep.py    Two-tone IM3 against input level, output lines in dBm
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

from . import MeasureError, records_dir, run_cli
from .spectrum import level_token, parse_levels, parse_modes
from .twotone import LEVEL_MATCH_DB, analyse_file, record_name

# Output lines in dBm into 100 ohm differential: P = Vpeak^2 / 200 ohm
LOAD_REFERENCE_OHM = 100.0
AMPLITUDE_TO_DBM = -10.0 * math.log10(2.0 * LOAD_REFERENCE_OHM * 1e-3)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def im3_slope(pins, im3s):
    """Least-squares slope of IM3 (dBm) against Pin (dBm)."""
    if len(pins) < 2:
        raise MeasureError("the IM3 slope needs two low levels at least")
    if max(pins) - min(pins) <= 0:
        raise MeasureError("the low levels span no range of Pin")
    slope, _ = np.polyfit(np.asarray(pins, float), np.asarray(im3s, float), 1)
    return float(slope)


def measure_mode(folder, mode, levels, f1, f2, window, slope_max):
    """Every level of one mode: per-level lines and the mode's summary."""
    rows = []
    for level in sorted(levels):
        path = os.path.join(folder, record_name(mode, level))
        res = analyse_file(path, f1, f2, window)
        if abs(res["pin_dbm"] - level) > LEVEL_MATCH_DB:
            raise MeasureError(f"{path}: measured Pin {res['pin_dbm']:.3f} "
                               f"dBm does not match the file's level "
                               f"{level:g} dBm")
        rows.append({
            "level": level,
            "pin_dbm": res["pin_dbm"],
            "pout_dbm": res["im3_db"] - res["im3_dbc"] + AMPLITUDE_TO_DBM,
            "im3_dbm": res["im3_db"] + AMPLITUDE_TO_DBM,
            "iip3_dbm": res["iip3_dbm"],
            "side": res["side"],
            "floor_margin_db": res["im3_dbc"] - res["lin_im3_dbc"],
        })
    low = [r for r in rows if r["level"] <= slope_max]
    summary = {
        "iip3_dbm": min((r["iip3_dbm"] for r in low), default=math.nan),
        "im3_slope": im3_slope([r["pin_dbm"] for r in low],
                               [r["im3_dbm"] for r in low]),
        "floor_margin_db": min(r["floor_margin_db"] for r in rows),
    }
    return rows, summary


def sweep_figures(results):
    """The figures to print, in order (dict name -> value)."""
    figures = {}
    for mode, (rows, summary) in results.items():
        for r in rows:
            token = level_token(r["level"])
            figures[f"pout_{mode}_{token}_dbm"] = r["pout_dbm"]
            figures[f"im3_{mode}_{token}_dbm"] = r["im3_dbm"]
            figures[f"iip3_{mode}_{token}_dbm"] = r["iip3_dbm"]
        figures[f"iip3_{mode}_dbm"] = summary["iip3_dbm"]
        figures[f"im3_slope_{mode}"] = summary["im3_slope"]
    figures["im3_floor_margin_db"] = min(s["floor_margin_db"]
                                         for _, s in results.values())
    return figures


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def sweep_table(results, f1, f2, slope_max, header=()):
    """The sweep as a text table, one block of columns per mode."""
    lines = [str(h) for h in header]
    lines.append(f"Tones at {f1 / 1e9:.2f} and {f2 / 1e9:.2f} GHz, equal "
                 "available power. Output lines in dBm into 100 ohm "
                 "differential; IM3 is the larger line, its fundamental on "
                 "the same side.")
    lines.append("")
    modes = list(results)
    head = "Pin dBm".ljust(9)
    for mode in modes:
        head += "".join(f"{name} {mode}".rjust(15) for name in
                        ("Pout", "IM3", "IIP3"))
    lines.append(head)
    count = len(results[modes[0]][0])
    for k in range(count):
        row = f"{results[modes[0]][0][k]['level']:g}".ljust(9)
        for mode in modes:
            r = results[mode][0][k]
            row += f"{r['pout_dbm']:.2f}".rjust(15)
            row += f"{r['im3_dbm']:.2f}".rjust(15)
            row += f"{r['iip3_dbm']:.2f}".rjust(15)
        lines.append(row)
    lines.append("")
    for mode in modes:
        summary = results[mode][1]
        lines.append(f"PD {mode}: IIP3 {summary['iip3_dbm']:.2f} dBm (lower "
                     f"over the levels at or below {slope_max:g} dBm), IM3 "
                     f"slope {summary['im3_slope']:.3f} dB/dB over those "
                     "levels")
    margin = min(s["floor_margin_db"] for _, s in results.values())
    lines.append(f"IM3 over the linear stand-in's floor: {margin:.1f} dB "
                 "or more")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.im3_sweep",
        description="Two-tone IM3 sweep from twotone_<mode>_<level>.dat.")
    p.add_argument("--dir", default=None,
                   help="records folder (default: $SIGNOFF_DIR)")
    p.add_argument("--f1", type=float, default=1.80e9, help="tone 1 (Hz)")
    p.add_argument("--f2", type=float, default=1.90e9, help="tone 2 (Hz)")
    p.add_argument("--window", type=float, default=10e-9,
                   help="coherent window at the end of each record (s)")
    p.add_argument("--levels", default="-40,-30",
                   help="per-tone available powers (dBm)")
    p.add_argument("--modes", default="on,off")
    p.add_argument("--slope-max", type=float, default=-30.0,
                   help="highest level of the IM3 slope and IIP3 (dBm)")
    p.add_argument("--table", default=None,
                   help="also write the sweep as a text table to this file")
    p.add_argument("--header", action="append", default=[],
                   help="a line to put above the table (repeatable)")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = records_dir(args.dir)
    levels = parse_levels(args.levels)
    results = {}
    for mode in parse_modes(args.modes):
        results[mode] = measure_mode(folder, mode, levels, args.f1, args.f2,
                                     args.window, args.slope_max)
    figures = sweep_figures(results)
    bad = [n for n, v in figures.items() if not math.isfinite(v)]
    if bad:
        raise MeasureError(f"figure {bad[0]} is not a finite number")
    if args.table:
        with open(args.table, "w") as fh:
            fh.write(sweep_table(results, args.f1, args.f2, args.slope_max,
                                 args.header))
    return figures


def main(argv=None):
    return run_cli("measure.im3_sweep", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
