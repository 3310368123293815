import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STEP_LIMITS = (None, "0.1u", "0.05u")
STALL = "Timestep too small"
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


def with_step_limit(lines, limit):
    if limit is None:
        return lines
    return [re.sub(r"^(\s*tran\s+\S+\s+\S+)\s*$", rf"\1 0 {limit}", line) for line in lines]


def main():
    deck, figures = Path(sys.argv[1]), sys.argv[2:]
    folder = Path(setting("DIR"))
    corner = f".param vdd={setting('VDD')} dvdd={setting('DVDD')}"

    # A run that stalls is repeated with a tighter step limit, because ngspice stalls at a few chopper edges
    # with the kit's models. Every figure still comes from a run that completed.
    for attempt, limit in enumerate(STEP_LIMITS, start=1):
        lines = [f"* {deck.stem}, attempt {attempt}", f".include {setting('HEADER')}", f".include {setting('NETLIST')}"]
        lines += [line for line in with_step_limit(body(deck), limit) if line.strip().lower() != ".end"]
        lines += [corner, ".end"]
        name = f"attempt{attempt}"
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if STALL in log:
            continue
        if done.returncode != 0 or FATAL.search(log):
            sys.exit(f"attempt: ngspice failed on {deck.name}; see {folder / (name + '.log')}")
        print(f"attempts = {attempt}")
        result = subprocess.run([sys.executable, str(HERE / "figures.py"), *figures], cwd=folder, text=True,
                                capture_output=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        sys.exit(result.returncode)
    sys.exit(f"attempt: {deck.name} stalled in all {len(STEP_LIMITS)} attempts; see {folder}")


if __name__ == "__main__":
    main()
