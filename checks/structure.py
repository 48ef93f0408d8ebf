"""Structure checks of the primitives, read from their GDS with KLayout."""

import argparse
import os
import sys

# the families package next to this script
sys.path.insert(0, os.path.dirname(os.path.realpath(__file__)))

from families.capacitor import check_cmim_array
from families.common import CannotRun, Drawing, Report
from families.ladder import check_rppd_ladder
from families.mirror import MIRROR_RAILS, check_mirror
from families.pair import check_diff_pair
from families.pass_array import check_pass_array
from families.rings import check_follower_iso, check_nwell_ring, check_sub_ring


def main():
    parser = argparse.ArgumentParser(description="Structure checks of the primitives' GDS.")
    parser.add_argument("gds")
    commands = parser.add_subparsers(dest="check", required=True)

    passes = commands.add_parser("pass_array")
    passes.add_argument("--segments", type=int, required=True)
    passes.add_argument("--fingers", type=int, required=True)
    passes.add_argument("--hv", action="store_true", help="gates must be under ThickGateOx")

    sub = commands.add_parser("sub_ring")
    sub.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    sub.add_argument("--net", default="vss", help="port the ring must be on")

    nwell = commands.add_parser("nwell_ring")
    nwell.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    nwell.add_argument("--isolate", action="store_true")
    nwell.add_argument("--net", default="vdd", help="port the ring must be on")

    commands.add_parser("follower_iso")

    pair = commands.add_parser("diff_pair")
    pair.add_argument("--units", type=int, required=True, help="units on each side")
    pair.add_argument("--rings", action="store_true", help="also the tap rings and wells")

    mirror = commands.add_parser("mirror")
    mirror.add_argument("--ratio", type=int, required=True, help="output units per reference unit")
    mirror.add_argument("--polarity", choices=sorted(MIRROR_RAILS), required=True)
    mirror.add_argument("--rings", action="store_true", help="also the tap rings and wells")

    cmim = commands.add_parser("cmim_array")
    cmim.add_argument("--rows", type=int, required=True)
    cmim.add_argument("--columns", type=int, required=True)
    cmim.add_argument("--size", type=float, required=True, help="side of a unit in um")

    ladder = commands.add_parser("rppd_ladder")
    ladder.add_argument("--units", type=int, required=True, help="units in the chain, dummies aside")
    ladder.add_argument("--rows", type=int, required=True)
    ladder.add_argument("--w", type=float, required=True, help="body width in um")
    ladder.add_argument("--l", type=float, required=True, help="body length in um")
    ladder.add_argument("--taps", type=int, nargs="+", required=True,
                        help="units between vss and each tap")
    ladder.add_argument("--rings", action="store_true", help="also the substrate ring")

    arguments = parser.parse_args()
    report = Report(arguments.check)
    try:
        drawing = Drawing(arguments.gds)
        print(f"{arguments.check}: {arguments.gds}, top cell {drawing.top.name}")
        if arguments.check == "pass_array":
            check_pass_array(drawing, report, arguments.segments, arguments.fingers, arguments.hv)
        elif arguments.check == "sub_ring":
            check_sub_ring(drawing, report, arguments.box, arguments.net)
        elif arguments.check == "nwell_ring":
            check_nwell_ring(drawing, report, arguments.box, arguments.isolate, arguments.net)
        elif arguments.check == "follower_iso":
            check_follower_iso(drawing, report)
        elif arguments.check == "diff_pair":
            check_diff_pair(drawing, report, arguments.units, arguments.rings)
        elif arguments.check == "mirror":
            check_mirror(drawing, report, arguments.ratio, arguments.polarity, arguments.rings)
        elif arguments.check == "cmim_array":
            check_cmim_array(drawing, report, arguments.rows, arguments.columns, arguments.size)
        else:
            check_rppd_ladder(drawing, report, arguments.units, arguments.rows, arguments.w,
                              arguments.l, arguments.taps, arguments.rings)
    except CannotRun as problem:
        print(f"fail: {problem}")
        print(f"verdict: {arguments.check} cannot run")
        return 2
    return report.verdict()


if __name__ == "__main__":
    sys.exit(main())
