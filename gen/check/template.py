#!/usr/bin/env python3
# ============================================================================
# template.py         template check of a generated cell
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db                  # noqa: E402

import template_numbers as tmpl          # noqa: E402
from layout import GdsCell, InputError, plural, um  # noqa: E402
from lef import read_lef                 # noqa: E402

RAIL_PINS = ("VSS", "VDD", "VBN")
FAR = 10 * tmpl.cell_height            # reach of the margin boxes beyond the cell


def box_text(box):
    return f"x {um(box.left)}..{um(box.right)} y {um(box.bottom)}..{um(box.top)} um"


class Template:
    """The template checks of one cell, each giving (ok, item, detail)."""

    def __init__(self, cell, macro):
        self.cell = cell
        self.macro = macro
        self.width, self.height = macro.size
        self.box = db.Box(0, 0, round(self.width), round(self.height))
        self.tap = macro.lef_class == tmpl.tap_class
        self.results = []

        self.rails = {
            "VSS": self.band(0, tmpl.rail_width),
            "VBN": self.band(tmpl.bias_centre, tmpl.bias_width),
            "VDD": self.band(tmpl.cell_height, tmpl.rail_width),
        }
        self.rail_items = {"VSS": "VSS rail", "VBN": "bias rail", "VDD": "VDD rail"}
        self.nwell_box = db.Box(0, tmpl.nwell_bottom, self.box.right, self.box.top)

        self.metal1 = self.region("Metal1")
        rails = db.Region()
        for band in self.rails.values():
            rails.insert(band)
        self.other_metal1 = self.metal1 - rails

    def band(self, centre, width):
        return db.Box(0, centre - width // 2, self.box.right, centre + width // 2)

    def region(self, name):
        return self.cell.region(*tmpl.layers[name])

    def report(self, ok, item, detail):
        self.results.append((ok, item, detail))

    def run(self):
        self.check_size()
        self.check_boundary()
        self.check_site_and_class()
        for name in RAIL_PINS:
            self.check_rail(name)
        for name in RAIL_PINS:
            self.check_rail_pin(name)
        for name in RAIL_PINS:
            self.check_rail_label(name)
        self.check_bias_isolation()
        self.check_bias_space()
        self.check_signal_pins()
        self.check_nwell()
        self.check_psd()
        self.check_resistors()
        self.check_side_keepout()
        self.check_bottom_top_keepout()
        self.check_inside_box()
        self.check_device_keepout()
        self.check_edge_keepout()
        self.check_tap()
        return self.results

    # ------------------------------------------------------------------------
    # Size, boundary, site and class
    # ------------------------------------------------------------------------

    def check_size(self):
        sites = self.width / tmpl.site_width
        ok = (self.height == tmpl.cell_height and isinstance(self.width, int)
              and 0 < self.width <= tmpl.max_sites * tmpl.site_width and self.width % tmpl.site_width == 0)
        detail = f"SIZE {um(self.width)} BY {um(self.height)}"
        if ok:
            detail += f" ({int(sites)} sites)"
        else:
            detail += (f", expected a height of {um(tmpl.cell_height)} um and a width of "
                       f"1 to {tmpl.max_sites} whole {um(tmpl.site_width)} um sites")
        self.report(ok, "LEF size", detail)

        origin = self.macro.origin or (0, 0)
        self.report(origin == (0, 0), "LEF origin", f"ORIGIN {um(origin[0])} {um(origin[1])}")

    def check_boundary(self):
        boundary = self.region("prBoundary")
        if boundary.is_empty():
            self.report(False, "prBoundary", "nothing on 189/4")
            return
        shape = boundary.bbox()
        ok = boundary.is_box() and shape == self.box
        ok = ok and shape.height() == tmpl.cell_height and shape.width() % tmpl.site_width == 0
        detail = box_text(shape) if boundary.is_box() else f"{boundary.count()} polygons"
        if not ok:
            detail += f", expected the cell box {box_text(self.box)}"
        self.report(ok, "prBoundary", detail)

    def check_site_and_class(self):
        site = self.macro.site
        self.report(site == tmpl.site_name, "LEF site",
                    f"SITE {site}" if site else "no SITE")
        lef_class = self.macro.lef_class
        self.report(lef_class in tmpl.core_classes, "LEF class",
                    f"CLASS {lef_class}" if lef_class else "no CLASS")

    # ------------------------------------------------------------------------
    # Rails, their pins and labels
    # ------------------------------------------------------------------------

    def check_rail(self, name):
        band = self.rails[name]
        problems = []

        # Only the rails may use the side margins, so they are measured there.
        margins = {
            "left": db.Box(-FAR, -FAR, tmpl.keepout_inner, FAR),
            "right": db.Box(self.box.right - tmpl.keepout_inner, -FAR, self.box.right + FAR, FAR),
        }
        for side, margin in margins.items():
            expected = db.Region(band) & db.Region(margin)
            pieces = (self.metal1 & db.Region(margin)).interacting(expected)
            if pieces.is_empty():
                problems.append(f"no Metal1 in the {side} margin")
            elif not (pieces ^ expected).is_empty():
                found = box_text(pieces.bbox()) if pieces.is_box() else \
                    f"{pieces.count()} polygons over {box_text(pieces.bbox())}"
                problems.append(f"{side} margin Metal1 {found}, expected "
                                f"y {um(band.bottom)}..{um(band.top)} um")

        gaps = db.Region(band) - self.metal1
        if not gaps.is_empty():
            problems.append(f"Metal1 missing at {box_text(gaps.bbox())}")

        detail = "; ".join(problems) or \
            f"Metal1 {um(band.height())} um wide centred on y = {um(band.center().y)} um"
        self.report(not problems, self.rail_items[name], detail)

    def check_rail_pin(self, name):
        band = self.rails[name]
        target = [band.left, band.bottom, band.right, band.top]
        pin = self.macro.pins[name]
        ok = any(layer == "Metal1" and kind == "RECT" and coordinates == target
                 for layer, kind, coordinates in pin.shapes)
        rect = " ".join(um(value) for value in target)
        detail = f"RECT {rect} on Metal1" if ok else f"no Metal1 RECT {rect}"
        self.report(ok, f"pin {name}", detail)

    def check_rail_label(self, name):
        band = self.rails[name]
        places = [(x, y) for text, x, y in self.cell.texts(*tmpl.layers["Metal1Text"])
                  if text == name]
        inside = [place for place in places if band.contains(db.Point(*place))]
        if inside:
            detail = f"at ({um(inside[0][0])}, {um(inside[0][1])}) um on 8/25"
        elif places:
            detail = f"at ({um(places[0][0])}, {um(places[0][1])}) um, outside its rail"
        else:
            detail = "no text on 8/25"
        self.report(bool(inside), f"label {name}", detail)

    def check_bias_isolation(self):
        bias = self.metal1.interacting(db.Region(self.rails["VBN"]))
        touched = []
        for name in ("VSS", "VDD"):
            power = self.metal1.interacting(db.Region(self.rails[name]))
            if not bias.interacting(power).is_empty():
                touched.append(name)
        detail = ("bias rail Metal1 touches " + " and ".join(touched) + " Metal1") if touched \
            else "bias rail Metal1 clear of VSS and VDD"
        self.report(not touched, "bias isolation", detail)

    def check_bias_space(self):
        bias = self.metal1.interacting(db.Region(self.rails["VBN"]))
        others = self.metal1 - bias
        close = bias.separation_check(others, tmpl.bias_space)
        if close.is_empty():
            detail = f"other Metal1 at least {um(tmpl.bias_space)} um from the bias net"
        else:
            nearest = min(pair.distance() for pair in close.each())
            detail = (f"Metal1 {um(nearest)} um from the bias net at {box_text(close.bbox())} "
                      f"(at least {um(tmpl.bias_space)}, M1.e)")
        self.report(close.is_empty(), "bias space", detail)

    # ------------------------------------------------------------------------
    # Signal pins
    # ------------------------------------------------------------------------

    def check_signal_pins(self):
        signals = [pin for name, pin in self.macro.pins.items() if name not in RAIL_PINS]
        if not signals:
            self.report(True, "signal pins", "none")
            return

        labels = self.cell.texts(*tmpl.layers["Metal1Text"])
        tracks = {tmpl.m1_pitch * k
                  for k in range(tmpl.first_signal_track, tmpl.last_signal_track + 1)}
        for pin in signals:
            problems = []
            rects = []
            if not pin.shapes:
                problems.append("no shapes")
            for layer, kind, coordinates in pin.shapes:
                if layer != "Metal1" or kind != "RECT":
                    problems.append(f"{kind} on {layer}, only Metal1 RECT allowed")
                    continue
                x0, y0, x1, y1 = coordinates
                rect = db.Box(round(x0), round(y0), round(x1), round(y1))
                rects.append(rect)
                centre = (y0 + y1) / 2
                if centre not in tracks:
                    problems.append(f"RECT {box_text(rect)} centred on y = {um(centre)} um, "
                                    f"off tracks {tmpl.first_signal_track} to "
                                    f"{tmpl.last_signal_track}")
                elif not (db.Region(rect) - self.metal1).is_empty():
                    problems.append(f"RECT {box_text(rect)} not covered by Metal1 in the GDS")

            labelled = any(text == pin.name and rect.contains(db.Point(x, y))
                           for text, x, y in labels for rect in rects)
            if rects and not labelled:
                problems.append("no text on 8/25 inside its shapes")
            detail = "; ".join(problems) or f"{len(rects)} Metal1 RECT on signal tracks"
            self.report(not problems, f"signal pin {pin.name}", detail)

    # ------------------------------------------------------------------------
    # Wells and implants
    # ------------------------------------------------------------------------

    def check_nwell(self):
        nwell = self.region("NWell")
        expected = db.Region(self.nwell_box)
        if nwell.is_empty():
            detail = "nothing on 31/0"
        elif nwell.is_box():
            detail = box_text(nwell.bbox())
        else:
            detail = f"{nwell.count()} polygons over {box_text(nwell.bbox())}"
        ok = not nwell.is_empty() and (nwell ^ expected).is_empty()
        if not ok:
            detail += f", expected {box_text(self.nwell_box)}"
        self.report(ok, "NWell", detail)

    def resistor_implants(self):
        """pSD pieces that lie under nSD and EXTBlock over a PolyRes body, the resistor stacks."""
        stack = self.region("nSD") & self.region("EXTBlock")
        return self.region("pSD").interacting(self.region("PolyRes")).inside(stack)

    def band_stacks(self):
        """Resistor stacks with a PolyRes body in the NWell band."""
        bodies = self.region("PolyRes") & db.Region(self.nwell_box)
        return self.resistor_implants().interacting(bodies)

    def rppd_stacks(self):
        """EXTBlock over a PolyRes body with no nSD, the stacks of rppd resistors."""
        extblock = self.region("EXTBlock")
        return extblock.interacting(self.region("PolyRes")).not_interacting(self.region("nSD"))

    def check_psd(self):
        psd = self.region("pSD")
        activ = self.region("Activ")
        nwell = db.Region(self.nwell_box)
        stacks = self.resistor_implants()
        band_stacks = self.band_stacks()
        band_psd = (psd - stacks) & nwell
        bias_bottom = tmpl.bias_centre - tmpl.bias_width // 2
        problems = []

        # openings over NWell ties, or around resistor stacks in the band
        for opening in (nwell - band_psd).each():
            outline = opening.bbox()
            where = box_text(outline)
            side = min(outline.left, self.box.right - outline.right)
            if side <= 0:
                problems.append(f"opening {where} reaches a side edge, to which the band's pSD must run")
            elif side < tmpl.keepout_opening:
                problems.append(f"opening {where} leaves the band's pSD {um(side)} um wide at a side edge "
                                f"(at least {um(tmpl.keepout_opening)}, pSD.a)")
            around = band_stacks.interacting(db.Region(opening))
            if not around.is_empty():
                for stack in around.each():
                    extent = stack.bbox()
                    above = band_psd & db.Region(db.Box(extent.left, extent.top, extent.right, self.box.top))
                    if not above.is_empty():
                        problems.append(f"pSD {box_text(above.bbox())} over the resistor stack, whose opening "
                                        f"must run up through the top edge")
            elif not self.tap:
                problems.append(f"opening {where} around no resistor stack in a cell that is not a tap")
            elif (db.Region(opening) & activ).is_empty():
                problems.append(f"opening {where} over no NWell tie")
            elif outline.top > self.box.top - tmpl.keepout_opening:
                problems.append(f"opening {where} over the NWell tie leaves the band's pSD "
                                f"{um(self.box.top - outline.top)} um wide at the top edge "
                                f"(at least {um(tmpl.keepout_opening)}, pSD.a)")

        close = band_psd.separation_check(band_stacks, tmpl.keepout_implant_nwell)
        if not close.is_empty():
            nearest = min(pair.distance() for pair in close.each())
            problems.append(f"pSD {um(nearest)} um from the resistor implants at {box_text(close.bbox())} "
                            f"(at least {um(tmpl.keepout_implant_nwell)}, pSD.b, EXTB.c)")

        # a resistor's implants are judged by check_resistors
        for piece in ((psd - nwell) - stacks).each():
            where = box_text(piece.bbox())
            if not self.tap:
                problems.append(f"pSD {where} outside the NWell box in a cell that is not a tap")
            elif piece.bbox().top > bias_bottom or not piece.bbox().inside(self.box):
                problems.append(f"pSD {where} outside the NWell box reaches past "
                                f"the substrate tie area (y < {um(bias_bottom)} um)")
            elif (db.Region(piece) & activ).is_empty():
                problems.append(f"pSD {where} outside the NWell box over no substrate tie")

        detail = "; ".join(problems) or "covers the NWell box except at ties"
        if not problems and not band_stacks.is_empty():
            detail = f"covers the NWell box except around {plural(band_stacks.count(), 'resistor stack')}"
        self.report(not problems, "pSD", detail)

    def check_resistors(self):
        nsd, extblock = self.region("nSD"), self.region("EXTBlock")
        salblock, polyres = self.region("SalBlock"), self.region("PolyRes")
        if (nsd + extblock + salblock + polyres).is_empty():
            self.report(True, "resistors", "none")
            return

        implants = self.resistor_implants()
        band = self.band_stacks()
        rppd = self.rppd_stacks()
        nwell = db.Region(self.nwell_box)
        ceiling = tmpl.nwell_bottom - tmpl.keepout_implant_nwell
        problems = []
        for name, region in (("nSD", nsd), ("EXTBlock", extblock - rppd)):
            differs = region ^ implants
            if not differs.is_empty():
                problems.append(f"{name} differs from the resistor pSD at {box_text(differs.bbox())}")
        for piece in implants.not_interacting(polyres & nwell).each():
            if piece.bbox().top > ceiling:
                problems.append(f"implants {box_text(piece.bbox())} end above y = {um(ceiling)} um, "
                                f"{um(tmpl.keepout_implant_nwell)} um below the NWell band's pSD")

        # a stack in the band has the whole of its bodies in the NWell
        for name, region in (("PolyRes", polyres), ("SalBlock", salblock)):
            below = (region & band) - nwell
            if not below.is_empty():
                problems.append(f"{name} of a resistor in the NWell band lies below it at {box_text(below.bbox())}")

        # an rppd lies in the band, under its pSD, which holds its GatPoly by Rppd.b
        rppd_poly = self.region("GatPoly").interacting(rppd)
        room = db.Region(db.Box(0, tmpl.rppd_bottom, self.box.right, tmpl.rppd_top))
        for name, region, limit in (("EXTBlock", rppd, nwell), ("SalBlock", salblock.interacting(rppd), nwell),
                                    ("GatPoly", rppd_poly, room)):
            outside = region - limit
            if not outside.is_empty():
                problems.append(f"{name} of an rppd lies outside y = {um(limit.bbox().bottom)}.."
                                f"{um(limit.bbox().top)} um at {box_text(outside.bbox())}")
        held = rppd_poly.sized(tmpl.keepout_rppd_psd) - self.region("pSD")
        if not held.is_empty():
            problems.append(f"pSD holds the GatPoly of an rppd by less than {um(tmpl.keepout_rppd_psd)} um "
                            f"at {box_text(held.bbox())} (Rppd.b)")
        held = implants & self.region("Activ")
        if not held.is_empty():
            problems.append(f"Activ inside the resistor implants at {box_text(held.bbox())}")
        outside = polyres - implants - rppd
        if not outside.is_empty():
            problems.append(f"PolyRes outside the resistor implants at {box_text(outside.bbox())}")
        stray = salblock.not_interacting(implants + rppd)
        if not stray.is_empty():
            problems.append(f"SalBlock over no resistor at {box_text(stray.bbox())}")

        detail = "; ".join(problems) or (f"{plural(implants.count(), 'stack')} of identical pSD, nSD and "
                                         f"EXTBlock, {band.count()} in the NWell band, "
                                         f"{plural(rppd.count(), 'rppd stack')}")
        self.report(not problems, "resistors", detail)

    # ------------------------------------------------------------------------
    # Keep-outs
    # ------------------------------------------------------------------------

    def check_side_keepout(self):
        limits = [("Activ", self.region("Activ"), tmpl.keepout_activ)]
        for name in ("GatPoly", "Cont", "Via1", "Metal2"):
            limits.append((name, self.region(name), tmpl.keepout_inner))
        limits.append(("Metal1 off the rails", self.other_metal1, tmpl.keepout_inner))
        limits.append(("PolyRes", self.region("PolyRes"), tmpl.keepout_inner))
        limits.append(("pSD below the NWell band", self.region("pSD") - db.Region(self.nwell_box),
                       tmpl.keepout_implant))
        for name in ("nSD", "EXTBlock"):
            limits.append((name, self.region(name), tmpl.keepout_implant))
        limits.append(("SalBlock", self.region("SalBlock"), tmpl.keepout_salblock))
        limits.append(("resistor implants in the NWell band", self.band_stacks(), tmpl.keepout_implant_band))

        problems = []
        for name, region, limit in limits:
            if region.is_empty():
                continue
            extent = region.bbox()
            for side, distance in (("left", extent.left), ("right", self.box.right - extent.right)):
                if distance < limit:
                    problems.append(f"{name} {um(distance)} um from the {side} edge "
                                    f"(at least {um(limit)})")
        detail = "; ".join(problems) or "every layer clear of the side margins"
        self.report(not problems, "side keep-out", detail)

    def check_bottom_top_keepout(self):
        activ = self.region("Activ")
        psd = self.region("pSD")
        nplus = (activ - psd) - db.Region(self.nwell_box)

        problems = []
        if not activ.is_empty() and activ.bbox().bottom < tmpl.keepout_bottom_activ:
            problems.append(f"Activ {um(activ.bbox().bottom)} um above the bottom edge "
                            f"(at least {um(tmpl.keepout_bottom_activ)})")
        if not nplus.is_empty() and nplus.bbox().bottom < tmpl.keepout_bottom_nactiv:
            problems.append(f"N+ Activ {um(nplus.bbox().bottom)} um above the bottom edge "
                            f"(at least {um(tmpl.keepout_bottom_nactiv)})")
        if not psd.is_empty() and psd.bbox().bottom < tmpl.keepout_bottom_psd:
            problems.append(f"pSD {um(psd.bbox().bottom)} um above the bottom edge "
                            f"(at least {um(tmpl.keepout_bottom_psd)})")
        for name in ("nSD", "EXTBlock"):
            implant = self.region(name)
            if not implant.is_empty() and implant.bbox().bottom < tmpl.keepout_implant:
                problems.append(f"{name} {um(implant.bbox().bottom)} um above the bottom edge "
                                f"(at least {um(tmpl.keepout_implant)})")
        self.report(not problems, "bottom keep-out",
                    "; ".join(problems) or "Activ and implants clear of the bottom edge")

        problems = []
        if not activ.is_empty():
            distance = self.box.top - activ.bbox().top
            if distance < tmpl.keepout_top_activ:
                problems.append(f"Activ {um(distance)} um below the top edge "
                                f"(at least {um(tmpl.keepout_top_activ)})")
        # an rppd's EXTBlock lies in the band's pSD, which runs to the top edge
        for name, implant in (("nSD", self.region("nSD")), ("EXTBlock", self.region("EXTBlock") - self.rppd_stacks())):
            if not implant.is_empty() and self.box.top - implant.bbox().top < tmpl.keepout_implant_top:
                problems.append(f"{name} {um(self.box.top - implant.bbox().top)} um below the top edge "
                                f"(at least {um(tmpl.keepout_implant_top)})")
        self.report(not problems, "top keep-out",
                    "; ".join(problems) or "Activ and resistor implants clear of the top edge")

    def check_inside_box(self):
        inside = db.Region(self.box)
        problems = []
        for name in ("GatPoly", "Cont", "Via1", "Metal2", "nSD", "SalBlock", "EXTBlock", "PolyRes"):
            outside = self.region(name) - inside
            if not outside.is_empty():
                problems.append(f"{name} at {box_text(outside.bbox())}")

        # the VSS and VDD rails are the only Metal1 past the cell box
        allowed = inside + db.Region(self.rails["VSS"]) + db.Region(self.rails["VDD"])
        outside = self.metal1 - allowed
        if not outside.is_empty():
            problems.append(f"Metal1 at {box_text(outside.bbox())}")
        detail = ("outside the cell box: " + "; ".join(problems)) if problems \
            else "every layer inside the cell box"
        self.report(not problems, "inside cell box", detail)

    def check_device_keepout(self):
        activ, psd, gates = self.region("Activ"), self.region("pSD"), self.region("GatPoly") & self.region("Activ")
        nwell = db.Region(self.nwell_box)
        pplus = activ & psd & nwell
        ngates = gates - psd - nwell

        problems = []
        if not pplus.is_empty() and self.box.top - pplus.bbox().top < tmpl.keepout_top_pactiv:
            problems.append(f"P+ Activ {um(self.box.top - pplus.bbox().top)} um below the top edge "
                            f"(at least {um(tmpl.keepout_top_pactiv)})")
        if not ngates.is_empty() and ngates.bbox().bottom < tmpl.keepout_bottom_ngate:
            problems.append(f"NFET gate {um(ngates.bbox().bottom)} um above the bottom edge "
                            f"(at least {um(tmpl.keepout_bottom_ngate)})")
        self.report(not problems, "device keep-out",
                    "; ".join(problems) or "P+ Activ and NFET gates clear of the edges")

    def check_edge_keepout(self):
        limits = [("GatPoly", tmpl.keepout_edge_poly), ("Cont", tmpl.keepout_edge_cont),
                  ("Via1", tmpl.keepout_edge_via1), ("Metal2", tmpl.keepout_edge_metal2)]
        rail_vias = self.region("Via1") & (db.Region(self.rails["VSS"]) + db.Region(self.rails["VDD"]))
        problems = []
        for name, limit in limits:
            for piece in self.region(name).each_merged():
                extent = piece.bbox()
                # supply Metal2 on a track may end on the edge, over a via to its rail
                if name == "Metal2" and (extent.bottom == 0 or extent.top == self.box.top) \
                        and (extent.center().x - tmpl.m2_offset) % tmpl.m2_pitch == 0 \
                        and not rail_vias.interacting(db.Region(piece)).is_empty():
                    continue
                for edge, distance in (("bottom", extent.bottom), ("top", self.box.top - extent.top)):
                    if distance < limit:
                        problems.append(f"{name} {um(distance)} um from the {edge} edge at "
                                        f"{box_text(extent)} (at least {um(limit)})")
        self.report(not problems, "edge keep-out",
                    "; ".join(problems[:4]) or "GatPoly, Cont, Via1 and Metal2 clear of the bottom and top edges")

    def check_tap(self):
        if not self.tap:
            self.report(True, "tap Metal2", "not a tap cell")
            return
        found = [name for name in ("Metal2", "Via1") if not self.region(name).is_empty()]
        detail = ("holds " + " and ".join(found)) if found else "Metal2 and Via1 free"
        self.report(not found, "tap Metal2", detail)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def load(gds_path, lef_path):
    cell = GdsCell(gds_path)
    macros = read_lef(lef_path)
    if cell.name not in macros:
        raise InputError(f"{lef_path}: no MACRO {cell.name}")
    macro = macros[cell.name]
    if macro.size is None:
        raise InputError(f"{lef_path}: MACRO {cell.name} has no SIZE")
    missing = [name for name in RAIL_PINS if name not in macro.pins]
    if missing:
        raise InputError(f"{lef_path}: MACRO {cell.name} has no PIN {', '.join(missing)}")
    return cell, macro


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check one cell against the cell template.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef", required=True)
    args = parser.parse_args(argv)

    name = Path(args.gds).stem
    try:
        cell, macro = load(args.gds, args.lef)
        name = cell.name
        results = Template(cell, macro).run()
    except InputError as error:
        print(error)
        print(f"template {name}: FAIL (input error)")
        return 1
    except Exception as error:
        # A crash must still end in a FAIL line, never in silence.
        print(f"internal error: {type(error).__name__}: {error}")
        print(f"template {name}: FAIL (internal error)")
        return 1

    failures = 0
    for ok, item, detail in results:
        print(f"{'pass' if ok else 'FAIL'}  {item}: {detail}")
        failures += not ok
    if failures:
        print(f"template {name}: FAIL ({failures})")
        return 1
    print(f"template {name}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
