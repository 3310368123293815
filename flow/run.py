import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILES = ("rtl/seq.sv", "flow/constraint.sdc", "flow/pdn.tcl", "flow/config.mk")
LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)

STA_SCRIPT = """\
read_liberty {library}
read_verilog {results}/6_final.v
link_design seq
read_spef {results}/6_final.spef
read_sdc {design}/constraint.sdc
set_propagated_clock [all_clocks]
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def fail(message):
    sys.exit(f"flow: {message}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return Path(value).resolve()


def corner_slacks(work, results, corner):
    library = environment("PDK_ROOT") / LIBRARY.format(CORNERS[corner])
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(library=library, results=results, design=work / "design"))
    done = subprocess.run([shutil.which("sta") or fail("sta is not on PATH"), "-no_init", "-no_splash", "-exit",
                           str(script)], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"sta_{corner}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^Error", log):
        fail(f"OpenSTA failed at {corner}; see {work / f'sta_{corner}.log'}")
    # an unannotated net would be timed without its wire
    if not all(re.search(rf"(?m)^Found 0 {kind} drivers\.$", log) for kind in ("unannotated", "partially unannotated")):
        fail(f"nets without parasitics at {corner}; see {work / f'sta_{corner}.log'}")
    slacks = dict(SLACK.findall(log))
    try:
        setup, hold = float(slacks["max"]), float(slacks["min"])
    except (KeyError, ValueError):
        fail(f"no setup and hold slack at {corner}; see {work / f'sta_{corner}.log'}")
    if not all(abs(slack) < 1e6 for slack in (setup, hold)):
        fail(f"no constrained path at {corner}: {setup}, {hold}")
    return setup, hold


def main():
    flow_home = environment("FLOW_HOME")
    # a bench works in its own folder
    if "FLOW_BUILD" in os.environ:
        work = Path(os.environ["FLOW_BUILD"]).resolve()
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    if work == flow_home or flow_home in work.parents:
        fail(f"the work folder {work} lies inside $FLOW_HOME")

    # fresh work folder with the design files
    for folder in ("design", "logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "design").mkdir(parents=True)
    for name in DESIGN_FILES:
        shutil.copy(ROOT / name, work / "design")

    # stock flow, on one core because signoff counts the bench as one worker
    with open(work / "flow.log", "w") as log:
        command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={work}/design/config.mk",
                   f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"the flow stopped; see {work / 'flow.log'}")
    subfolder = "ihp-sg13g2/seq/base"
    results = work / "results" / subfolder

    # violations after detailed routing
    metrics = work / "logs" / subfolder / "5_2_route.json"
    try:
        violations = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no violation count in {metrics}: {error}")
    if not isinstance(violations, int):
        fail(f"unparsed violation count {violations!r} in {metrics}")

    # one corner a session
    slacks = [corner_slacks(work, results, corner) for corner in CORNERS]
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")


if __name__ == "__main__":
    main()
