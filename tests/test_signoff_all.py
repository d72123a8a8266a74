# ==============================================================================
# test_signoff_all.py: the two-lane sign-off run with a stand-in command
# ==============================================================================
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# stand-in for signoff: prints its arguments; exit 2 for a missing file, 1
# and a failed check for a name with "fail" or "cut" (no verdict line),
# else 0; lockstrap.toml waits so that it ends last
STANDIN = """#!/usr/bin/env bash
echo "ran $*"
[ -f "$2" ] || { echo "SIGNOFF ERROR: no $2"; exit 2; }
case "$2" in
  *lockstrap.toml)  sleep 1; echo "SIGNOFF PASS"; exit 0 ;;
  *cut*)            printf 'ERROR spec  0 of 2\n        error r: crashed\n'; exit 1 ;;
  *fail*)           printf 'PASS  lvs  1 of 1\nFAIL  faults  0 of 1\n        error f: no catch\nN/A   goals  none\nSIGNOFF FAIL\n'; exit 1 ;;
  *)                echo "SIGNOFF PASS"; exit 0 ;;
esac
"""


def tree(tmp_path, configs):
    (tmp_path / "tools").mkdir()
    shutil.copy(ROOT / "tools" / "signoff_all.sh", tmp_path / "tools")
    (tmp_path / "signoff").mkdir()
    for name in configs:
        (tmp_path / "signoff" / name).write_text("")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text(STANDIN)
    (bin_dir / "signoff").chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}")
    return subprocess.run(["bash", str(tmp_path / "tools" / "signoff_all.sh")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_all_pass(tmp_path):
    p = tree(tmp_path, ["lockstrap.toml", "lockstrap3.toml", "lockstrap.limits.toml",
                        "core.toml", "macro.toml"])
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout
    assert "ran run signoff/core.toml -j 2" in out
    assert "ran run signoff/macro.toml -j 2" in out
    assert "ran run signoff/lockstrap.toml" in out
    assert "ran run signoff/lockstrap3.toml" in out
    assert "limits" not in out
    # lane 2: the three-pin decoder only after the small ones
    assert out.index("signoff/lockstrap3.toml") > out.index("signoff/core.toml")
    assert out.index("signoff/lockstrap3.toml") > out.index("signoff/macro.toml")
    assert out.count("== signoff run") == 4


def test_small_failure_fails(tmp_path):
    p = tree(tmp_path, ["lockstrap.toml", "lockstrap3.toml", "core.toml", "fail.toml"])
    assert p.returncode == 1
    assert "signoff/fail.toml did not pass (exit 1)" in p.stdout
    assert "signoff/core.toml did not pass" not in p.stdout
    # the failed check again at the end, under its verdict line
    tail = p.stdout.split("signoff/fail.toml did not pass (exit 1)\n", 1)[1].splitlines()
    assert tail == ["  FAIL  faults  0 of 1", "          error f: no catch", "  SIGNOFF FAIL"]


def test_cut_log_printed_once(tmp_path):
    p = tree(tmp_path, ["lockstrap.toml", "lockstrap3.toml", "cut.toml"])
    assert p.returncode == 1
    tail = p.stdout.split("signoff/cut.toml did not pass (exit 1)\n", 1)[1].splitlines()
    assert tail == ["  ERROR spec  0 of 2", "          error r: crashed"]


def test_missing_decoder_fails(tmp_path):
    p = tree(tmp_path, ["lockstrap.toml", "core.toml"])
    assert p.returncode == 1
    assert "signoff/lockstrap3.toml did not pass (exit 2)" in p.stdout
    assert "  SIGNOFF ERROR: no signoff/lockstrap3.toml" in p.stdout
