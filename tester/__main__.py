import argparse
import math
import sys

from tester.fit import FitError, measure
from tester.photodiode import photodiode_bandwidth
from tester.record import RecordError, load


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="tester", description="Test-mode gain and bandwidth from an out record.")
    parser.add_argument("record", help="two columns, time in s and out in V")
    parser.add_argument("--pad-only", action="store_true", help="wafer test, the pad alone loads the input")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        time, out = load(arguments.record)
        fit = measure(time, out)
    except (RecordError, FitError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    bandwidth = photodiode_bandwidth(fit) if arguments.pad_only else fit.bandwidth
    print(f"gain_dbohm = {20 * math.log10(fit.gain):.3f}")
    print(f"bw_mhz = {bandwidth / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
