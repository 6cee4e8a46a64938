# ----------------------------------------------------------------------------
# acpr.py    Channel power and adjacent-channel ratio of a QPSK record
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

from . import MeasureError, records_dir, run_cli
from .spectrum import (check_coherent, level_token, line_spectrum,
                       parse_levels, parse_modes, read_tran, uniform_window)

VECTORS = ("vout", "vemf")
R_SOURCE = 100.0
LOAD_REFERENCE_OHM = 100.0
LEVEL_MATCH_DB = 0.5


def record_name(mode, level_dbm):
    """File name of one record, e.g. qpsk_on_m30.dat."""
    return f"qpsk_{mode}_{level_token(level_dbm)}.dat"


# ----------------------------------------------------------------------------
# One record
# ----------------------------------------------------------------------------

def channel_powers(freqs, amps, carrier, width, spacing):
    """Mean-square sums (lower, channel, upper) of a line spectrum."""
    power = amps ** 2 / 2.0
    power[0] = amps[0] ** 2
    half = width / 2.0 * (1 + 1e-9)
    out = []
    for centre in (carrier - spacing, carrier, carrier + spacing):
        out.append(float(np.sum(power[np.abs(freqs - centre) <= half])))
    return out


def _ratio_db(part, whole, what):
    if not whole > 0:
        raise MeasureError(f"{what}: no power in the channel")
    return 10.0 * math.log10(max(part, 1e-300) / whole)


def analyse_acpr(t, vout, vemf, carrier, symbol_rate, roll_off, spacing,
                 window, where="record"):
    """Channel powers and adjacent-channel ratios of one record."""
    width = (1.0 + roll_off) * symbol_rate
    if not 0 < width <= spacing < carrier:
        raise MeasureError(f"channel {width:g} Hz wide must fit the spacing "
                           f"{spacing:g} Hz, below the carrier {carrier:g}")
    check_coherent([carrier, symbol_rate, spacing], window)
    _, (yo, ye) = uniform_window(t, [vout, vemf], window,
                                 min_rate=carrier + spacing + width)
    freqs, out_amps = line_spectrum(yo, window)
    _, emf_amps = line_spectrum(ye, window)
    out = channel_powers(freqs, out_amps, carrier, width, spacing)
    emf = channel_powers(freqs, emf_amps, carrier, width, spacing)
    if not emf[1] > 0:
        raise MeasureError(f"{where}: no input power in the channel")
    lower = _ratio_db(out[0], out[1], f"{where}: vout")
    upper = _ratio_db(out[2], out[1], f"{where}: vout")
    # Input: available power of the EMF; output: into 100 ohm differential
    return {
        "pin_dbm": 10.0 * math.log10(emf[1] / (4.0 * R_SOURCE) / 1e-3),
        "pout_dbm": 10.0 * math.log10(out[1] / LOAD_REFERENCE_OHM / 1e-3),
        "acpr_lower_dbc": lower,
        "acpr_upper_dbc": upper,
        "acpr_dbc": max(lower, upper),
        "acpr_input_dbc": max(_ratio_db(emf[0], emf[1], f"{where}: vemf"),
                              _ratio_db(emf[2], emf[1], f"{where}: vemf")),
    }


def analyse_file(path, *args):
    """analyse_acpr on one record file."""
    rec = read_tran(path, VECTORS)
    return analyse_acpr(rec.scale, rec.vector("vout"), rec.vector("vemf"),
                        *args, where=path)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def acpr_results(folder, modes, levels, *args):
    """{mode: [(level, result)...]} in ascending level order."""
    results = {}
    for mode in modes:
        rows = []
        for level in sorted(levels):
            path = os.path.join(folder, record_name(mode, level))
            res = analyse_file(path, *args)
            if abs(res["pin_dbm"] - level) > LEVEL_MATCH_DB:
                raise MeasureError(f"{path}: measured channel power "
                                   f"{res['pin_dbm']:.3f} dBm does not "
                                   f"match the file's level {level:g} dBm")
            rows.append((level, res))
        results[mode] = rows
    return results


def acpr_figures(results):
    """The figures to print, in order (dict name -> value)."""
    figures = {}
    for mode, rows in results.items():
        for level, res in rows:
            name = f"{mode}_{level_token(level)}"
            figures[f"pin_{name}_dbm"] = res["pin_dbm"]
            figures[f"pout_{name}_dbm"] = res["pout_dbm"]
            figures[f"acpr_lower_{name}_dbc"] = res["acpr_lower_dbc"]
            figures[f"acpr_upper_{name}_dbc"] = res["acpr_upper_dbc"]
            figures[f"acpr_{name}_dbc"] = res["acpr_dbc"]
            figures[f"acpr_input_{name}_dbc"] = res["acpr_input_dbc"]
    return figures


def acpr_table(results, carrier, symbol_rate, roll_off, spacing, header=()):
    """The records as a text table, one row per mode and level."""
    width = (1.0 + roll_off) * symbol_rate
    lines = [str(h) for h in header]
    lines.append(f"QPSK at {carrier / 1e9:.3f} GHz, {symbol_rate / 1e6:g} "
                 f"Msymbol/s, root-raised cosine of roll-off {roll_off:g}. "
                 f"Channels {width / 1e6:g} MHz wide, adjacent ones "
                 f"{spacing / 1e6:g} MHz away. Output power in dBm into 100 "
                 "ohm differential.")
    lines.append("")
    names = ("Pin dBm", "Pout dBm", "lower dBc", "upper dBc", "input dBc")
    lines.append("PD".ljust(6) + "level dBm".ljust(11)
                 + "".join(n.rjust(12) for n in names))
    for mode, rows in results.items():
        for level, res in rows:
            values = (res["pin_dbm"], res["pout_dbm"], res["acpr_lower_dbc"],
                      res["acpr_upper_dbc"], res["acpr_input_dbc"])
            lines.append(mode.ljust(6) + f"{level:g}".ljust(11)
                         + "".join(f"{v:.2f}".rjust(12) for v in values))
    lines.append("")
    lines.append("The input column is the source's own leakage into the "
                 "adjacent channels, the floor of the method.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.acpr",
        description="Adjacent-channel ratio from qpsk_<mode>_<level>.dat.")
    p.add_argument("--dir", default=None,
                   help="records folder (default: $SIGNOFF_DIR)")
    p.add_argument("--carrier-hz", type=float, default=1.85e9)
    p.add_argument("--symbol-rate", type=float, default=20e6)
    p.add_argument("--roll-off", type=float, default=0.35)
    p.add_argument("--spacing", type=float, default=30e6,
                   help="adjacent channel's centre from the carrier (Hz)")
    p.add_argument("--window", type=float, default=50e-6,
                   help="one period of the symbols at the record's end (s)")
    p.add_argument("--levels", default="-30,-15",
                   help="mean available powers (dBm)")
    p.add_argument("--modes", default="on")
    p.add_argument("--table", default=None,
                   help="also write the records as a text table to this file")
    p.add_argument("--header", action="append", default=[],
                   help="a line to put above the table (repeatable)")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = records_dir(args.dir)
    settings = (args.carrier_hz, args.symbol_rate, args.roll_off,
                args.spacing, args.window)
    results = acpr_results(folder, parse_modes(args.modes),
                           parse_levels(args.levels), *settings)
    figures = acpr_figures(results)
    bad = [n for n, v in figures.items() if not math.isfinite(v)]
    if bad:
        raise MeasureError(f"figure {bad[0]} is not a finite number")
    if args.table:
        with open(args.table, "w") as fh:
            fh.write(acpr_table(results, *settings[:4], args.header))
    return figures


def main(argv=None):
    return run_cli("measure.acpr", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
