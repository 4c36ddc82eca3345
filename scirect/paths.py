# Rectifier paths
import math
from dataclasses import dataclass

from . import kit
from .layout import cmim

STAGES = 5
STAGE_CAP_FF = 600.0

# Area budget of each path, um2, before its share of the block's coupling capacitors
PATH_BUDGET_UM2 = {"path_lp": 11000.0, "path_hp": 14000.0, "path_ref": 6000.0}

# The block's 9000 um2 of coupling capacitors over its 28 coupling nodes (10 LP, 8 HP, 10 REF)
COUPLING_BUDGET_UM2 = 9000.0
COUPLING_NODES = 28


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """Nets of one stage pair in its path."""

    number: int
    input: str
    output: str
    a: str
    b: str
    coupled: bool


@dataclass(frozen=True)
class Path:
    """A five-stage cross-coupled path: device sizes as (W um, L um, fingers), coupling per node in fF."""

    name: str
    nmos: tuple
    pmos: tuple
    coupling_ff: float
    dc_stage1: bool = False
    stages: int = STAGES
    kit: str = kit.KIT_NAME

    def stage_nets(self):
        nets = []
        for number in range(1, self.stages + 1):
            coupled = not (number == 1 and self.dc_stage1)
            nets.append(Stage(
                number=number,
                input="GND" if number == 1 else f"S{number - 1}",
                output="OUT" if number == self.stages else f"S{number}",
                a=f"A{number}" if coupled else "VINP",
                b=f"B{number}" if coupled else "VINN",
                coupled=coupled,
            ))
        return nets

    @property
    def coupling_count(self):
        return 2 * sum(stage.coupled for stage in self.stage_nets())

    @property
    def stage_cell(self):
        return f"{self.name}_stage"


def cap_side_um(value_ff):
    """Side of the one square cap_cmim unit that draws `value_ff`, as layout and schematic both use it
    for the stage capacitor."""
    return cmim.unit_side_um(value_ff, 1)


def smallest_cmim_ff():
    return cmim.unit_capacitance_ff(cmim.MIN_SIDE_UM)


def check_size(label, device, size):
    try:
        w, l, nf = size
    except (TypeError, ValueError) as error:
        raise PathError(f"{label} size must be (W um, L um, fingers), got {size!r}") from error
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise PathError(f"{label} fingers must be a whole number of at least 1, got {nf!r}")
    spec = kit.device(device)
    if not l >= spec.min_length - 1e-9:
        raise PathError(f"{label} L = {l} um is below the kit's {spec.min_length} um for {device}")
    if not w / nf >= spec.min_finger_width - 1e-9:
        raise PathError(f"{label} finger width {w / nf:g} um is below the kit's {spec.min_finger_width} um")


def check(path):
    """Refuse a path that the generator cannot draw; return it otherwise."""
    kit.kit_path(path.kit)
    if path.stages != STAGES:
        raise PathError(f"{path.name}: a path has {STAGES} stages, got {path.stages}")
    smallest = smallest_cmim_ff()
    if not math.isfinite(path.coupling_ff):
        raise PathError(f"{path.name}: coupling of {path.coupling_ff} fF is not a finite number")
    if not path.coupling_ff >= smallest - 1e-9:
        raise PathError(f"{path.name}: coupling of {path.coupling_ff} fF is below the smallest "
                        f"cap_cmim of {smallest:.2f} fF")
    check_size(f"{path.name} nMOS", "sg13_lv_nmos", path.nmos)
    check_size(f"{path.name} pMOS", "sg13_lv_pmos", path.pmos)
    return path


def budget_um2(path):
    """Area budget of a path: its own line and the share of the coupling capacitors it carries."""
    if path.name not in PATH_BUDGET_UM2:
        raise PathError(f"no area budget for {path.name}")
    share = COUPLING_BUDGET_UM2 / COUPLING_NODES
    return PATH_BUDGET_UM2[path.name] + path.coupling_count * share


PATHS = {
    "path_lp": Path("path_lp", nmos=(10.0, 0.35, 10), pmos=(20.0, 0.35, 20), coupling_ff=1200.0),
    "path_hp": Path("path_hp", nmos=(10.0, 0.35, 10), pmos=(20.0, 0.35, 20), coupling_ff=1200.0),
    "path_ref": Path("path_ref", nmos=(4.0, 0.35, 4), pmos=(8.0, 0.35, 8), coupling_ff=250.0),
}


def path(name):
    if name not in PATHS:
        raise PathError(f"unknown path {name!r}: expected one of {', '.join(PATHS)}")
    return check(PATHS[name])
