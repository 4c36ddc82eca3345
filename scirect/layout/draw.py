# Drawing helpers
import klayout.db as db

from .. import kit


def nm(value_um):
    return int(round(value_um * 1000))


def rule_nm(name):
    return nm(kit.rule(name))


GRID = nm(kit.grid())


def snap_down(value):
    return (value // GRID) * GRID


def snap_up(value):
    return -((-value) // GRID) * GRID


class Rules:
    """Rule values in nm, read once from the kit."""

    def __init__(self):
        self.cont = rule_nm("Cnt_a")
        self.cont_space = rule_nm("Cnt_b")
        self.activ_cont = rule_nm("Cnt_c")
        self.poly_cont = rule_nm("Cnt_d")
        self.polycont_activ = rule_nm("Cnt_e")
        self.cont_gate = rule_nm("Cnt_f")
        self.poly_endcap = rule_nm("Gat_c")
        self.poly_activ = rule_nm("Gat_d")
        self.m1_area = round(kit.rule("M1_d") * 1e6)
        self.mx_area = round(kit.rule("Mn_d") * 1e6)
        self.m1_space = rule_nm("M1_b")
        self.m1_cont_end = rule_nm("M1_c1")
        self.via = rule_nm("V1_a")
        self.m1_via = rule_nm("V1_c")
        self.m1_via_end = rule_nm("V1_c1")
        self.mx_via_end = rule_nm("Mn_c1")
        self.mx_width = rule_nm("Mn_a")
        self.mx_space = rule_nm("Mn_b")
        self.psd_nwell_activ = rule_nm("pSD_c")
        self.psd_pwell_activ = rule_nm("pSD_c1")
        self.psd_pgate = rule_nm("pSD_i")
        self.psd_pgate_thick = rule_nm("pSD_i1")
        self.psd_ngate = rule_nm("pSD_j")
        self.psd_ngate_thick = rule_nm("pSD_j1")
        self.nwell_pactiv = rule_nm("NW_c")
        self.nwell_ntie = rule_nm("NW_e")
        self.nwell_ntie_thick = rule_nm("NW_e1")
        self.nwell_ptie_space = rule_nm("NW_f")
        self.nwell_ptie_space_thick = rule_nm("NW_f1")
        self.tgo_gate = rule_nm("TGO_c")
        self.nbl_iso_activ = rule_nm("nmosi_b")
        self.nwell_iso_activ = rule_nm("nmosi_c")
        self.nbl_nwell_ring = rule_nm("nmosi_d")
        self.nbl_pactiv_space = rule_nm("NBL_f")


RULES = None


def rules():
    global RULES
    if RULES is None:
        RULES = Rules()
    return RULES


class Canvas:
    """A cell to draw into, in nm, with layers named as in the kit's layer table."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}

    def layer_index(self, name):
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer_name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        for value in (left, right, bottom, top):
            if value % GRID:
                raise ValueError(f"{layer_name} edge {value} nm is off the {GRID} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer_name} box {x1},{y1},{x2},{y2}")
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.layer_index(layer_name)).insert(shape)
        return shape

    def region(self, layer_name, region):
        self.cell.shapes(self.layer_index(layer_name)).insert(region)

    def label(self, layer_name, text, x, y):
        self.cell.shapes(self.layer_index(layer_name)).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, metal, text, box):
        """A port: pin shape, text and a record for cells above."""
        self.box(f"{metal}.pin", box.left, box.bottom, box.right, box.top)
        self.label(f"{metal}.text", text, box.center().x, box.center().y)
        self.ports.setdefault(text, []).append((metal, box))

    def cuts(self, layer_name, size, space, x1, y1, x2, y2, minimum=1):
        """Fill a region with square cuts, centred, at least `minimum` of them."""
        columns = max((x2 - x1 + space) // (size + space), 0)
        rows = max((y2 - y1 + space) // (size + space), 0)
        if columns * rows < minimum:
            raise ValueError(f"no room for {layer_name} in {x1},{y1},{x2},{y2}")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = x1 + snap_down((x2 - x1 - width) // 2)
        bottom = y1 + snap_down((y2 - y1 - height) // 2)
        boxes = []
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                boxes.append(self.box(layer_name, x, y, x + size, y + size))
        return boxes


def grown(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)
