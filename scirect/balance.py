# Pair balance
import argparse
import os
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

from . import spice

# Matched nets of each pair cell kind
MATCHED_NETS = (
    ("cc_pair", (("A", "B"),)),
    ("centroid_*", (("DA", "DB"), ("GA", "GB"))),
)

JUNCTION_KEYS = ("ad", "pd", "as", "ps")


class BalanceError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class NetLoad:
    """What one matched net carries: wiring capacitance in F, diffusion in m2 and m."""

    name: str
    wiring: float = 0.0
    area: float = 0.0
    perimeter: float = 0.0


@dataclass
class PairBalance:
    cell: str
    first: NetLoad
    second: NetLoad
    mutual: float

    @property
    def cap_pct(self):
        """100 x |C1 - C2| / min(C1, C2), each C the net's wiring capacitance to every other net."""
        low = min(self.first.wiring, self.second.wiring)
        return 100.0 * abs(self.first.wiring - self.second.wiring) / low

    def describe(self):
        first, second = self.first, self.second
        return (
            f"{self.cell} {first.name}/{second.name}: {first.name} {first.wiring * 1e15:.3f} fF, "
            f"{second.name} {second.wiring * 1e15:.3f} fF, of which {self.mutual * 1e15:.3f} fF between them; "
            f"diffusion {first.name} {first.area * 1e12:.3f} um2 {first.perimeter * 1e6:.3f} um, "
            f"{second.name} {second.area * 1e12:.3f} um2 {second.perimeter * 1e6:.3f} um"
        )


def parse_value(text, where):
    try:
        return spice.number(text)
    except ValueError as error:
        raise BalanceError(f"{where}: cannot read the value {text!r}") from None


def walk(path, text):
    """The subcircuit walk of a netlist, with its faults as BalanceError."""
    try:
        yield from spice.walk(spice.logical_lines(text), str(path))
    except ValueError as error:
        raise BalanceError(str(error)) from None


def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"netlist {path} missing")
    text = path.read_text()
    if not text.strip():
        raise BalanceError(f"netlist {path} is empty")
    subcircuits = {}
    current = None
    for number, _, words, subcircuit in walk(path, text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            subcircuits[subcircuit] = current
        elif subcircuit is not None:
            current.lines.append((number, words))
    return subcircuits


def kind_of(cell):
    for pattern, pairs in MATCHED_NETS:
        if fnmatchcase(cell.lower(), pattern.lower()):
            return pairs
    raise BalanceError(f"cell {cell} is no pair kind that the bench knows")


def net_loads(subcircuit, names, defined, where):
    """Wiring capacitance and diffusion of the named nets, and the capacitance between each two of them."""
    keys = {name.lower(): NetLoad(name) for name in names}

    # Fold the pieces NET__n of a net extracted with resistance into NET
    def owner(net):
        net = net.lower()
        head, split, _ = net.partition("__")
        return head if split and head in keys else net

    seen = {owner(port) for port in subcircuit.ports}
    mutual = {}
    for number, words in subcircuit.lines:
        here = f"{where}:{number}"
        element = words[0][0].lower()
        positional = [word for word in words if "=" not in word]
        seen.update(owner(word) for word in positional[1:-1])

        # Sum capacitor lines on both ends
        if element == "c":
            if len(words) != 4:
                raise BalanceError(f"{here}: capacitor line {' '.join(words)!r} is not 'name net net value'")
            ends = [owner(words[1]), owner(words[2])]
            seen.update(ends)
            value = parse_value(words[3], here)
            if value < 0:
                raise BalanceError(f"{here}: negative capacitance {words[3]}")
            if ends[0] == ends[1]:
                continue

            # Count a capacitor between two matched nets in both totals
            for end in ends:
                if end in keys:
                    keys[end].wiring += value
            if ends[0] in keys and ends[1] in keys:
                pair = tuple(sorted(ends))
                mutual[pair] = mutual.get(pair, 0.0) + value

        # Add drain and source diffusion of device lines
        elif element in ("x", "m"):
            if element == "x" and positional[-1].lower() in defined:
                raise BalanceError(f"{here}: instance of subcircuit {positional[-1]}; the bench reads flat cells only")
            params = {}
            for word in words:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
            if not any(key in params for key in JUNCTION_KEYS):
                continue
            if len(positional) != 6:
                raise BalanceError(f"{here}: device line with diffusion needs drain, gate, source and body")
            drain, source = owner(positional[1]), owner(positional[3])
            for net, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
                if net not in keys:
                    continue
                for key in (area_key, perimeter_key):
                    if key not in params:
                        raise BalanceError(f"{here}: device line has no {key}")
                keys[net].area += parse_value(params[area_key], here)
                keys[net].perimeter += parse_value(params[perimeter_key], here)
    for key, load in keys.items():
        if key not in seen:
            raise BalanceError(f"{where}: net {load.name} not in subcircuit {subcircuit.name}")
        if load.wiring <= 0:
            raise BalanceError(f"{where}: net {load.name} of {subcircuit.name} has no capacitance")
    return keys, mutual


def balance(path, cells):
    """Balance of every matched pair of nets in every listed cell."""
    if not cells:
        raise BalanceError("no cell listed")
    subcircuits = read_subcircuits(path)
    results = []
    for cell in cells:
        pairs = kind_of(cell)
        subcircuit = subcircuits.get(cell.lower())
        if subcircuit is None:
            raise BalanceError(f"cell {cell} not in {path}")
        names = [name for pair in pairs for name in pair]
        loads, mutual = net_loads(subcircuit, names, subcircuits, f"{path} ({cell})")
        for first, second in pairs:
            between = mutual.get(tuple(sorted((first.lower(), second.lower()))), 0.0)
            results.append(PairBalance(cell, loads[first.lower()], loads[second.lower()], between))
    return results


def bench_cells(config, bench="balance"):
    """The cells of a [[bench]] in a signoff configuration."""
    path = Path(config)
    if not path.is_file():
        raise BalanceError(f"configuration {path} missing")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    for entry in data.get("bench", []):
        if entry.get("name") == bench:
            cells = entry.get("cell")
            if isinstance(cells, str):
                cells = [cells]
            if not cells:
                raise BalanceError(f"{path}: bench {bench} lists no cell")
            return list(cells)
    raise BalanceError(f"{path}: no [[bench]] named {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance balance of the matched nets of pair cells")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", action="append", default=[], help="a pair cell to judge, repeatable")
    parser.add_argument("--config", help="take the cells from this configuration's balance bench")
    args = parser.parse_args(argv)
    try:
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BalanceError("no netlist given and $SIGNOFF_NETLIST is not set")
        cells = list(args.cell)
        if args.config:
            cells += bench_cells(args.config)
        for result in balance(netlist, cells):
            print(f"balance: {result.describe()}, {result.cap_pct:.3f} %")
            print(f"cap_pct = {result.cap_pct:.4f}")
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
