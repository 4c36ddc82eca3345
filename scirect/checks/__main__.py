# Own layout checks, command line
import argparse
import sys
import tomllib
from pathlib import Path

from . import FAIL, NOTHING, CheckError, Outcome, dummies, fingers, guard_ring

PAIR_GRID = "tests/cases/pair_grid.csv"
EXTRACTED = "build/extracted/{cell}.spice"
LAYOUT = "build/gds/{cell}.gds"
SCHEMATIC = "build/netlist/{cell}.spice"


def guarded(check, cell, run):
    """Run one check; an input it cannot read or a crash is a failure."""
    try:
        return run()
    except CheckError as error:
        outcome = Outcome(check, cell)
        outcome.failures.append(str(error))
        return outcome
    except Exception as error:
        outcome = Outcome(check, cell)
        outcome.failures.append(f"check crashed: {type(error).__name__}: {error}")
        return outcome


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"configuration {path} missing")
    try:
        library = tomllib.loads(path.read_text())["library"]
        cells = library["cells"]
        layout = library.get("layout", LAYOUT)
        schematic = library.get("schematic", SCHEMATIC)
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"configuration {path} has no readable [library] cells: {error}") from error
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise CheckError(f"configuration {path} lists no cells")
    return cells, layout, schematic


def listed_pairs(path):
    """Pair cells, or None with a note when the pair grid does not exist."""
    if not Path(path).exists():
        return None
    return dummies.pair_cells(path)


def run_config(args):
    cells, layout, schematic = read_config(args.config)
    outcomes = []
    try:
        pairs = listed_pairs(args.pairs)
    except CheckError as error:
        outcome = Outcome("dummies", "(pair grid)")
        outcome.failures.append(str(error))
        outcomes.append(outcome)
        pairs = []
    for cell in cells:
        gds = layout.format(cell=cell)
        outcomes.append(guarded("guard_ring", cell, lambda: guard_ring.check_cell(gds, cell)))
        outcomes.append(guarded("fingers", cell, lambda: fingers.check_cell(
            cell, args.extracted.format(cell=cell), schematic.format(cell=cell))))
        outcomes.append(guarded("dummies", cell, lambda: dummies.check_listed(gds, cell, pairs)))
    return outcomes


def run_guard_ring(args):
    return [guarded("guard_ring", Path(path).stem, lambda: guard_ring.check_cell(path)) for path in args.layouts]


def run_fingers(args):
    return [guarded("fingers", cell, lambda: fingers.check_cell(
        cell, args.extracted.format(cell=cell), args.schematic.format(cell=cell))) for cell in args.cells]


def run_dummies(args):
    pairs = listed_pairs(args.pairs)
    if pairs is None:
        outcome = Outcome("dummies", "(pair grid)")
        outcome.nothing = f"no pair grid {args.pairs}, so no pair is listed"
        outcomes = [outcome]
        cells = [Path(path).stem for path in args.layouts]
        for cell, path in zip(cells, args.layouts):
            outcomes.append(guarded("dummies", cell, lambda: dummies.check_listed(path, cell, None)))
        return outcomes
    if args.layouts:
        targets = [(Path(path).stem, path) for path in args.layouts]
    else:
        targets = [(cell, args.layout.format(cell=cell)) for cell in pairs]
    return [guarded("dummies", cell, lambda: dummies.check_listed(path, cell, pairs)) for cell, path in targets]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scirect.checks",
                                     description="The project's own layout checks: guard rings, finger counts, dummies")
    commands = parser.add_subparsers(dest="command", required=True)

    every = commands.add_parser("all", help="all three checks on every cell of a sign-off configuration")
    every.add_argument("config")
    every.add_argument("--pairs", default=PAIR_GRID)
    every.add_argument("--extracted", default=EXTRACTED)
    every.set_defaults(run=run_config)

    ring = commands.add_parser("guard-ring", help="closed NWell and p+ rings around every isolated p-well")
    ring.add_argument("layouts", nargs="+")
    ring.set_defaults(run=run_guard_ring)

    count = commands.add_parser("fingers", help="extracted finger counts against the schematic's ng")
    count.add_argument("cells", nargs="+")
    count.add_argument("--extracted", default=EXTRACTED)
    count.add_argument("--schematic", default=SCHEMATIC)
    count.set_defaults(run=run_fingers)

    dummy = commands.add_parser("dummies", help="end gates of every diffusion row of a listed pair on port B")
    dummy.add_argument("layouts", nargs="*")
    dummy.add_argument("--pairs", default=PAIR_GRID)
    dummy.add_argument("--layout", default=LAYOUT)
    dummy.set_defaults(run=run_dummies)

    args = parser.parse_args(argv)
    try:
        outcomes = args.run(args)
    except CheckError as error:
        print(f"{FAIL}  {args.command}: {error}")
        return 1

    # Print one line per cell and check
    for outcome in outcomes:
        print(outcome.line())
    failed = sum(outcome.failed for outcome in outcomes)
    empty = sum(outcome.status == NOTHING for outcome in outcomes)
    print(f"checks: {len(outcomes) - failed - empty} passed, {failed} failed, {empty} with nothing to check")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
