# ----------------------------------------------------------------------------
# desense.py    Desensitisation of a wanted tone by one blocker
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

from . import MeasureError, records_dir, run_cli
from .spectrum import (amplitude, available_power_dbm, check_coherent, db20,
                       level_token, parse_levels, parse_modes, read_tran,
                       uniform_window)

VECTORS = ("vout", "vemf")
LEVEL_MATCH_DB = 0.5        # measured power within this of the file's level
THRESHOLDS_DB = (1.0, 3.0)


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def blocker_token(f_hz):
    """File-name token of a blocker frequency: 2.4e9 -> '2400mhz'."""
    mhz = f_hz / 1e6
    if not f_hz > 0 or abs(mhz - round(mhz)) > 1e-6:
        raise MeasureError(f"blocker frequency {f_hz!r} Hz is not a whole "
                           "number of MHz")
    return f"{int(round(mhz))}mhz"


def record_name(mode, f_blocker=None, level_dbm=None):
    """desense_on_none.dat, or desense_on_2400mhz_m20.dat with a blocker."""
    if f_blocker is None:
        return f"desense_{mode}_none.dat"
    return f"desense_{mode}_{blocker_token(f_blocker)}_{level_token(level_dbm)}.dat"


def parse_frequencies(text):
    """'1.0e9,2.4e9' -> [1.0e9, 2.4e9]; fail on a bad or repeated value."""
    try:
        freqs = [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise MeasureError(f"bad frequency list {text!r}") from None
    if not freqs or not all(math.isfinite(f) and f > 0 for f in freqs):
        raise MeasureError(f"bad frequency list {text!r}")
    if len(set(freqs)) != len(freqs):
        raise MeasureError(f"frequency list {text!r} repeats a value")
    for f in freqs:
        blocker_token(f)
    return freqs


# ----------------------------------------------------------------------------
# One record
# ----------------------------------------------------------------------------

def analyse_desense(t, vout, vemf, f_wanted, f_blocker, window,
                    where="record"):
    """Wanted tone's gain, and the tones' available powers, of one record.

    f_blocker is None for the wanted tone alone.  Returns a dict with
    gain_db (20 log10 of the output over the EMF line at f_wanted),
    wanted_dbm and, with a blocker, blocker_dbm.
    """
    freqs = [f_wanted] + ([f_blocker] if f_blocker is not None else [])
    check_coherent(freqs, window)
    _, (yo, ye) = uniform_window(t, [vout, vemf], window,
                                 min_rate=max(freqs))
    emf_wanted = amplitude(ye, f_wanted, window)
    out_wanted = amplitude(yo, f_wanted, window)
    result = {
        "wanted_dbm": available_power_dbm(emf_wanted),
        "gain_db": db20(out_wanted, f"{where}: output wanted tone")
        - db20(emf_wanted),
    }
    if f_blocker is not None:
        result["blocker_dbm"] = available_power_dbm(
            amplitude(ye, f_blocker, window))
    return result


def analyse_file(path, f_wanted, f_blocker, window):
    """analyse_desense on one record file."""
    rec = read_tran(path, VECTORS)
    return analyse_desense(rec.scale, rec.vector("vout"), rec.vector("vemf"),
                           f_wanted, f_blocker, window, where=path)


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def crossing(levels, drops, threshold):
    """Blocker level where the drop first reaches threshold.

    Returns (kind, level): ('at', L) interpolated between the first level
    that reaches it and the one below, ('below', lowest level) when the
    lowest already reaches it, ('above', highest level) when none does.
    """
    for k, (level, drop) in enumerate(zip(levels, drops)):
        if drop >= threshold:
            if k == 0:
                return "below", level
            l0, d0 = levels[k - 1], drops[k - 1]
            return "at", l0 + (threshold - d0) * (level - l0) / (drop - d0)
    return "above", levels[-1]


def _check_level(path, measured, expected, what):
    if abs(measured - expected) > LEVEL_MATCH_DB:
        raise MeasureError(f"{path}: measured {what} {measured:.3f} dBm "
                           f"does not match {expected:g} dBm")


def measure_mode(folder, mode, f_wanted, wanted_dbm, blockers, levels,
                 window):
    """The wanted tone alone and against every blocker level of one mode.

    Returns a dict: gain_db, and per blocker frequency a dict of levels
    (ascending), drops_db, gains_db and the crossings of THRESHOLDS_DB.
    """
    path = os.path.join(folder, record_name(mode))
    alone = analyse_file(path, f_wanted, None, window)
    _check_level(path, alone["wanted_dbm"], wanted_dbm, "wanted tone")
    levels = sorted(levels)
    result = {"gain_db": alone["gain_db"], "blockers": {}}
    for f_blocker in blockers:
        gains = []
        for level in levels:
            path = os.path.join(folder, record_name(mode, f_blocker, level))
            res = analyse_file(path, f_wanted, f_blocker, window)
            _check_level(path, res["wanted_dbm"], wanted_dbm, "wanted tone")
            _check_level(path, res["blocker_dbm"], level, "blocker")
            gains.append(res["gain_db"])
        drops = [alone["gain_db"] - g for g in gains]
        result["blockers"][f_blocker] = {
            "levels": levels,
            "gains_db": gains,
            "drops_db": drops,
            "crossings": {th: crossing(levels, drops, th)
                          for th in THRESHOLDS_DB},
        }
    return result


def noise_shift(result, reference_dir, mode, f_wanted, window):
    """Store the gain alone with noise less the gain alone without."""
    path = os.path.join(reference_dir, record_name(mode))
    quiet = analyse_file(path, f_wanted, None, window)
    result["noise_shift_db"] = result["gain_db"] - quiet["gain_db"]


def desense_figures(results):
    """The figures to print, in order (dict name -> value)."""
    figures = {}
    for mode, res in results.items():
        figures[f"gain_{mode}_db"] = res["gain_db"]
        if "noise_shift_db" in res:
            figures[f"noise_shift_{mode}_db"] = res["noise_shift_db"]
        for f_blocker, sweep in res["blockers"].items():
            name = f"{mode}_{blocker_token(f_blocker)}"
            for level, drop in zip(sweep["levels"], sweep["drops_db"]):
                figures[f"desense_{name}_{level_token(level)}_db"] = drop
            # A threshold that no level reaches prints no figure; the
            # table says so.
            for threshold, (kind, level) in sweep["crossings"].items():
                if kind == "at":
                    figures[f"level_{threshold:g}db_{name}_dbm"] = level
        sweeps = list(res["blockers"].values())
        for k, level in enumerate(sweeps[0]["levels"]):
            figures[f"desense_worst_{mode}_{level_token(level)}_db"] = max(
                s["drops_db"][k] for s in sweeps)
    return figures


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def _crossing_text(kind, level):
    if kind == "at":
        return f"{level:.1f} dBm"
    if kind == "below":
        return f"at or below {level:g} dBm"
    return f"above {level:g} dBm"


def desense_table(results, f_wanted, wanted_dbm, header=()):
    """The sweep as a text table, one column per mode and blocker."""
    lines = [str(h) for h in header]
    columns = [(mode, f_blocker) for mode, res in results.items()
               for f_blocker in res["blockers"]]
    names = [f"PD {mode} {f / 1e9:.2f} GHz" for mode, f in columns]
    width = max(16, max(len(n) for n in names) + 2)
    lines.append(f"Wanted tone {wanted_dbm:g} dBm at {f_wanted / 1e9:.2f} GHz."
                 " Gain drop of the wanted tone (dB) against its gain alone.")
    lines.append("")
    lines.append("blocker dBm".ljust(14) + "".join(n.rjust(width)
                                                    for n in names))
    levels = results[columns[0][0]]["blockers"][columns[0][1]]["levels"]
    for k, level in enumerate(levels):
        row = f"{level:g}".ljust(14)
        for mode, f in columns:
            row += f"{results[mode]['blockers'][f]['drops_db'][k]:.3f}".rjust(
                width)
        lines.append(row)
    lines.append("")
    for mode, res in results.items():
        text = f"Gain alone, PD {mode}: {res['gain_db']:.3f} dB from the EMF"
        if "noise_shift_db" in res:
            text += (f", {res['noise_shift_db']:+.4f} dB from the same "
                     "record with the model's noise off")
        lines.append(text)
    for mode, f in columns:
        crossings = results[mode]["blockers"][f]["crossings"]
        text = ", ".join(f"{th:g} dB {_crossing_text(*crossings[th])}"
                         for th in THRESHOLDS_DB)
        lines.append(f"PD {mode}, blocker {f / 1e9:.2f} GHz: {text}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.desense",
        description="Desensitisation from desense_<mode>_*.dat records.")
    p.add_argument("--dir", default=None,
                   help="records folder (default: $SIGNOFF_DIR)")
    p.add_argument("--wanted-hz", type=float, default=1.80e9)
    p.add_argument("--wanted-dbm", type=float, default=-70.0)
    p.add_argument("--blockers-hz", default="1.0e9,2.4e9",
                   help="blocker frequencies (Hz), comma-separated")
    p.add_argument("--levels", default="-20",
                   help="blocker levels (dBm), e.g. --levels=-40,-38")
    p.add_argument("--modes", default="on")
    p.add_argument("--window", type=float, default=10e-9,
                   help="coherent window at the end of each record (s)")
    p.add_argument("--reference-dir", default=None,
                   help="the wanted tone alone with the model's noise off")
    p.add_argument("--table", default=None,
                   help="also write the sweep as a text table to this file")
    p.add_argument("--header", action="append", default=[],
                   help="a line to put above the table (repeatable)")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = records_dir(args.dir)
    blockers = parse_frequencies(args.blockers_hz)
    levels = parse_levels(args.levels)
    results = {}
    for mode in parse_modes(args.modes):
        results[mode] = measure_mode(folder, mode, args.wanted_hz,
                                     args.wanted_dbm, blockers, levels,
                                     args.window)
        if args.reference_dir:
            noise_shift(results[mode], args.reference_dir, mode,
                        args.wanted_hz, args.window)
    figures = desense_figures(results)
    if args.table:
        bad = [n for n, v in figures.items() if not math.isfinite(v)]
        if bad:
            raise MeasureError(f"figure {bad[0]} is not a finite number")
        with open(args.table, "w") as fh:
            fh.write(desense_table(results, args.wanted_hz, args.wanted_dbm,
                                   args.header))
    return figures


def main(argv=None):
    return run_cli("measure.desense", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
