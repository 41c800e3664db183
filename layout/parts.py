"""Drawing functions shared by the block scripts: a PCell placed, a box, a straight wire,
a via stack and a pin. Run the scripts under klayout -zz with KLAYOUT_PATH set to the kit's
klayout folder, so that the SG13_dev library loads."""
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "prBoundary": (189, 4),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
    "Metal5.pin": (67, 2), "TopMetal1.pin": (126, 2), "TopMetal2.pin": (134, 2),
}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def rect(self, name, x0, y0, x1, y1, cell=None):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        (cell or self.top).shapes(self.layer[name]).insert(box)
        return box

    def place(self, pcell, params, x, y, rot=0, mirror=False):
        values = {k: v if isinstance(v, (int, bool)) else str(v) for k, v in params.items()}
        cell = self.layout.create_cell(pcell, "SG13_dev", values)
        if cell is None:
            raise ValueError(f"the kit has no PCell {pcell}")
        trans = db.DCplxTrans(1, rot, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def boxes(self, cell, name, trans=None):
        """Boxes of one layer in a placed cell, in the top cell's coordinates."""
        found = set()
        it = cell.begin_shapes_rec(self.layer[name])
        while not it.at_end():
            if not it.shape().is_text():
                box = it.shape().dpolygon.transformed(it.dtrans()).bbox()
                if trans is not None:
                    box = box.transformed(trans)
                found.add((round(box.left, 3), round(box.bottom, 3),
                           round(box.right, 3), round(box.top, 3)))
            it.next()
        return sorted(found)

    def wire(self, metal, points, width):
        """Straight segments through the points, each a box of the given width."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"segment ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.rect(metal, min(x0, x1) - half, min(y0, y1) - half,
                      max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, bottom, top, x, y, columns=2, rows=2):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.place("via_stack", params, x, y)

    def pin(self, net, metal, x0, y0, x1, y1):
        """A port: metal, its pin shape and the net's label, all in the top cell."""
        self.rect(metal, x0, y0, x1, y1)
        self.rect(metal + ".pin", x0, y0, x1, y1)
        at = db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)
        self.top.shapes(self.layer[metal + ".pin"]).insert(db.DText(net, at))

    def boundary(self):
        """prBoundary around all that is drawn, and the box it encloses."""
        box = self.top.dbbox()
        self.rect("prBoundary", box.left, box.bottom, box.right, box.top)
        return box

    def write(self, path):
        self.layout.write(path)
