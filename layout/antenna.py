# ---------------------------------------------------------------------------
# antenna.py  Kit antenna deck on one drawn block
# ---------------------------------------------------------------------------
import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rules import RuleError, check_netlist, load  # noqa: E402

KIT_DRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
DECK = "antenna.drc"


class AntennaError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def count(path):
    """Violations in a report database of the kit's antenna deck, as a total
    and per rule."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"can not read report {path}: {error}")
    if root.tag != "report-database":
        raise AntennaError(f"{path} is no report database (root {root.tag})")
    generator = root.findtext("generator") or ""
    if DECK not in generator:
        raise AntennaError(f"{path} was not written by {DECK} ({generator!r})")

    rules = {name.text.strip() for name in root.iter("name")
             if name.text and name.text.strip().startswith("Ant.")}
    if not rules:
        raise AntennaError(f"{path} lists no antenna rules")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path} has no items list")

    per_rule = {}
    for item in items:
        if item.tag != "item":
            raise AntennaError(f"{path}: unexpected element {item.tag} in items")
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise AntennaError(f"{path}: item of unknown rule {rule!r}")
        per_rule[rule] = per_rule.get(rule, 0) + 1
    return sum(per_rule.values()), per_rule


# ---------------------------------------------------------------------------
# Kit run
# ---------------------------------------------------------------------------
def run(gds, topcell, run_dir):
    """Run the kit deck on one cell, which the caller has found in the GDS,
    and return its report's counts."""
    if not os.path.isfile(KIT_DRC):
        raise AntennaError(f"kit DRC runner {KIT_DRC} is missing")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH, the kit runner calls it")

    # The runner names its report after the GDS and cell, so a stale one
    # would pass for a new run. The folder is emptied first.
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, KIT_DRC, f"--path={gds}", f"--topcell={topcell}",
               f"--run_dir={run_dir}", "--antenna_only"]
    with open(os.path.join(run_dir, "run_drc.out"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)

    stem = os.path.splitext(os.path.basename(gds))[0]
    report = os.path.join(run_dir, f"{stem}_{topcell}_antenna.lyrdb")
    total, per_rule = count(report)

    # The runner exits 1 on violations and on a crash alike
    if result.returncode != 0 and total == 0:
        raise AntennaError(f"kit runner exited {result.returncode} with a clean report, "
                           f"see {run_dir}/run_drc.out")
    if result.returncode == 0 and total > 0:
        raise AntennaError(f"kit runner passed a report with {total} violations")
    return total, per_rule


def main():
    parser = argparse.ArgumentParser(description="Kit antenna rules on one drawn block")
    parser.add_argument("gds")
    parser.add_argument("--topcell", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--netlist", default="", help="extracted netlist that must hold the cell")
    args = parser.parse_args()
    try:
        _, cell = load(args.gds, args.topcell)
        if args.netlist:
            check_netlist(args.netlist, cell)
        total, per_rule = run(os.path.abspath(args.gds), args.topcell,
                              os.path.abspath(args.run_dir))
    except (AntennaError, RuleError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for rule, number in sorted(per_rule.items()):
        print(f"{args.topcell}: {number} on {rule}")
    print(f"antenna_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
