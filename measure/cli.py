# ============================================================================
# cli.py -- command line figures from ngspice records
# ============================================================================

import argparse
import sys

import numpy

from measure.calibration import calibration_cycles
from measure.codes import check_codes
from measure.linearity import linearity
from measure.power import mean_power
from measure.records import read_record
from measure.transitions import find_transitions


def main(arguments=None):
    """Print figures as "name = value"; return 0, or 1 when a figure cannot be made.

    Figures already made are printed before a later one fails.
    """
    parser = _parser()
    options = parser.parse_args(arguments)
    try:
        columns = read_record(options.record, options.names,
                              single_scale=options.single_scale,
                              vector_names=options.vector_names)
        figures, failure = options.handler(options, columns)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    if failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


def _ramp(options, columns):
    names = list(columns)
    levels = _column(columns, options.input or names[1])
    codes = _column(columns, options.code or names[-1])
    scale = columns[names[0]]

    # Time window
    keep = numpy.ones(scale.size, dtype=bool)
    if options.start is not None:
        keep &= scale >= options.start
    if options.stop is not None:
        keep &= scale <= options.stop
    if not numpy.any(keep):
        raise ValueError("no samples inside the window")
    levels, codes = levels[keep], codes[keep]

    # Codes
    report = check_codes(levels, codes, options.code_count)
    figures = [("missing_codes", report.missing)]
    if not options.linearity:
        return figures, None

    # Linearity
    transitions = find_transitions(levels, codes, options.code_count)
    if transitions.missing:
        return figures, f"transitions {list(transitions.missing)} missing, no DNL or INL"
    result = linearity(transitions.levels, options.lsb, options.reference)
    figures += [("dnl_lsb", f"{result.worst_dnl:.4f}"), ("inl_lsb", f"{result.worst_inl:.4f}")]
    return figures, None


def _calibration(options, columns):
    time = columns[list(columns)[0]]
    cycles = calibration_cycles(time,
                                _column(columns, options.reset_n),
                                _column(columns, options.cal_done),
                                _column(columns, options.clock),
                                options.threshold)
    return [("cal_cycles", cycles)], None


def _power(options, columns):
    time = columns[list(columns)[0]]
    if not options.voltage or len(options.voltage) != len(options.current or []):
        raise ValueError("give one --current for each --voltage")
    voltages = [_column(columns, name) for name in options.voltage]
    currents = [_column(columns, name) for name in options.current]
    watts = mean_power(time, voltages, currents, options.start, options.stop)
    return [("power_mw", f"{watts * 1e3:.4f}")], None


def _column(columns, name):
    if name not in columns:
        raise ValueError(f"no column named {name!r}; have {list(columns)}")
    return columns[name]


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.cli",
                                     description="Figures from ngspice wrdata records.")
    commands = parser.add_subparsers(dest="command", required=True)

    # Shared record options
    record = argparse.ArgumentParser(add_help=False)
    record.add_argument("--record", required=True, help="wrdata file")
    record.add_argument("--names", required=True,
                        help="comma-separated column names, scale first")
    record.add_argument("--single-scale", action="store_true",
                        help="record written with set wr_singlescale")
    record.add_argument("--vector-names", action="store_true",
                        help="record starts with the line written by set wr_vecnames")

    # Ramp
    ramp = commands.add_parser("ramp", parents=[record],
                               help="missing codes, and DNL and INL on request")
    ramp.add_argument("--input", help="input column (default: second name)")
    ramp.add_argument("--code", help="code column (default: last name)")
    ramp.add_argument("--start", type=float, help="first scale value kept")
    ramp.add_argument("--stop", type=float, help="last scale value kept")
    ramp.add_argument("--code-count", type=int, default=16)
    ramp.add_argument("--linearity", action="store_true",
                      help="also print dnl_lsb and inl_lsb, failing when a transition is missing")
    ramp.add_argument("--lsb", type=float, default=0.05, help="ideal code width in volts")
    ramp.add_argument("--reference", choices=["ideal", "endpoint"], default="ideal")
    ramp.set_defaults(handler=_ramp)

    # Calibration
    calibration = commands.add_parser("calibration", parents=[record],
                                      help="clock cycles from reset release to cal_done")
    calibration.add_argument("--reset-n", required=True)
    calibration.add_argument("--cal-done", required=True)
    calibration.add_argument("--clock", required=True)
    calibration.add_argument("--threshold", type=float, required=True,
                             help="logic threshold in volts, normally vdd/2")
    calibration.set_defaults(handler=_calibration)

    # Power
    power = commands.add_parser("power", parents=[record],
                                help="mean power delivered by sources, in mW")
    power.add_argument("--voltage", action="append", required=True,
                       help="voltage column of a source; repeat per source")
    power.add_argument("--current", action="append", required=True,
                       help="ngspice current column of the same source, in order")
    power.add_argument("--start", type=float, required=True)
    power.add_argument("--stop", type=float, required=True)
    power.set_defaults(handler=_power)
    return parser


if __name__ == "__main__":
    sys.exit(main())
