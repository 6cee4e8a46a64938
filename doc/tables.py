# ----------------------------------------------------------------------------
# tables.py    Datasheet tables from a sign-off run's figures
# ----------------------------------------------------------------------------
"""Writes doc/results.rst and doc/records.rst, which doc/datasheet.rst
includes (`make tables`).

Reads spec/table.md and spec/values.csv of a whole `signoff run
signoff/lna.toml` (each row's limit and status, and its figure at every
corner) and the model bench's printed figures in the same run folder. The
summary table is the sign-off's own, copied; the corner tables only list
figures and judge nothing. The blocker records are copied as the record
targets wrote them (`make blocker-records`, `make desense-check`). Each file
it writes says which run made it; both are committed with this script.
"""

import argparse
import csv
import os
import re
import sys

RUN = "build/signoff/lna"
OUT = "doc/results.rst"
RECORDS = "build/records"
RECORDS_OUT = "doc/records.rst"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot",
           "ss_low_1v62_hot", "ss_high_1v98_cold", "ff_high_1v62_cold",
           "ff_high_1v62_hot", "ff_high_1v98_cold", "ff_low_1v62_hot"]

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# (row of the configuration or bench.figure, heading, decimals)
SMALL_SIGNAL = [
    ("gain",                      "Gain (dB)",              2),
    ("gain_flatness",             "Flatness (dB)",          2),
    ("s11",                       "S11 (dB)",               2),
    ("noise_figure",              "NF (dB)",                2),
    ("rollett_k",                 "K",                      2),
    ("delta",                     "abs(Delta)",             2),
]
LARGE_SIGNAL = [
    ("iip3",                      "IIP3 PD on (dBm)",       2),
    ("pd_lift_corners",           "PD lift (dB)",           2),
    ("function",                  "Function (dB)",          2),
    ("spur",                      "Spur (dBc)",             1),
    ("pd_loop_stability",         "PD loop (dB)",           1),
    ("neutral_loop_stability",    "Neutral loop (dB)",      1),
    ("supply_impedance",          "Supply Z (ohm)",         1),
]
MODEL_FIGURES = [
    ("model.transistor_iip3_dbm", "IIP3 transistors (dBm)", 2),
    ("model.model_iip3_dbm",      "IIP3 model (dBm)",       2),
    ("model.iip3_error_db",       "Error (dB)",             2),
    ("model.gain_fit_error_db",   "Gain fit error (dB)",    2),
    ("model.im3_fit_error_on_db", "IM3 fit error on (dB)",  2),
]
MODEL_COMMITTED = [
    ("model.transistor_iip3_off_dbm", "IIP3 transistors, PD off (dBm)", 2),
    ("model.terms_iip3_on_dbm",       "Committed, PD on (dBm)",         2),
    ("model.terms_iip3_off_dbm",      "Committed, PD off (dBm)",        2),
    ("model.terms_iip3_error_db",     "Worse error (dB)",               2),
    ("model.pins_gain_error_db",      "Tied pins, gain error (dB)",     3),
]
MODEL_TERMS_ON = [
    ("model.gain_on_db",          "a1 (dB)",                2),
    ("model.a3i_on",              "a3i",                    3),
    ("model.a3q_on",              "a3q",                    3),
    ("model.m3i_on",              "m3i",                    3),
    ("model.m3q_on",              "m3q",                    3),
    ("model.a5i_on",              "a5i",                    1),
    ("model.a5q_on",              "a5q",                    1),
    ("model.b3i_on",              "b3i",                    1),
    ("model.b3q_on",              "b3q",                    1),
    ("model.c3i_on",              "c3i",                    1),
    ("model.c3q_on",              "c3q",                    1),
    ("model.nf_on_db",            "NF (dB)",                2),
]
MODEL_TERMS_OFF = [
    ("model.gain_off_db",         "a1 (dB)",                2),
    ("model.a3i_off",             "a3i",                    3),
    ("model.a3q_off",             "a3q",                    3),
    ("model.m3i_off",             "m3i",                    3),
    ("model.m3q_off",             "m3q",                    3),
    ("model.a5i_off",             "a5i",                    1),
    ("model.a5q_off",             "a5q",                    1),
    ("model.b3i_off",             "b3i",                    1),
    ("model.b3q_off",             "b3q",                    1),
    ("model.c3i_off",             "c3i",                    1),
    ("model.c3q_off",             "c3q",                    1),
    ("model.nf_off_db",           "NF (dB)",                2),
]
MODEL_BLOCKER = [
    ("model.desense_on_1000mhz_transistor_db",  "On, 1.0 GHz (dB)",   2),
    ("model.desense_on_2400mhz_transistor_db",  "On, 2.4 GHz (dB)",   2),
    ("model.desense_off_1000mhz_transistor_db", "Off, 1.0 GHz (dB)",  2),
    ("model.desense_off_2400mhz_transistor_db", "Off, 2.4 GHz (dB)",  2),
    ("model.desense_fit_error_db",              "Fit error (dB)",     3),
]
MODEL_POLES = [
    ("model.f_highpass_ghz",      "High-pass (GHz)",        3),
    ("model.f_pole_ghz",          "Pole (GHz)",             3),
    ("model.q_pole",              "Q",                      3),
]

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    """A run folder from which the tables cannot be written."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_values(path):
    """values.csv -> {(row, corner): value}."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file; run signoff run first")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable line {line}") from None
    return values


def read_bench_figures(folder, bench):
    """Printed figures of a command bench -> {(bench.name, corner): value}."""
    values = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", bench, corner, "command.log")
        if not os.path.isfile(path):
            raise TableError(f"{path}: no such file")
        with open(path) as handle:
            for text in handle:
                match = _FIGURE.match(text)
                if match:
                    try:
                        value = float(match.group(2))
                    except ValueError:
                        raise TableError(f"{path}: unreadable figure "
                                         f"{text.strip()!r}") from None
                    values[(f"{bench}.{match.group(1)}", corner)] = value
    return values


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def summary(path):
    """The sign-off's own table.md: row, limit, worst, where, status."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file; run signoff run first")
    with open(path) as handle:
        rows = [line.strip() for line in handle if line.startswith("|")]
    if len(rows) < 3:
        raise TableError(f"{path}: no table")
    lines = ["The sign-off's summary is given in the following table, as "
             "the tool wrote it: each row's limit, its worst figure over the "
             "corners and samples, and its status.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for number, line in enumerate([rows[0]] + rows[2:]):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: unreadable line {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        lines.append(f"   * - {about}")
        for cell in (limit, f"{worst} {unit}" if number else worst, where,
                     status):
            lines.append(f"     - {cell}")
    lines.append("")
    return lines


def table(values, columns, caption):
    """One list-table, a line a corner."""
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Corner")
    for _, heading, _ in columns:
        lines.append(f"     - {heading}")
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        for row, _, decimals in columns:
            if (row, corner) not in values:
                raise TableError(f"no figure for {row} at {corner}")
            lines.append(f"     - {values[(row, corner)]:.{decimals}f}")
    lines.append("")
    return lines


def write(run, out, command):
    values = read_values(os.path.join(run, "spec", "values.csv"))
    values.update(read_bench_figures(run, "model"))
    lines = [
        ".. Generated by doc/tables.py from the run folder of",
        f"   `{command}`; do not edit.",
        "",
    ]
    lines += summary(os.path.join(run, "spec", "table.md"))
    lines += table(values, SMALL_SIGNAL,
                   "The small-signal figures at each corner are given in the "
                   "following table (extracted core, worse PD mode).")
    lines += table(values, LARGE_SIGNAL,
                   "The large-signal, function and stability figures are "
                   "given in the following table (extracted core; the two "
                   "loop rows are taken on block schematics).")
    lines += table(values, MODEL_FIGURES,
                   "The model bench's IIP3 figures with PD on are given in "
                   "the following table (transistors: extracted core; model: "
                   "its Icarus run on the same two-tone test, fitted to those "
                   "transistors).")
    lines += table(values, MODEL_COMMITTED,
                   "The committed terms of each corner (model/terms), run by "
                   "the same bench on the same two-tone test, and its gain "
                   "with en and pd_en tied where they are declared, are given "
                   "in the following table (the transistors' PD-on IIP3 is "
                   "in the table above).")
    lines += table(values, MODEL_TERMS_ON,
                   "The model's terms with PD on are given in the following "
                   "table (a3, m3, b3 and c3 in V/V^3, a5 in V/V^5).")
    lines += table(values, MODEL_TERMS_OFF,
                   "The model's terms with PD off are given in the following "
                   "table.")
    lines += table(values, MODEL_BLOCKER,
                   "The drop of a -70 dBm wanted tone's gain at 1.80 GHz "
                   "under a -10 dBm blocker, from the transistors, to which "
                   "the model's blocker terms are fitted, is given in the "
                   "following table with the largest difference of the "
                   "model's drop from it.")
    lines += table(values, MODEL_POLES,
                   "The model's poles, shared by both modes, are given in the "
                   "following table.")
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


RECORD_CAPTIONS = [
    ("desense",  "The gain desensitisation record"),
    ("im3",      "The two-tone IM3 sweep"),
    ("spectrum", "The output spectrum of the QPSK record"),
]


def read_text(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file; run the record first")
    with open(path) as handle:
        text = handle.read().rstrip("\n")
    if not text.strip():
        raise TableError(f"{path}: empty")
    return text.split("\n")


def literal(text):
    return ["::", ""] + [f"   {line}".rstrip() for line in text] + [""]


def write_records(folder, out, corners):
    """records.rst: each corner's record tables, then the desense check."""
    lines = [
        ".. Generated by doc/tables.py from the tables of `make "
        "blocker-records`",
        "   and `make desense-check` in build/records; do not edit.",
        "",
    ]
    for corner in corners:
        for record, caption in RECORD_CAPTIONS:
            lines.append(f"{caption} at {corner} is given below, as the "
                         f"record target wrote it.")
            lines.append("")
            lines += literal(read_text(os.path.join(folder, corner,
                                                    f"{record}.txt")))
    lines.append("The check of the model's desensitisation against one "
                 "transistor run is given below, as its target wrote it.")
    lines.append("")
    lines += literal(read_text(os.path.join(folder, "desense_check.txt")))
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/tables.py")
    parser.add_argument("--run", default=RUN, help="sign-off run folder")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--command", default="signoff run signoff/lna.toml",
                        help="the command that made the run, for the header")
    parser.add_argument("--records", default=RECORDS,
                        help="folder of the blocker records")
    parser.add_argument("--records-out", default=RECORDS_OUT)
    parser.add_argument("--record-corners", default="tt,ff_high_1v98_cold",
                        help="corners of the blocker records, by commas")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.out, args.command)
        write_records(args.records, args.records_out,
                      [c for c in args.record_corners.split(",") if c])
    except (TableError, OSError) as err:
        print(f"doc/tables.py: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
