import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from attempt import SimulationError, body, run_until_complete, setting

CASES = (1, 2, 3)
STARTED_BY = 300e-6


def main():
    folder = Path(setting("DIR"))
    cosim = (ROOT / "benches" / "seq_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    (folder / "seq_cosim.inc").write_text(cosim)
    template = []
    for line in body(ROOT / "benches" / "startup.sp"):
        if line.strip().lower() == ".end":
            continue
        template.append(f".include {folder / 'seq_cosim.inc'}" if line.endswith("/seq_cosim.inc") else line)

    for case in CASES:
        def deck():
            return [f"* startup case {case}", f".include {setting('HEADER')}", f".include {setting('NETLIST')}",
                    *template, f".param vdd={setting('VDD')} dvdd={setting('DVDD')} case={case}", ".end"]

        try:
            attempt = run_until_complete(folder, f"startup_{case}", deck)
        except SimulationError as error:
            sys.exit(f"startup: {error}")
        print(f"attempts_{case} = {attempt}")
        for name in ("startup", "startup_logic"):
            (folder / f"{name}.txt").rename(folder / f"{name.replace('startup', f'startup_{case}')}.txt")

    cases = ",".join(str(case) for case in CASES)
    deadlines = ",".join(f"{STARTED_BY:g}" for _ in CASES)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "startup", cases, deadlines],
                            cwd=folder, text=True, capture_output=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
