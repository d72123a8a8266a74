# ==============================================================================
# test_loopgain: known answers of the loop-gain formula
# ==============================================================================

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "loopgain_known.sp"
R2, C1, C2, RF = 100e3, 100e-15, 50e-15, 10e3
FREQS = {"1meg": 1e6, "100meg": 1e8, "1g": 1e9}


def expected(gm, f):
    s = 2j * math.pi * f
    z1 = 1 / (s * C1)
    z2 = R2 / (1 + s * R2 * C2)
    zp = 1 / (1 / z2 + 1 / (RF + z1))
    return gm * zp * z1 / (RF + z1)


def simulate(tmp_path, gm_text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = CASE.read_text().replace(".param gm=1m", f".param gm={gm_text}")
    (tmp_path / "case.sp").write_text(deck.replace("../../benches/loopgain.inc", str(ROOT / "benches" / "loopgain.inc")))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(t[ri]_\w+)\s*=\s*(\S+)", done.stdout)}
    assert len(values) == 2 * len(FREQS), done.stdout
    return values


@pytest.mark.parametrize("gm_text, gm", [("1m", 1e-3), ("2m", 2e-3)])
def test_return_ratio(tmp_path, gm_text, gm):
    values = simulate(tmp_path, gm_text)
    for name, f in FREQS.items():
        got = complex(values[f"tr_{name}"], values[f"ti_{name}"])
        want = expected(gm, f)
        assert abs(got) == pytest.approx(abs(want), rel=0.02), name
        assert math.degrees(cmath.phase(got / want)) == pytest.approx(0, abs=1.0), name


def test_formula_tells_the_loops_apart(tmp_path):
    # T doubles with gm
    one, two = simulate(tmp_path, "1m"), simulate(tmp_path, "2m")
    for name in FREQS:
        ratio = complex(two[f"tr_{name}"], two[f"ti_{name}"]) / complex(one[f"tr_{name}"], one[f"ti_{name}"])
        assert ratio == pytest.approx(2, rel=0.01)


def test_case_is_a_real_loop():
    # |T| crosses 1 in band
    assert abs(expected(1e-3, 1e6)) > 1 > abs(expected(1e-3, 1e9))
