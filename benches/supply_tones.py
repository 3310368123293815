import math
import sys
from pathlib import Path

from attempt import SimulationError, deck_lines, report, run_until_complete, setting

PERIOD = 8e-6
CHOPPER = 1 / PERIOD
FIRST_EDGE = 2e-6
TONE_START = 122e-6
RUN = "tran 0.2u 322u"
WAVES = "wrdata supply_ripple.txt "


def stop_for(frequency):
    """The end of a run that holds at least two periods of the tone as the chopper sees it, and 200 us."""
    # A tone near a multiple of the chopper frequency reaches the period averages at its distance from it.
    alias = abs(frequency - CHOPPER * round(frequency / CHOPPER))
    length = max(200e-6, 2 / alias)
    return FIRST_EDGE + PERIOD * math.ceil((TONE_START + length - FIRST_EDGE) / PERIOD - 1e-9)


def main():
    tones = sys.argv[1:]
    if not tones:
        sys.exit("supply_tones: name the tones in Hz")
    folder = Path(setting("DIR"))
    deck = Path(__file__).resolve().parent / "supply_ripple.sp"
    labels = []

    # one ngspice run a tone, the supply_ripple deck with the tone's frequency and length
    for tone in tones:
        frequency = float(tone)
        label = f"{frequency / 1e3:g}k"
        lines = deck_lines(deck, f"tone_frequency={frequency:g}")
        if sum(line.strip() == RUN for line in lines) != 1 or sum(line.startswith(WAVES) for line in lines) != 1:
            sys.exit(f"supply_tones: benches/supply_ripple.sp no longer has the lines '{RUN}' and '{WAVES}...'")
        single = [f"tran 0.2u {stop_for(frequency) * 1e6:.6g}u" if line.strip() == RUN
                  else line.replace(WAVES, f"wrdata supply_ripple_{label}.txt ") for line in lines]
        try:
            attempt = run_until_complete(folder, f"supply_ripple_{label}", lambda: single)
        except SimulationError as error:
            sys.exit(f"supply_tones: {error}")
        print(f"attempts_{label} = {attempt}")
        labels.append(label)
    report(folder, ["supply_tones", f"{TONE_START:g}", ",".join(labels)])


if __name__ == "__main__":
    main()
