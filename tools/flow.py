# ==============================================================================
# flow.py: ls_seq through the stock OpenROAD flow, slack and violations
# ==============================================================================
# python3 tools/flow.py           run the flow in build/flow, print the figures
# python3 tools/flow.py --reports only read the reports of the last run
# python3 tools/flow.py --run DIR another run folder than build/flow
# python3 tools/flow.py --out DIR STA scripts and logs there, not in the run folder
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "ls_seq" / "config.mk"
RUN    = ROOT / "build" / "flow"               # the one run folder
OUT    = None                                  # STA files; None: the run folder
CORES  = 2
STAGE  = "sky130hd/ls_seq/base"
TOL_NS = 0.025                                 # one corner a session against the flow's two


class FlowError(Exception):
    pass


# ---- report parsers ----------------------------------------------------------

def parse_sta(text):
    """Worst setup and hold slack (ns) of one corner's session log."""
    if "check_setup begin" not in text or "check_setup end" not in text:
        raise FlowError("STA log: check_setup section missing")
    inside = text.split("check_setup begin", 1)[1].split("check_setup end", 1)[0]
    issues = [ln for ln in inside.splitlines() if ln.strip()]
    if issues:
        raise FlowError("STA log: check_setup is not clean: " + "; ".join(issues[:5]))
    spef = {}
    for key, pattern in (("none", r"^Found (\d+) unannotated drivers\.\s*$"),
                         ("part", r"^Found (\d+) partially unannotated drivers\.\s*$"),
                         ("lone", r"^nets with one pin (\d+)\s*$")):
        hits = re.findall(pattern, text, re.M)
        if len(hits) != 1:
            raise FlowError("STA log: %d lines of parasitic annotation (%s)" % (len(hits), key))
        spef[key] = int(hits[0])
    # unloaded outputs (CTS dummy loads, unused adder sums) carry no parasitics
    if spef["part"] or spef["none"] > spef["lone"]:
        raise FlowError("STA log: SPEF leaves %d drivers unannotated and %d partly, "
                        "with %d nets of one pin" % (spef["none"], spef["part"], spef["lone"]))
    slack = {}
    for kind in ("max", "min"):
        hits = re.findall(r"^worst slack %s (\S+)\s*$" % kind, text, re.M)
        if len(hits) != 1:
            raise FlowError("STA log: %d 'worst slack %s' lines" % (len(hits), kind))
        try:
            value = float(hits[0])
        except ValueError:
            raise FlowError("STA log: worst slack %s unparsed: %r" % (kind, hits[0]))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError("STA log: worst slack %s is %r: no path timed" % (kind, hits[0]))
        slack[kind] = value
    return slack["max"], slack["min"]


def worst(per_corner, index):
    """Corner and value of the least slack; index 0 setup, 1 hold."""
    if not per_corner:
        raise FlowError("no corner timed")
    corner = min(per_corner, key=lambda c: per_corner[c][index])
    return corner, per_corner[corner][index]


def parse_derate(sdc_text):
    """The flow's final SDC keeps the 5 % early and late derate."""
    early = re.search(r"^set_timing_derate -early (\S+)\s*$", sdc_text, re.M)
    late  = re.search(r"^set_timing_derate -late (\S+)\s*$", sdc_text, re.M)
    if not early or not late:
        raise FlowError("final SDC: no early and late set_timing_derate on cells and nets")
    e, l = float(early.group(1)), float(late.group(1))
    if e > 0.95 + 1e-9 or l < 1.05 - 1e-9:
        raise FlowError("final SDC: derate %.4f / %.4f is under 5 %%" % (e, l))
    return e, l


def parse_route(metrics, log_text):
    """Detailed-route DRC and antenna violations, metrics against the log."""
    counts = {}
    for key, name in (("detailedroute__route__drc_errors", "drc"),
                      ("detailedroute__antenna__violating__nets", "antenna")):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError("route metrics: %s is %r" % (key, value))
        counts[name] = value
    drc_log = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    ant_log = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not drc_log or not ant_log:
        raise FlowError("route log: no final DRC or antenna count")
    if int(drc_log[-1]) != counts["drc"] or int(ant_log[-1]) != counts["antenna"]:
        raise FlowError("route log (%s DRC, %s antenna) disagrees with metrics (%d, %d)"
                        % (drc_log[-1], ant_log[-1], counts["drc"], counts["antenna"]))
    return counts["drc"], counts["antenna"]


def flow_slack(metrics):
    """Worst setup and hold slack of the flow's own two-corner report."""
    out = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) \
                or not math.isfinite(value):
            raise FlowError("finish metrics: %s is %r" % (key, value))
        out.append(float(value))
    return tuple(out)


# ---- flow and per-corner timing ----------------------------------------------

STA_TCL = """\
read_liberty {lib}
read_db {res}/6_final.odb
read_spef {res}/6_final.spef
read_sdc {res}/6_final.sdc
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_parasitic_annotation
set lone 0
foreach net [get_nets *] {{
  set n [expr {{[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}}]
  if {{$n < 2}} {{ incr lone }}
}}
puts "nets with one pin $lone"
"""


def make(flow_home, args, log):
    cmd = ["make", "-C", str(flow_home), "DESIGN_CONFIG=%s" % CONFIG,
           "WORK_HOME=%s" % RUN, "NUM_CORES=%d" % CORES] + args
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT)
    if rc != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError("make %s exit %d (%s):\n  %s" % (" ".join(args), rc, log, "\n  ".join(tail)))
    return Path(log).read_text(errors="replace")


def corner_libs(flow_home):
    text = make(flow_home, ["--no-print-directory", "print-CORNERS",
                            "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], OUT / "vars.log")
    found = dict(re.findall(r"^(CORNERS|SLOW_LIB_FILES|FAST_LIB_FILES): (.*)$", text, re.M))
    if found.get("CORNERS", "").split() != ["slow", "fast"]:
        raise FlowError("config.mk: CORNERS is %r, not 'slow fast'" % found.get("CORNERS"))
    libs = {}
    for corner in ("slow", "fast"):
        files = found.get(corner.upper() + "_LIB_FILES", "").split()
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError("config.mk: %s_LIB_FILES is %r" % (corner.upper(), files))
        libs[corner] = files[0]
    return libs


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise FlowError("%s: %s" % (path, err))


def figures(libs):
    res = RUN / "results" / STAGE
    logs = RUN / "logs" / STAGE
    for name in ("6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (res / name).is_file():
            raise FlowError("missing %s" % (res / name))
    parse_derate((res / "6_final.sdc").read_text())
    per_corner = {}
    for corner, lib in libs.items():
        tcl = OUT / ("sta_%s.tcl" % corner)
        tcl.write_text(STA_TCL.format(lib=lib, res=res))
        proc = subprocess.run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(tcl)],
                              capture_output=True, text=True)
        (OUT / ("sta_%s.log" % corner)).write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or re.search(r"^(Error|\[ERROR)", proc.stdout + proc.stderr, re.M):
            raise FlowError("STA at %s failed (exit %d), see %s"
                            % (corner, proc.returncode, OUT / ("sta_%s.log" % corner)))
        per_corner[corner] = parse_sta(proc.stdout)
    flow_setup, flow_hold = flow_slack(read_json(logs / "6_report.json"))
    drc, antenna = parse_route(read_json(logs / "5_2_route.json"),
                               (logs / "5_2_route.log").read_text(errors="replace"))
    return per_corner, (flow_setup, flow_hold), drc, antenna


def folder_option(argv, name):
    """The folder after NAME, taken out of argv; None without NAME."""
    if name not in argv:
        return None
    i = argv.index(name)
    if i + 1 >= len(argv):
        raise FlowError("%s needs a folder" % name)
    path = (ROOT / argv.pop(i + 1)).resolve()
    argv.pop(i)
    return path


def main(argv):
    global RUN, OUT
    argv = list(argv)
    RUN = folder_option(argv, "--run") or RUN
    OUT = folder_option(argv, "--out") or RUN
    if OUT != RUN and "--reports" not in argv:
        raise FlowError("--out is for --reports: a run keeps its STA files in its folder")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME (%r) holds no OpenROAD flow" % flow_home)
    t0 = time.time()
    if "--reports" not in argv:
        if RUN.exists():
            shutil.rmtree(RUN)
        RUN.mkdir(parents=True)
    OUT.mkdir(parents=True, exist_ok=True)
    libs = corner_libs(flow_home)
    if "--reports" not in argv:
        make(flow_home, ["finish"], RUN / "make.log")
    per_corner, flow_ws, drc, antenna = figures(libs)
    wall = time.time() - t0

    print("flow: stock flow %s, sky130hd, %d cores, run folder %s"
          % (flow_home, CORES, os.path.relpath(RUN, ROOT)))
    for corner, (setup, hold) in per_corner.items():
        print("flow: %-4s %-24s setup %8.4f ns  hold %8.4f ns"
              % (corner, Path(libs[corner]).stem.split("__")[-1], setup, hold))
    s_corner, setup = worst(per_corner, 0)
    h_corner, hold = worst(per_corner, 1)
    print("flow: the flow's own two-corner report: setup %.4f ns, hold %.4f ns" % flow_ws)
    if abs(setup - flow_ws[0]) > TOL_NS or abs(hold - flow_ws[1]) > TOL_NS:
        raise FlowError("per-corner slack (%.4f, %.4f) disagrees with the flow's (%.4f, %.4f)"
                        % (setup, hold, flow_ws[0], flow_ws[1]))
    # figures: the least of both sessions
    setup, hold = min(setup, flow_ws[0]), min(hold, flow_ws[1])
    print("flow: worst setup at %s, worst hold at %s; figures: the least of both reports"
          % (s_corner, h_corner))
    print("flow: detailed route %d DRC, %d antenna nets" % (drc, antenna))
    # make lvs fails as installed
    print("flow: the flow's LVS not run; the routed block's LVS is the macro's (signoff/macro.toml)")
    if "--reports" in argv:
        print("flow: reports of the last run read, flow not run")
    else:
        print("flow: wall time %.0f s" % wall)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("route_violations = %d" % (drc + antenna))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as err:
        print("flow: FAILED: %s" % err, file=sys.stderr)
        sys.exit(1)
