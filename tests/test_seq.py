import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
CASES = ["reset", "wake", "pd_pulse", "vdd_ramp", "pd_in_ramp", "vdd_drop"]
COUNTS = (33, 72, 4)
# the counts after which READY rises in each case, where not only the short one
COUNTS_SEEN = {"pd_pulse": ("late", "ready"), "vdd_ramp": ("late",), "pd_in_ramp": ("late",),
               "vdd_drop": ("ready", "late")}
FLOP_LIMIT = 16


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    if not path.is_file():
        pytest.fail(f"kit file {path} is missing")
    return path


def kit_models():
    return [kit_file("verilog", "sg13g2_stdcell.v"), kit_file("verilog", "sg13g2_udp.v")]


def simulate(case, design, work, gate_level=False, counts=None):
    binary = work / f"{case}.vvp"
    command = [tool("iverilog"), "-g2012", "-gno-specify", "-o", str(binary), "-s", f"seq_{case}"]
    if gate_level:
        command.append("-DGATE_LEVEL")
    n_ready, n_ready_late, n_late = counts or COUNTS
    if counts is not None:
        command += [f"-Pseq_{case}.N_READY={n_ready}", f"-Pseq_{case}.N_READY_LATE={n_ready_late}",
                    f"-Pseq_{case}.N_LATE={n_late}"]
    command += [str(CASES_DIR / "seq_harness.sv"), str(CASES_DIR / f"seq_{case}.sv"), *map(str, design)]
    command += [str(path) for path in kit_models()]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, f"iverilog failed on seq_{case}:\n{compiled.stderr}"

    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=300)
    output = run.stdout
    assert run.returncode == 0, f"vvp failed on seq_{case}:\n{output}\n{run.stderr}"

    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    summary = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", output, re.M))
    assert set(summary) == {"failures", "unknown_outputs"}, f"seq_{case} ended without its summary:\n{output}"
    assert not failures and summary["failures"] == "0", f"seq_{case}:\n" + "\n".join(failures[:20])
    assert summary["unknown_outputs"] == "0", f"seq_{case}: {summary['unknown_outputs']} unknown outputs"

    # every case ends awake, so READY must have risen at least once, after the count its release asks for
    for kind in COUNTS_SEEN.get(case, ("ready",)):
        count = n_ready_late if kind == "late" else n_ready
        assert f"READY rises at clock {count + 2} after release" in output, \
            f"seq_{case}: READY never rose after the {kind} count:\n{output}"
    return output


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    build = tmp_path_factory.mktemp("seq_build")
    environment = dict(os.environ, TMPDIR="/tmp", SEQ_BUILD=str(build))
    command = [tool("yosys"), "-q", "-l", str(build / "synth.log"), "-c", "rtl/synth.tcl"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"yosys failed:\n{result.stdout}\n{result.stderr}"
    for name in ("seq.json", "seq.v"):
        assert (build / name).is_file(), f"yosys wrote no {name}"
    return build


@pytest.mark.parametrize("case", CASES)
def test_rtl(case, tmp_path):
    simulate(case, [ROOT / "rtl" / "seq.sv"], tmp_path)


@pytest.mark.parametrize("counts", [(20, 20, 4), (20, 40, 2), (40, 64, 7)])
def test_rtl_other_counts(counts, tmp_path):
    for case in ("wake", "pd_pulse", "vdd_ramp", "pd_in_ramp", "vdd_drop"):
        simulate(case, [ROOT / "rtl" / "seq.sv"], tmp_path, counts=counts)


@pytest.mark.parametrize("case", CASES)
def test_netlist(case, synthesis, tmp_path):
    simulate(case, [synthesis / "seq.v"], tmp_path, gate_level=True)


def test_netlist_structure(synthesis):
    modules = json.loads((synthesis / "seq.json").read_text())["modules"]
    top, measure = modules["seq"], modules["seq_measure"]
    clock = top["ports"]["CLK"]["bits"][0]
    gated = top["ports"]["CLK_G"]["bits"][0]
    cells = list(top["cells"].values())

    gates = [cell for cell in cells if cell["type"] == "sg13g2_lgcp_1"]
    instances = [cell for cell in cells if cell["type"] == "seq_measure"]
    assert len(gates) == 1, f"{len(gates)} clock gates outside the measure"
    assert len(instances) == 1, f"{len(instances)} measures"
    assert gates[0]["connections"]["CLK"] == [clock]
    assert gates[0]["connections"]["GCLK"] == [gated]
    assert instances[0]["connections"]["CLK"] == [clock]

    loads = [cell for cell in cells if clock in sum(cell["connections"].values(), [])]
    assert loads == gates + instances or loads == instances + gates, "CLK reaches a cell other than the two gates"

    flops = [cell for cell in cells if cell["type"].startswith("sg13g2_df")]
    for flop in flops:
        assert flop["connections"]["CLK"] == [gated], f"{flop['type']} not clocked by CLK_G"

    # the measure: one gate on CLK that clocks its N_LATE flops, and nothing else on CLK
    inner_clock = measure["ports"]["CLK"]["bits"][0]
    inner = list(measure["cells"].values())
    inner_gates = [cell for cell in inner if cell["type"] == "sg13g2_lgcp_1"]
    assert len(inner_gates) == 1, f"{len(inner_gates)} clock gates in the measure"
    assert [cell for cell in inner if inner_clock in sum(cell["connections"].values(), [])] == inner_gates
    measure_clock = inner_gates[0]["connections"]["GCLK"]
    inner_flops = [cell for cell in inner if cell["type"].startswith("sg13g2_df")]
    assert len(inner_flops) == COUNTS[2], f"{len(inner_flops)} flops in the measure, expected {COUNTS[2]}"
    for flop in inner_flops:
        assert flop["connections"]["CLK"] == measure_clock, f"{flop['type']} not clocked by the measure's gate"
    assert 0 < len(flops) + len(inner_flops) <= FLOP_LIMIT, f"{len(flops) + len(inner_flops)} flops"


def test_spice_is_current(synthesis, tmp_path):
    generated = tmp_path / "seq.spice"
    command = [sys.executable, str(ROOT / "rtl" / "netlist.py"), str(synthesis / "seq.json"), str(generated)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"netlist.py failed:\n{result.stderr}"

    committed = ROOT / "analog" / "seq.spice"
    assert committed.is_file(), "analog/seq.spice is missing"
    assert committed.read_text() == generated.read_text(), "analog/seq.spice is stale: run make seq"


def test_spice_pin_order():
    kit = {}
    for line in kit_file("spice", "sg13g2_stdcell.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            kit[fields[1]] = len(fields) - 2

    lines = (ROOT / "analog" / "seq.spice").read_text().splitlines()
    assert lines[0].startswith("* generated by `make seq` from rtl/seq.sv")
    subcircuits = {"seq_measure": ".subckt seq_measure CLK PD VDD_OK late DVDD VSS",
                   "seq": ".subckt seq CLK PD VDD_OK CLK_G SU_EN READY DVDD VDDL VSS"}
    # the measure's cells on the unswitched DVDD, the others on the switched VDDL
    for name, supply in (("seq_measure", "DVDD"), ("seq", "VDDL")):
        assert subcircuits[name] in lines, f"no subcircuit {name} with the expected ports"
        body = lines[lines.index(subcircuits[name]) + 1:lines.index(f".ends {name}")]
        instances = [line.split() for line in body if line.startswith("X")]
        cells = [fields for fields in instances if fields[-1] != "seq_measure"]
        assert cells, f"no instances in {name}"
        for fields in cells:
            assert fields[-1] in kit, f"{fields[-1]} is not a kit cell"
            assert len(fields) - 2 == kit[fields[-1]], f"{fields[0]} has the wrong pin count"
            assert fields[-3:-1] == [supply, "VSS"], f"{fields[0]} of {name} is not on {supply} and VSS"
    measures = [line.split() for line in lines if line.startswith("X") and line.split()[-1] == "seq_measure"]
    assert len(measures) == 1 and measures[0][1:-1] == ["CLK", "PD", "VDD_OK", "late", "DVDD", "VSS"], \
        "the measure is not instanced once on DVDD"
