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
    """Every cell of a configuration with its layout, or None where it is not laid out, and its schematic."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"configuration {path} missing")
    try:
        config = tomllib.loads(path.read_text())
        library = config["library"]
        names = list(library.get("cells", []))
        entries = config.get("cell", [])
        names += [entry["name"] for entry in entries if entry["name"] not in names]
        own = {entry["name"]: entry for entry in entries}
    except (tomllib.TOMLDecodeError, OSError, KeyError, TypeError) as error:
        raise CheckError(f"configuration {path} has no readable [library] cells: {error}") from error
    if not names or not all(isinstance(cell, str) for cell in names):
        raise CheckError(f"configuration {path} lists no cells")

    # Take each cell's own layout and schematic over the library's
    cells = []
    for cell in names:
        layout = own.get(cell, {}).get("layout", library.get("layout"))
        schematic = own.get(cell, {}).get("schematic", library.get("schematic", SCHEMATIC))
        if layout is None:
            raise CheckError(f"configuration {path} gives no layout for {cell}; "
                             f"write layout = \"\" for a cell that is not laid out")
        if not isinstance(layout, str) or not isinstance(schematic, str):
            raise CheckError(f"configuration {path}: layout and schematic of {cell} must be strings")
        cells.append((cell, layout.format(cell=cell) if layout else None, schematic.format(cell=cell)))
    return cells


def listed_pairs(path):
    """Pair cells, or None with a note when the pair grid does not exist."""
    if not Path(path).exists():
        return None
    return dummies.pair_cells(path)


def run_config(args):
    cells = read_config(args.config)
    outcomes = []
    try:
        pairs = listed_pairs(args.pairs)
    except CheckError as error:
        outcome = Outcome("dummies", "(pair grid)")
        outcome.failures.append(str(error))
        outcomes.append(outcome)
        pairs = []
    for cell, gds, schematic in cells:
        if gds is None:
            outcome = Outcome("checks", cell)
            outcome.nothing = 'layout = "", not laid out'
            outcomes.append(outcome)
            continue
        extracted = args.extracted.format(cell=cell)
        outcomes.append(guarded("guard_ring", cell, lambda: guard_ring.check_cell(gds, extracted, schematic, cell)))
        outcomes.append(guarded("fingers", cell, lambda: fingers.check_cell(cell, extracted, schematic, gds)))
        outcomes.append(guarded("dummies", cell, lambda: dummies.check_listed(gds, cell, pairs)))
    return outcomes


def run_configs(args):
    """Print the configurations with at least one laid-out cell, and a note on every other one."""
    failed = False
    for config in args.configs:
        try:
            cells = read_config(config)
        except CheckError as error:
            print(f"{FAIL}  {error}", file=sys.stderr)
            failed = True
            continue
        if any(gds is not None for _, gds, _ in cells):
            print(config)
        else:
            print(f"{NOTHING}   {config}: no cell is laid out, so no own check runs", file=sys.stderr)
    return 1 if failed else 0


def run_guard_ring(args):
    return [guarded("guard_ring", Path(path).stem, lambda: guard_ring.check_cell(
        path, args.extracted.format(cell=Path(path).stem), args.schematic.format(cell=Path(path).stem)))
        for path in args.layouts]


def run_fingers(args):
    return [guarded("fingers", cell, lambda: fingers.check_cell(
        cell, args.extracted.format(cell=cell), args.schematic.format(cell=cell), args.layout.format(cell=cell)))
        for cell in args.cells]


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

    ring = commands.add_parser("guard-ring", help="closed, contacted NWell and p+ rings around every isolated "
                                                  "p-well, an isolated p-well for every nMOS body but the "
                                                  "substrate, and no floating well node in the extracted netlist")
    ring.add_argument("layouts", nargs="+")
    ring.add_argument("--extracted", default=EXTRACTED)
    ring.add_argument("--schematic", default=SCHEMATIC)
    ring.set_defaults(run=run_guard_ring)

    count = commands.add_parser("fingers", help="extracted finger counts against the schematic's ng")
    count.add_argument("cells", nargs="+")
    count.add_argument("--extracted", default=EXTRACTED)
    count.add_argument("--schematic", default=SCHEMATIC)
    count.add_argument("--layout", default=LAYOUT)
    count.set_defaults(run=run_fingers)

    dummy = commands.add_parser("dummies", help="end gates of every row and column of a listed pair on port B, "
                                                "and the dummies' source and drain on B or a shared net")
    dummy.add_argument("layouts", nargs="*")
    dummy.add_argument("--pairs", default=PAIR_GRID)
    dummy.add_argument("--layout", default=LAYOUT)
    dummy.set_defaults(run=run_dummies)

    laid_out = commands.add_parser("configs", help="print the configurations that have a laid-out cell")
    laid_out.add_argument("configs", nargs="+")
    laid_out.set_defaults(run=run_configs)

    args = parser.parse_args(argv)
    if args.command == "configs":
        return args.run(args)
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
