#!/usr/bin/env python3
# ==============================================================================
# cpu_decode: CPU seconds of one decode at ss_cold
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# one decode, sequencer as kit cells or as RTL
def deck(fixture, pin_c):
    return f"""* one decode at ss_cold, CPU time
.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice ss
.include {CELLS}
.temp -40
.option klu
.param vdd=1.62 mid=0.52
.include {ROOT}/benches/{fixture}
va sa 0 {{vdd}}
vb sb 0 {{mid*vdd}}
{pin_c}vst sts 0 pwl(0 0 137n 0 139n {{vdd}})
.control
save v(valid)
tran 1n 2.3u
rusage trantime
.endc
.end
"""


def main():
    folder = ROOT / "build" / "cpu"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    runs = (("two pins", "kit cells", "fixture.inc", "board.inc", ""),
            ("two pins", "RTL by d_cosim", "fixture_cosim.inc", "board.inc", ""),
            ("three pins", "kit cells", "fixture3.inc", "board3.inc", "vc sc 0 {mid*vdd}\n"),
            ("three pins", "RTL by d_cosim", "fixture3_cosim.inc", "board3.inc", "vc sc 0 {mid*vdd}\n"))
    for mode, name, fixture, board, pin_c in runs:
        text = deck(fixture, pin_c)
        path = folder / f"{fixture.split('.')[0]}.sp"
        path.write_text(text)
        # $ROOT: filled in by signoff
        inc = folder / fixture
        inc.write_text((ROOT / "benches" / fixture).read_text().replace("$ROOT", str(ROOT))
                       .replace(f".include {board}", f".include {ROOT}/benches/{board}")
                       .replace(".include ../ip/", f".include {ROOT}/ip/"))
        path.write_text(text.replace(f"{ROOT}/benches/{fixture}", str(inc)))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        found = re.search(r"Transient analysis time = (\S+)", done.stdout)
        if done.returncode != 0 or not found:
            sys.exit(f"cpu_decode: ngspice failed for {mode}, the {name} sequencer; see {path}\n{done.stdout[-2000:]}")
        print(f"one decode at ss_cold, {mode}, sequencer as {name}: {float(found[1]):.1f} s CPU (transient analysis)")


if __name__ == "__main__":
    main()
