import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STALL = "Timestep too small"
# A deck may loosen the tolerance for its first attempts, so a run that stalls with it goes on at the
# project's own.
LOOSE = ".options reltol=1e-3"
# loose, step limit, extra option
ATTEMPTS = (
    (True, None, None),
    (True, None, "cshunt=1e-16"),
    (True, "0.1u", None),
    (False, None, None),
    (False, None, "cshunt=1e-16"),
    (False, "0.1u", None),
    (False, "0.05u", None),
)
FATAL = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|no such command|Unable to open")


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        sys.exit(f"attempt: SIGNOFF_{name} is not set")
    return value


def body(deck):
    lines = deck.read_text().split("\n")[1:]
    resolved = []
    for line in lines:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        resolved.append(f".include {(deck.parent / match[1]).resolve()}" if match else line)
    return resolved


def adjusted(lines, limit, option, loose):
    if not loose:
        lines = [line for line in lines if line.strip() != LOOSE]
    if limit is not None:
        lines = [re.sub(r"^(\s*tran\s+\S+\s+\S+)\s*$", rf"\1 0 {limit}", line) for line in lines]
    if option is not None:
        lines = [*lines[:-1], f".options {option}", lines[-1]]
    return lines


class SimulationError(Exception):
    """ngspice failed, or stalled in every attempt."""


def run_until_complete(folder, name, deck_for):
    """Run the deck that deck_for() gives, as NAME_N.sp in folder, and return the attempt that completed."""
    # A run that stalls is repeated with 0.1 fF on every node or a step limit, then at the project's
    # tolerance, because ngspice stalls at a few chopper edges and at the wake with the kit's HBT model, at a
    # point that moves with any change of step. Every figure still comes from a run that completed.
    for attempt, (loose, limit, option) in enumerate(ATTEMPTS, start=1):
        stem = f"{name}_{attempt}"
        (folder / f"{stem}.sp").write_text("\n".join(adjusted(deck_for(), limit, option, loose)) + "\n")
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{stem}.log").write_text(log)
        if STALL in log:
            continue
        if done.returncode != 0 or FATAL.search(log):
            raise SimulationError(f"ngspice failed on {stem}; see {folder / (stem + '.log')}")
        return attempt
    raise SimulationError(f"{name} stalled in all {len(ATTEMPTS)} attempts; see {folder}")


def deck_lines(deck, parameters=""):
    """The deck with the corner's header and cells, and the corner's supplies and any parameters last."""
    text = [line for line in body(deck) if line.strip().lower() != ".end"]
    if "SIGNOFF_DUTY" in os.environ:
        parameters = f"duty={os.environ['SIGNOFF_DUTY']} {parameters}"
    corner = f".param vdd={setting('VDD')} dvdd={setting('DVDD')} {parameters}".rstrip()
    return [f"* {deck.stem}", f".include {setting('HEADER')}", f".include {setting('NETLIST')}", *text, corner, ".end"]


def cosim_include(folder, prefix):
    """A copy of the sequencer's d_cosim include in folder, naming the compiled sequencer copied beside it as
    prefix + its name, from the folder where ngspice runs."""
    # The compiled sequencer is copied beside the decks and named there without a path, because ngspice folds
    # the .model line to lower case and a project path with capitals is then not found.
    shutil.copy(HERE.parent / "build" / "seq" / "seq_cosim.vvp", folder / "seq_cosim.vvp")
    text = (HERE / "seq_cosim.inc").read_text()
    if "$ROOT/build/seq/seq_cosim.vvp" not in text:
        raise SimulationError("benches/seq_cosim.inc no longer names $ROOT/build/seq/seq_cosim.vvp")
    include = folder / "seq_cosim.inc"
    include.write_text(text.replace("$ROOT/build/seq/", prefix))
    return include


def with_cosim(lines, cosim):
    """The deck's lines with its include of the sequencer's d_cosim model replaced by the copy cosim."""
    return [f".include {cosim}" if line.endswith("/seq_cosim.inc") else line for line in lines]


def report(folder, arguments):
    """Print the figures that figures.py takes from the waveforms in folder, and exit with its status."""
    result = subprocess.run([sys.executable, str(HERE / "figures.py"), *arguments], cwd=folder, text=True,
                            capture_output=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    sys.exit(result.returncode)


def main():
    deck, figures = Path(sys.argv[1]), sys.argv[2:]
    folder = Path(setting("DIR"))
    try:
        lines = deck_lines(deck)
        if any(line.endswith("/seq_cosim.inc") for line in lines):
            lines = with_cosim(lines, cosim_include(folder, ""))
        attempt = run_until_complete(folder, "attempt", lambda: lines)
    except SimulationError as error:
        sys.exit(f"attempt: {error}")
    print(f"attempts = {attempt}")
    report(folder, figures)


if __name__ == "__main__":
    main()
