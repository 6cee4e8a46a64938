# ----------------------------------------------------------------------------
# test_measure_synth.py    Synthetic ngspice records for the measure tests
# ----------------------------------------------------------------------------
"""Writers of synthetic ngspice wrdata records, shared by the measure tests.

The records mimic ngspice 45 ``wrdata`` with ``wr_singlescale`` and
``wr_vecnames``: a header of names, rows of ``% .8e`` numbers, complex AC
vectors as two columns repeating the name, and transient time points on a
non-uniform grid (tiny steps at the start, then steps of 0.25 to 1 ps, as a
deck that limits the step to 1 ps gives).  The tests here check the writers
against records that ngspice itself wrote (tests/cases/measure/).
"""

import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure")
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

R_SOURCE = 100.0


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def ngspice_grid(t_stop, seed=1, hmax=1e-12):
    """Non-uniform time points from 0 to t_stop, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    start = 1e-14 * 2.0 ** np.arange(6)              # 1e-14 .. 3.2e-13
    n = int(2.2 * t_stop / hmax) + 16
    steps = rng.uniform(0.25 * hmax, hmax, size=n)
    t = np.concatenate([[0.0], start, start[-1] + np.cumsum(steps)])
    t = t[t < t_stop * (1 - 1e-12)]
    return np.append(t, t_stop)


def _row(values):
    return "".join(f"{v: .8e} " for v in values)


def _header(names):
    return "".join(f" {n:<15s}" for n in names) + " "


def write_tran(path, t, vectors):
    """A transient record: vectors is an ordered dict name -> real array."""
    names = ["time"] + list(vectors)
    data = np.column_stack([t] + [np.asarray(v, float)
                                  for v in vectors.values()])
    with open(path, "w") as fh:
        fh.write(_header(names) + "\n")
        np.savetxt(fh, data, fmt="% .8e", delimiter="  ")
    return path


def write_ac(path, freq, vectors):
    """An AC record: vectors name -> complex array (two columns each)."""
    names = ["frequency"]
    cols = [np.asarray(freq, float)]
    for name, v in vectors.items():
        v = np.asarray(v)
        if np.iscomplexobj(v):
            names += [name, name]
            cols += [v.real, v.imag]
        else:
            names.append(name)
            cols.append(v.astype(float))
    with open(path, "w") as fh:
        fh.write(_header(names) + "\n")
        for row in zip(*cols):
            fh.write(_row(row) + "\n")
    return path


def emf_amplitude(p_dbm):
    """EMF peak amplitude whose available power from 100 ohm is p_dbm."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def token(level):
    """File-name token of a level: -40 -> m40, 5 -> p5."""
    return ("m" if level < 0 else "p") + format(abs(level), "g")


# ----------------------------------------------------------------------------
# Running the scripts
# ----------------------------------------------------------------------------

def run_module(module, args, env_dir=None):
    """Run python3 -m measure.<module> from the project root."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, "-m", f"measure.{module}"] + args,
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)


def run_main(main, argv, capsys):
    """Run a script's main(argv) in-process: (status, stdout, stderr)."""
    status = main(argv)
    cap = capsys.readouterr()
    return status, cap.out, cap.err


def figures(stdout):
    """Parse 'name = number' lines into a dict of floats."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"bad figure line {line!r}"
        out[name.strip()] = float(value)
    return out


# ----------------------------------------------------------------------------
# The writers agree with ngspice's own records
# ----------------------------------------------------------------------------

def test_tran_writer_matches_ngspice_layout(tmp_path):
    from measure.spectrum import read_wrdata
    real = read_wrdata(os.path.join(CASES, "ngspice_tran.dat"))
    path = write_tran(tmp_path / "t.dat", real.scale,
                      {n: real.vectors[n] for n in real.vectors})
    ours = read_wrdata(str(path))
    assert list(ours.vectors) == list(real.vectors) == ["vout", "vemf", "vlin"]
    for n in real.vectors:
        assert np.array_equal(ours.vectors[n], real.vectors[n])
    with open(os.path.join(CASES, "ngspice_tran.dat")) as fh:
        ref = fh.read().splitlines()
    with open(path) as fh:
        mine = fh.read().splitlines()
    assert mine[1].split() == ref[1].split()
    assert mine[0].split() == ref[0].split()


def test_ac_writer_matches_ngspice_layout(tmp_path):
    from measure.spectrum import read_wrdata
    real = read_wrdata(os.path.join(CASES, "ngspice_ac.dat"))
    path = write_ac(tmp_path / "a.dat", real.scale, real.vectors)
    with open(os.path.join(CASES, "ngspice_ac.dat")) as fh:
        ref = [line.split() for line in fh.read().splitlines()]
    with open(path) as fh:
        mine = [line.split() for line in fh.read().splitlines()]
    assert mine == ref


def test_grid_is_nonuniform_and_bounded():
    t = ngspice_grid(5e-9)
    steps = np.diff(t)
    assert t[0] == 0 and t[-1] == 5e-9
    assert np.all(steps > 0) and steps.max() <= 1e-12 * (1 + 1e-9)
    assert steps[10:].std() / steps[10:].mean() > 0.2
