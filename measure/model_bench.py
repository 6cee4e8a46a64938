# ----------------------------------------------------------------------------
# model_bench.py    Model terms from the transistors, and the model's IIP3
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

from . import MeasureError, run_cli
from . import model_fit
from .spectrum import check_coherent, phasor, read_tran, uniform_window

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
DECKS          = ("model_ac", "model_noise", "model_sweep", "model_desense")
MODES          = ("on", "off")
SWEEP_LEVELS   = {"on": (-40, -30, -20, -10), "off": (-30, -20, -10)}
IIP3_LEVELS    = {"on": (-40, -30), "off": (-30,)}
TESTBENCH      = "model/lna_twotone_tb.sv"
DESENSE_BENCH  = "model/lna_desense_tb.sv"
PINS_BENCH     = "model/lna_pins_tb.sv"
MODEL          = os.path.join(ROOT, "model", "lna_model.sv")
TERMS_DIR      = os.path.join(ROOT, "model", "terms")
F_PINS_HZ      = 1.80e9
GAIN_FLOOR_DB  = -300.0
ENVELOPE_TERMS = {"M3I_ON", "M3Q_ON", "M3I_OFF", "M3Q_OFF", "F_ENVELOPE_HZ"}
BLOCKER_TERMS  = ("B3I", "B3Q", "C3I", "C3Q")
SPICEINIT      = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# ngspice exits 0 after some failed analyses, so its log is read as well.
FAILURE = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too "
                     r"small)", re.IGNORECASE)

TERM_FORMAT = "{:<14s}({: .9e})"


class StepLog:
    """Wall and CPU seconds of each step, written to model_bench.log."""

    def __init__(self, folder):
        self.path = os.path.join(folder, "model_bench.log")
        self.wall = time.monotonic()
        self.cpu = self._cpu()
        with open(self.path, "w") as fh:
            fh.write(f"{'step':<24s}{'wall_s':>10s}{'cpu_s':>10s}\n")

    @staticmethod
    def _cpu():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (own.ru_utime + own.ru_stime + children.ru_utime
                + children.ru_stime)

    def step(self, name):
        wall, cpu = time.monotonic(), self._cpu()
        with open(self.path, "a") as fh:
            fh.write(f"{name:<24s}{wall - self.wall:>10.1f}"
                     f"{cpu - self.cpu:>10.1f}\n")
        self.wall, self.cpu = wall, cpu


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set (run through signoff sim)")
    return value


def model_parameters(path):
    """Names of the real parameters that a model source declares."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing model source {path}")
    with open(path) as fh:
        return set(re.findall(r"parameter\s+real\s+(\w+)", fh.read()))


# ----------------------------------------------------------------------------
# Transistor decks
# ----------------------------------------------------------------------------

def write_deck(name, folder, header, netlist):
    """The committed deck with the corner's include lines after its title."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as fh:
        title, body = fh.read().split("\n", 1)
    includes = [header, netlist, os.path.join(ROOT, "circuit", "lna.spice"),
                os.path.join(ROOT, "benches", "board.sp")]
    lines = [title] + [f".include {path}" for path in includes]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n" + body)
    return path


def run_ngspice(deck, folder):
    """One batch run in folder; fail on its exit status or its log."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as fh:
        failed = [line.strip() for line in fh if FAILURE.match(line)]
    if status != 0 or failed:
        reason = failed[0] if failed else f"exit status {status}"
        raise MeasureError(f"{deck}: ngspice failed ({reason}); see {log}")


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

def model_terms(gain, distortion, nf_db, f_envelope=None, blocker=None):
    """Parameter overrides of lna_model, in its order."""
    terms = {}
    for mode in MODES:
        suffix = mode.upper()
        fit = distortion[mode]
        terms[f"GAIN_{suffix}"] = gain.a1[mode]
        terms[f"A3I_{suffix}"] = fit.a3.real
        terms[f"A3Q_{suffix}"] = fit.a3.imag
        if f_envelope is not None:
            terms[f"M3I_{suffix}"] = fit.m3.real
            terms[f"M3Q_{suffix}"] = fit.m3.imag
        terms[f"A5I_{suffix}"] = fit.a5.real
        terms[f"A5Q_{suffix}"] = fit.a5.imag
        if blocker is not None:
            b3, c3 = blocker[mode]
            terms[f"B3I_{suffix}"], terms[f"B3Q_{suffix}"] = b3.real, b3.imag
            terms[f"C3I_{suffix}"], terms[f"C3Q_{suffix}"] = c3.real, c3.imag
        terms[f"NF_{suffix}_DB"] = nf_db[mode]
    terms["F_HIGHPASS_HZ"] = gain.poles.f_highpass
    terms["F_POLE_HZ"] = gain.poles.f_pole
    terms["Q_POLE"] = gain.poles.q_pole
    if f_envelope is not None:
        terms["F_ENVELOPE_HZ"] = f_envelope
    return terms


def terms_text(terms, corner, core="the extracted core"):
    """terms.svh: a banner and the macro LNA_TERMS.

    The banner names the file as make model-terms commits it.
    """
    rule = "// " + "-" * 76
    overrides = [f"  .{TERM_FORMAT.format(name, value)}"
                 for name, value in terms.items()]
    body = ", \\\n".join(overrides)
    return "\n".join([
        rule,
        f"// {corner}.svh    Behavioural model terms at corner {corner}",
        rule,
        "// Generated by python3 -m measure.model_bench, the model bench of",
        f"// signoff/lna.toml, at corner {corner}, from {core}, and",
        "// copied here from the run folder's terms.svh by make model-terms.",
        "// Do not edit.",
        "",
        "`define LNA_TERMS \\",
        body,
        "",
    ])


_TERM_LINE = re.compile(r"^\s*\.(\w+)\s*\(\s*(\S+)\s*\)\s*,?\s*\\?\s*$")


def committed_terms(corner, folder=TERMS_DIR):
    """model/terms/CORNER.svh, the terms that a receiver testbench includes."""
    path = os.path.join(folder, f"{corner}.svh")
    if not os.path.isfile(path):
        raise MeasureError(f"no committed terms {path}: run make model-terms")
    return path


def read_terms(path):
    """The overrides of a terms file's macro LNA_TERMS, as name -> value."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing terms file {path}")
    with open(path) as fh:
        lines = fh.read().split("\n")
    starts = [i for i, line in enumerate(lines)
              if line.startswith("`define LNA_TERMS")]
    if len(starts) != 1:
        raise MeasureError(f"{path}: no single `define LNA_TERMS")
    terms = {}
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not line.strip():
            break
        match = _TERM_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable term {line!r}")
        try:
            terms[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value "
                               f"{match.group(2)!r}") from None
    if not terms:
        raise MeasureError(f"{path}: LNA_TERMS holds no term")
    return terms


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def _icarus(command, folder, out, log, what):
    status = subprocess.run(command, cwd=folder, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{what} failed (exit status {status}); see {log}")


def run_model(folder, levels, model=None, terms=None, name="model"):
    """Two-tone records of the model in folder/name, one vvp run each.

    The model takes folder/terms.svh, or the terms file given.
    """
    model_dir = os.path.abspath(os.path.join(folder, name))
    os.makedirs(model_dir, exist_ok=True)
    include = os.path.abspath(folder)
    if terms is not None:
        shutil.copyfile(terms, os.path.join(model_dir, "terms.svh"))
        include = model_dir
    binary = os.path.join(model_dir, "lna_twotone_tb.vvp")
    sources = [os.path.join(ROOT, TESTBENCH), os.path.abspath(model or MODEL)]
    log = os.path.join(model_dir, "icarus.log")
    with open(log, "w") as out:
        _icarus(["iverilog", "-g2012", "-I", include, "-o",
                 binary] + sources, model_dir, out, log, "iverilog")
        for mode, mode_levels in levels.items():
            for level in mode_levels:
                record = os.path.join(model_dir,
                                      model_fit.record_name(mode, level))
                pd = 1 if mode == "on" else 0
                _icarus(["vvp", "-n", binary, f"+level={level}", f"+pd={pd}",
                         f"+record={record}"], model_dir, out, log,
                        f"vvp at {mode} {level} dBm")
                if not os.path.isfile(record):
                    raise MeasureError(f"vvp wrote no {record}; see {log}")
    return model_dir


def run_model_desense(folder, terms, corner, unit=None, model=None):
    """The model's wanted-tone records, in folder/model/blocker_UNIT.

    The blocker terms are all 0, or all but the one named by unit, which
    is 1.

    Noise off and a 1 ps step, the transistors' stimulus and window.
    Returns the folder that holds the records.
    """
    run_dir = os.path.abspath(os.path.join(folder, "model",
                                           f"blocker_{unit or 'zero'}"))
    os.makedirs(run_dir, exist_ok=True)
    trial = dict(terms)
    for name in BLOCKER_TERMS:
        for mode in MODES:
            trial[f"{name}_{mode.upper()}"] = 1.0 if name == unit else 0.0
    terms_path = os.path.join(run_dir, "terms.svh")
    with open(terms_path, "w") as fh:
        trial_name = f"{unit} at 1" if unit else "all blocker terms at 0"
        fh.write(terms_text(trial, corner, f"the fitted terms with "
                                           f"{trial_name}"))
    binary = os.path.join(run_dir, "lna_desense_tb.vvp")
    log = os.path.join(run_dir, "icarus.log")
    window_ns = model_fit.WINDOW * 1e9
    with open(log, "w") as out:
        _icarus(["iverilog", "-g2012", "-P", "lna_desense_tb.STEP_PS=1",
                 "-P", "lna_desense_tb.NOISE=0", "-o", binary, terms_path,
                 os.path.abspath(model or MODEL),
                 os.path.join(ROOT, DESENSE_BENCH)], run_dir, out, log,
                "iverilog")
        for mode in MODES:
            for blocker in (None,) + model_fit.BLOCKERS_HZ:
                record = os.path.join(run_dir,
                                      model_fit.desense_name(mode, blocker))
                command = ["vvp", "-n", binary, f"+record={record}",
                           f"+pd={1 if mode == 'on' else 0}",
                           f"+wanted_hz={model_fit.F_WANTED:g}",
                           "+wanted_dbm=-70", "+settle_ns=20",
                           f"+window_ns={window_ns:g}", "+record_step_ps=1"]
                if blocker is not None:
                    command += [f"+blocker_hz={blocker:g}",
                                f"+blocker_dbm={model_fit.BLOCKER_DBM:g}"]
                _icarus(command, run_dir, out, log,
                        f"vvp at {mode}, blocker {blocker}")
                if not os.path.isfile(record):
                    raise MeasureError(f"vvp wrote no {record}; see {log}")
    return run_dir


def run_pins(folder, terms, model=None):
    """The static-pin record of the model with the terms file given."""
    run_dir = os.path.abspath(os.path.join(folder, "pins"))
    os.makedirs(run_dir, exist_ok=True)
    shutil.copyfile(terms, os.path.join(run_dir, "terms.svh"))
    binary = os.path.join(run_dir, "lna_pins_tb.vvp")
    record = os.path.join(run_dir, "pins.dat")
    log = os.path.join(run_dir, "icarus.log")
    with open(log, "w") as out:
        _icarus(["iverilog", "-g2012", "-I", run_dir, "-o", binary,
                 os.path.join(ROOT, PINS_BENCH),
                 os.path.abspath(model or MODEL)], run_dir, out, log,
                "iverilog")
        _icarus(["vvp", "-n", binary, f"+record={record}"], run_dir, out,
                log, "vvp of the static-pin test")
    if not os.path.isfile(record):
        raise MeasureError(f"vvp wrote no {record}; see {log}")
    return record


def pins_gains(path, f=F_PINS_HZ, window=model_fit.WINDOW):
    """Complex gain of each mode's output in a static-pin record."""
    check_coherent([f], window)
    rec = read_tran(path, ("vout_on", "vout_off", "vemf"))
    _, (on, off, emf) = uniform_window(
        rec.scale, [rec.vector(name) for name in ("vout_on", "vout_off",
                                                  "vemf")],
        window, min_rate=f)
    source = phasor(emf, f, window)
    model_fit.db20(source, f"{path}: EMF line")
    return {"on": phasor(on, f, window) / source,
            "off": phasor(off, f, window) / source}


def terms_gain(terms, mode, f=F_PINS_HZ):
    """The gain at f that a terms file sets: a1 times HP and LP there."""
    suffix = mode.upper()
    names = [f"GAIN_{suffix}", "F_HIGHPASS_HZ", "F_POLE_HZ", "Q_POLE"]
    missing = [name for name in names if name not in terms]
    if missing:
        raise MeasureError(f"terms lack {', '.join(missing)}")
    poles = model_fit.Poles(terms["F_HIGHPASS_HZ"], terms["F_POLE_HZ"],
                            terms["Q_POLE"])
    return terms[f"GAIN_{suffix}"] * complex(
        model_fit.linear_response(f, poles))


def pins_figures(measured, expected):
    """Each mode's gain with tied pins, and the worse error from its terms.

    A silent output reads GAIN_FLOOR_DB, so that the error stays a number.
    """
    figures, errors = {}, []
    for mode in MODES:
        gain_db = 20.0 * math.log10(max(abs(measured[mode]),
                                        10.0 ** (GAIN_FLOOR_DB / 20.0)))
        figures[f"pins_gain_{mode}_db"] = gain_db
        errors.append(abs(gain_db - model_fit.db20(expected[mode],
                                                   "gain of the terms")))
    figures["pins_gain_error_db"] = max(errors)
    return figures


def terms_figures(terms_iip3, transistor_iip3):
    """IIP3 of the committed terms against the transistors', both modes."""
    figures = {}
    for mode in MODES:
        figures[f"terms_iip3_{mode}_dbm"] = terms_iip3[mode]
        figures[f"terms_iip3_error_{mode}_db"] = abs(terms_iip3[mode]
                                                     - transistor_iip3[mode])
    figures["terms_iip3_error_db"] = max(figures[f"terms_iip3_error_{mode}_db"]
                                         for mode in MODES)
    return figures


def gain_ratios(folder, mode, alone=None):
    """The wanted's gain under each blocker over its gain alone.

    alone, if given, is the gain alone; else it is read from the record of
    the wanted tone alone.
    """
    if alone is None:
        alone = model_fit.wanted_gain(
            os.path.join(folder, model_fit.desense_name(mode)))
    return [model_fit.wanted_gain(
        os.path.join(folder, model_fit.desense_name(mode, blocker))) / alone
        for blocker in model_fit.BLOCKERS_HZ]


def iip3_figures(model_iip3, transistor_iip3):
    """The model's IIP3 against the transistors', and its PD lift."""
    return {
        "iip3_error_db": abs(model_iip3["on"] - transistor_iip3["on"]),
        "model_iip3_dbm": model_iip3["on"],
        "transistor_iip3_dbm": transistor_iip3["on"],
        "model_iip3_off_dbm": model_iip3["off"],
        "transistor_iip3_off_dbm": transistor_iip3["off"],
        "model_iip3_lift_db": model_iip3["on"] - model_iip3["off"],
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m measure.model_bench",
        description="Model terms from the transistors, and the model's IIP3.")
    p.add_argument("--dir", default=None,
                   help="run folder (default: $SIGNOFF_DIR)")
    p.add_argument("--corner", default=None,
                   help="corner name (default: $SIGNOFF_CORNER)")
    p.add_argument("--records", default=None,
                   help="fit the transistor records of this finished run "
                        "instead of simulating")
    p.add_argument("--model", default=MODEL, help="model source")
    p.add_argument("--joint", action="store_true",
                   help="fit every term to every level at once (an attempt "
                        "of the design notes)")
    p.add_argument("--fit-lowest", type=int, default=None,
                   help="fit every term at once to the N lowest levels of "
                        "each mode (an attempt of the design notes)")
    return p


def compute(argv=None):
    args = _parser().parse_args(argv)
    folder = args.dir or _environment("SIGNOFF_DIR")
    corner = args.corner or _environment("SIGNOFF_CORNER")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder!r} does not exist")
    fit_levels = {mode: sorted(levels)[:args.fit_lowest]
                  for mode, levels in SWEEP_LEVELS.items()}
    log = StepLog(folder)
    # The terms follow the parameters that the model declares, so an older
    # model without envelope or blocker terms is fitted without them.
    declared = model_parameters(args.model)
    envelope = ENVELOPE_TERMS <= declared
    f_envelope = model_fit.F_ENVELOPE_HZ if envelope else None

    # Transistors
    if args.records:
        source = args.records
        core = f"the records of {source}"
    else:
        source = folder
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        spiceinit = os.path.join(folder, ".spiceinit")
        if not os.path.isfile(spiceinit):
            with open(spiceinit, "w") as fh:
                fh.write(SPICEINIT)
        for name in DECKS:
            run_ngspice(write_deck(name, folder, header, netlist), folder)
            log.step(name)
        with open(netlist, errors="replace") as fh:
            core = "the extracted core" if "lna_core, extracted" in fh.read() \
                else "the schematic core"

    # Gain and poles
    gains = {}
    for mode in MODES:
        freq, gains[mode] = model_fit.read_gain(
            os.path.join(source, f"model_ac_{mode}.dat"))
    gain = model_fit.fit_gain(freq, gains)

    # Noise
    nf_db = {mode: model_fit.noise_figure_db(
        os.path.join(source, f"model_noise_{mode}.dat")) for mode in MODES}

    # Third and fifth orders. The staged fit takes a3 and m3 from the one
    # small-signal level at which the transistors' IIP3 is lowest, so that
    # the model's small-signal IM3 is never below their worst, and a5 from
    # the levels above it with those held.
    distortion = {}
    staged = not (args.joint or args.fit_lowest)
    for mode in MODES:
        lines = [model_fit.twotone_phasors(
            os.path.join(source, model_fit.record_name(mode, level)))
            for level in fit_levels[mode]]
        third = [model_fit.worst_level(source, mode, IIP3_LEVELS[mode])] \
            if staged else None
        distortion[mode] = model_fit.fit_distortion(
            lines, gain.poles, levels=fit_levels[mode],
            third_order_levels=third, f_envelope=f_envelope)

    log.step("fits")

    # Transistors' IIP3
    transistor_iip3 = {mode: model_fit.iip3_dbm(source, mode,
                                                IIP3_LEVELS[mode])
                       for mode in MODES}

    # Blocker terms
    blocker = None
    if {f"{name}_{mode.upper()}" for name in BLOCKER_TERMS
            for mode in MODES} <= declared:
        plain = model_terms(gain, distortion, nf_db, f_envelope,
                            {mode: (0j, 0j) for mode in MODES})
        zero = run_model_desense(folder, plain, corner, None, args.model)
        units = [run_model_desense(folder, plain, corner, name, args.model)
                 for name in BLOCKER_TERMS]
        # The transistors' wanted tone alone, 60 dB below the blocker's
        # level, is their small-signal gain, so it is read from the AC
        # record and not simulated again.
        alone = {mode: model_fit.sweep_point(freq, gains[mode],
                                             model_fit.F_WANTED)
                 for mode in MODES}
        blocker = {mode: model_fit.fit_blocker(
            gain_ratios(source, mode, alone[mode]), gain_ratios(zero, mode),
            [gain_ratios(unit, mode) for unit in units]) for mode in MODES}
        log.step("blocker")

    # Model
    terms = model_terms(gain, distortion, nf_db, f_envelope,
                        None if blocker is None else
                        {mode: (blocker[mode].b3, blocker[mode].c3)
                         for mode in MODES})
    with open(os.path.join(folder, "terms.svh"), "w") as fh:
        fh.write(terms_text(terms, corner, core))
    model_dir = run_model(folder, IIP3_LEVELS, args.model)
    model_iip3 = {mode: model_fit.iip3_dbm(model_dir, mode, IIP3_LEVELS[mode])
                  for mode in MODES}
    log.step("model")

    # The committed terms, which a receiver testbench includes, on the same
    # two-tone test, and on the static-pin test.
    shipped = committed_terms(corner)
    shipped_dir = run_model(folder, IIP3_LEVELS, args.model, shipped,
                            "terms_model")
    shipped_iip3 = {mode: model_fit.iip3_dbm(shipped_dir, mode,
                                             IIP3_LEVELS[mode])
                    for mode in MODES}
    shipped_terms = read_terms(shipped)
    pins = pins_gains(run_pins(folder, shipped, args.model))
    log.step("committed terms")

    figures = iip3_figures(model_iip3, transistor_iip3)
    figures.update(terms_figures(shipped_iip3, transistor_iip3))
    figures.update(pins_figures(pins, {mode: terms_gain(shipped_terms, mode)
                                       for mode in MODES}))
    for mode in MODES:
        figures[f"gain_{mode}_db"] = model_fit.db20(gain.a1[mode])
    for mode in MODES:
        fit = distortion[mode]
        complex_terms = [("a3", fit.a3), ("a5", fit.a5)]
        if envelope:
            complex_terms.append(("m3", fit.m3))
        if blocker is not None:
            complex_terms += [("b3", blocker[mode].b3),
                              ("c3", blocker[mode].c3)]
        for name, value in complex_terms:
            figures[f"{name}i_{mode}"] = value.real
            figures[f"{name}q_{mode}"] = value.imag
    for mode in MODES:
        figures[f"nf_{mode}_db"] = nf_db[mode]
    figures["f_highpass_ghz"] = gain.poles.f_highpass / 1e9
    figures["f_pole_ghz"] = gain.poles.f_pole / 1e9
    figures["q_pole"] = gain.poles.q_pole
    figures["gain_fit_error_db"] = gain.error_db
    for mode in MODES:
        figures[f"im3_fit_error_{mode}_db"] = distortion[mode].error_db
    if blocker is not None:
        for mode in MODES:
            fit = blocker[mode]
            for index, f_hz in enumerate(model_fit.BLOCKERS_HZ):
                name = f"desense_{mode}_{f_hz / 1e6:.0f}mhz"
                figures[f"{name}_transistor_db"] = fit.transistor_db[index]
                figures[f"{name}_model_db"] = fit.model_db[index]
        figures["desense_fit_error_db"] = max(blocker[mode].error_db
                                              for mode in MODES)
    return figures


def main(argv=None):
    return run_cli("measure.model_bench", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
