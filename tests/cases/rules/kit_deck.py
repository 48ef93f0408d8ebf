"""Runs tables of the kit's KLayout DRC deck on one GDS and judges which rules it marks."""

import argparse
import glob
import os
import shutil
import subprocess
import sys

import klayout.rdb as rdb

DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                    "libs.tech", "klayout", "tech", "drc", "run_drc.py")
TIMEOUT = 120


class CannotRun(Exception):
    pass


def run_deck(gds, run_dir, tables):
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
    return reports[0]


def read_report(path):
    """Marker count of every category in the report."""
    if not os.path.isfile(path):
        raise CannotRun(f"no report {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read report {path}: {error}")
    counts = {}
    for category in database.each_category():
        counts[category.name()] = category.num_items()
    if not counts:
        raise CannotRun(f"report {path} holds no rule at all")
    return database, counts


def marker_places(database, rule):
    places = []
    for category in database.each_category():
        if category.name() != rule:
            continue
        for item in database.each_item_per_category(category.rdb_id()):
            for value in item.each_value():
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
    arguments = parser.parse_args()
    judged = arguments.marked + arguments.clean

    try:
        if not judged:
            raise CannotRun("no rule to judge, give --marked or --clean")
        if arguments.report:
            report = arguments.report
        else:
            if not arguments.gds or not arguments.run_dir or not arguments.table:
                raise CannotRun("needs a GDS, --run-dir and at least one --table")
            report = run_deck(arguments.gds, arguments.run_dir, arguments.table)
        print(f"kit report: {report}")
        database, counts = read_report(report)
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
        for place in marker_places(database, rule):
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
