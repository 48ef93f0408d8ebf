"""Runs tables of the kit's KLayout DRC deck on one GDS and judges which rules it marks."""

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

import klayout.rdb as rdb

DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                    "libs.tech", "klayout", "tech", "drc", "run_drc.py")
TIMEOUT = 120


class CannotRun(Exception):
    pass


def run_deck(gds, run_dir, tables, flat=False):
    if not os.path.isfile(gds):
        raise CannotRun(f"no such file: {gds}")
    if not os.path.isfile(DECK):
        raise CannotRun(f"no kit deck at {DECK}")
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)

    # With one part the deck writes into a time-stamped folder under the working directory
    # and ignores --run_dir, so it is started inside a fresh folder of its own.
    command = [sys.executable, DECK, f"--path={os.path.abspath(gds)}", "--mp=1",
               "--density_thr=1"] + [f"--table={table}" for table in tables]
    if flat:
        command.append("--run_mode=flat")
    with open(os.path.join(run_dir, "run_drc.out"), "w") as log:
        try:
            subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                           timeout=TIMEOUT, check=False)
        except subprocess.TimeoutExpired:
            raise CannotRun(f"kit deck took longer than {TIMEOUT} s")
    reports = glob.glob(os.path.join(run_dir, "*", "*.lyrdb"))
    if len(reports) != 1:
        raise CannotRun(f"kit deck left {len(reports)} report(s) in {run_dir}, "
                        f"see {os.path.join(run_dir, 'run_drc.out')}")
    # a fixed name, so that later runs can judge the same report
    report = os.path.join(run_dir, "kit.lyrdb")
    shutil.copyfile(reports[0], report)
    return report


def marker_box(value):
    """Extent of one marker in um, from its coordinates as the report writes them."""
    numbers = [float(text) for text in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", value.to_s())]
    xs, ys = numbers[0::2], numbers[1::2]
    if not xs or len(xs) != len(ys):
        raise CannotRun(f"cannot read the place of marker '{value.to_s()}'")
    return min(xs), min(ys), max(xs), max(ys)


def inside(box, window):
    return (window is None or (box[0] >= window[0] and box[1] >= window[1]
                               and box[2] <= window[2] and box[3] <= window[3]))


def read_report(path, window=None):
    """Marker count of every category in the report, within WINDOW {x1 y1 x2 y2} if given."""
    if not os.path.isfile(path):
        raise CannotRun(f"no report {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read report {path}: {error}")
    counts = {}
    for category in database.each_category():
        if window is None:
            counts[category.name()] = category.num_items()
            continue
        count = 0
        for item in database.each_item_per_category(category.rdb_id()):
            if any(inside(marker_box(value), window) for value in item.each_value()):
                count += 1
        counts[category.name()] = count
    if not counts:
        raise CannotRun(f"report {path} holds no rule at all")
    return database, counts


def marker_places(database, rule, window=None):
    places = []
    for category in database.each_category():
        if category.name() != rule:
            continue
        for item in database.each_item_per_category(category.rdb_id()):
            for value in item.each_value():
                if inside(marker_box(value), window):
                    places.append(value.to_s())
    return places


def main():
    parser = argparse.ArgumentParser(description="Kit DRC deck on one GDS, rules judged by their markers.")
    parser.add_argument("gds", nargs="?", help="GDS to run the deck on")
    parser.add_argument("--run-dir", help="folder for the deck's run, emptied first")
    parser.add_argument("--table", action="append", default=[], help="rule table of the deck")
    parser.add_argument("--report", help="read this report instead of running the deck")
    parser.add_argument("--marked", action="append", default=[], metavar="RULE",
                        help="a rule that must carry markers")
    parser.add_argument("--clean", action="append", default=[], metavar="RULE",
                        help="a rule that must carry none")
    parser.add_argument("--window", metavar="X1,Y1,X2,Y2",
                        help="judge only the markers wholly inside this box, in um")
    parser.add_argument("--flat", action="store_true", help="run the deck flat, so markers are in top-cell places")
    arguments = parser.parse_args()
    judged = arguments.marked + arguments.clean

    try:
        window = None
        if arguments.window:
            try:
                window = [float(text) for text in arguments.window.split(",")]
            except ValueError:
                window = []
            if len(window) != 4 or window[0] >= window[2] or window[1] >= window[3]:
                raise CannotRun(f"window '{arguments.window}' is not X1,Y1,X2,Y2 with X1 < X2 and Y1 < Y2")
        if not judged:
            raise CannotRun("no rule to judge, give --marked or --clean")
        if arguments.report:
            report = arguments.report
        else:
            if not arguments.gds or not arguments.run_dir or not arguments.table:
                raise CannotRun("needs a GDS, --run-dir and at least one --table")
            report = run_deck(arguments.gds, arguments.run_dir, arguments.table, arguments.flat)
        print(f"kit report: {report}")
        database, counts = read_report(report, window)
        for rule in judged:
            if rule not in counts:
                raise CannotRun(f"the report has no rule {rule}, so it did not run")
    except CannotRun as problem:
        print(f"fail: {problem}")
        print("verdict: kit_deck cannot run")
        return 2

    marked = sorted(name for name, count in counts.items() if count)
    print("kit rules with markers: " + (", ".join(marked) or "none"))
    findings = 0
    for rule in judged:
        print(f"kit {rule}: {counts[rule]} marker(s)")
        for place in marker_places(database, rule, window):
            print(f"kit {rule} marker: {place}")
        if rule in arguments.marked and not counts[rule]:
            findings += 1
            print(f"fail: the kit deck does not mark {rule}")
        if rule in arguments.clean and counts[rule]:
            findings += 1
            print(f"fail: the kit deck marks {rule}")
    if findings:
        print(f"verdict: kit_deck fails, {findings} finding(s)")
        return 1
    print("verdict: kit_deck passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
