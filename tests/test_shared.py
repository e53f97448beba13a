"""ngspice's shared library, run in stretches"""

import subprocess
import sys
import textwrap

import pytest

from daplaneclock.ngspice import ROOT

DECK = """* two RC sections
V1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
R2 b c 1k
C2 c 0 1p
.save v(c)
.tran 10p 60n
.end
"""

# One library per process, so each case runs in its own interpreter.
SCRIPT = textwrap.dedent("""
    import sys
    sys.path.insert(0, {root!r})
    from daplaneclock.shared import Transient
    transient = Transient({deck!r}, {folder!r}, "stretch")
    for stop in (20e-9, 40e-9, 60e-9):
        transient.run_to(stop)
    time = transient.vector("time")
    print(time[-1], transient.vector("v(c)").size == time.size)
    try:
        transient.vector("v(b)")
        print("kept")
    except Exception:
        print("dropped")
""")


def run_stretches(folder):
    script = SCRIPT.format(root=str(ROOT), deck=DECK, folder=str(folder))
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


def test_stretches_keep_only_the_saved_vectors(tmp_path):
    print("three stretches of 20 ns keep v(c), which the deck saves, and drop v(b)")
    last, aligned, unsaved = run_stretches(tmp_path)
    assert float(last) == pytest.approx(60e-9, rel=1e-3)
    assert aligned == "True"
    assert unsaved == "dropped"
