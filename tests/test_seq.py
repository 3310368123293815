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
CASES = ["reset", "wake", "pd_pulse", "vdd_ramp", "vdd_drop", "power_up"]
N_READY = 33
N_POWER_UP = 50
# the counts after which READY rises in each case, where not only the short one
COUNTS_SEEN = {"vdd_ramp": ("power_up",), "vdd_drop": ("power_up",), "power_up": ("power_up", "ready")}
FLOP_LIMIT = 11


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
    n_ready, n_power_up = counts or (N_READY, N_POWER_UP)
    if counts is not None:
        command += [f"-Pseq_{case}.N_READY={n_ready}", f"-Pseq_{case}.N_POWER_UP={n_power_up}"]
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
        count = n_power_up if kind == "power_up" else n_ready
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


@pytest.mark.parametrize("counts", [(20, 20), (20, 40), (40, 64)])
def test_rtl_other_counts(counts, tmp_path):
    for case in ("wake", "pd_pulse", "vdd_ramp", "power_up"):
        simulate(case, [ROOT / "rtl" / "seq.sv"], tmp_path, counts=counts)


@pytest.mark.parametrize("case", CASES)
def test_netlist(case, synthesis, tmp_path):
    simulate(case, [synthesis / "seq.v"], tmp_path, gate_level=True)


def test_netlist_structure(synthesis):
    module = json.loads((synthesis / "seq.json").read_text())["modules"]["seq"]
    clock = module["ports"]["CLK"]["bits"][0]
    gated = module["ports"]["CLK_G"]["bits"][0]
    cells = module["cells"].values()

    gates = [cell for cell in cells if cell["type"] == "sg13g2_lgcp_1"]
    assert len(gates) == 1, f"{len(gates)} clock gates"
    assert gates[0]["connections"]["CLK"] == [clock]
    assert gates[0]["connections"]["GCLK"] == [gated]

    loads = [cell for cell in cells if clock in sum(cell["connections"].values(), [])]
    assert loads == gates, "CLK reaches a cell other than the clock gate"

    flops = [cell for cell in cells if cell["type"].startswith("sg13g2_df")]
    assert 0 < len(flops) <= FLOP_LIMIT, f"{len(flops)} flops"
    for flop in flops:
        assert flop["connections"]["CLK"] == [gated], f"{flop['type']} not clocked by CLK_G"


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
    assert ".subckt seq CLK PD VDD_OK POWER_UP CLK_G SU_EN READY DVDD VSS" in lines
    instances = [line.split() for line in lines if line.startswith("X")]
    assert instances, "no instances in analog/seq.spice"
    for fields in instances:
        assert fields[-1] in kit, f"{fields[-1]} is not a kit cell"
        assert len(fields) - 2 == kit[fields[-1]], f"{fields[0]} has the wrong pin count"
        assert fields[-3:-1] == ["DVDD", "VSS"], f"{fields[0]} is not on DVDD and VSS"
