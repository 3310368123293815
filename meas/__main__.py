import argparse
import sys

from . import MeasureError, read_waves, ripple_pp, settled_drift, settled_value, settling_time


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m meas")
    commands = parser.add_subparsers(dest="command", required=True)

    settled = commands.add_parser("settled", help="mean over the last whole periods")
    settled.add_argument("--periods", type=int, default=4)

    settle = commands.add_parser("settle", help="settling time of the period averages")
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--tolerance", type=float, required=True)
    settle.add_argument("--final", type=float)

    commands.add_parser("ripple", help="peak-to-peak over the last period, drift removed")

    drift = commands.add_parser("drift", help="last periods' mean less the mean of as many before them")
    drift.add_argument("--tolerance", type=float, required=True)
    drift.add_argument("--periods", type=int, default=4)

    for command in commands.choices.values():
        command.add_argument("file")
        command.add_argument("--signal", required=True)
        command.add_argument("--period", type=float, required=True)
        command.add_argument("--stop", type=float)
        command.add_argument("--names", nargs="+", help="vector names in column order, for a file without a header")
        command.add_argument("--name", help="name of the printed figure")
    return parser.parse_args(arguments)


def measure(options):
    waves = read_waves(options.file, options.names or [options.signal])
    if options.signal not in waves:
        raise MeasureError(f"{options.file}: no vector {options.signal} among {', '.join(options.names)}")
    time, value = waves["time"], waves[options.signal]

    if options.command == "settled":
        return "settled", settled_value(time, value, options.period, options.periods, options.stop)
    if options.command == "settle":
        figure = settling_time(
            time, value, options.period, options.start, options.tolerance, options.final, stop=options.stop
        )
        return "settling_time", figure
    if options.command == "drift":
        figure = settled_drift(time, value, options.period, options.tolerance, options.periods, options.stop)
        return "drift", figure
    return "ripple_pp", ripple_pp(time, value, options.period, options.stop)


def main(arguments=None):
    options = parse(arguments)
    try:
        name, figure = measure(options)
    except MeasureError as error:
        print(f"meas: {error}", file=sys.stderr)
        return 1
    print(f"{options.name or name} = {figure:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
