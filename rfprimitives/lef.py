"""LEF abstract of a drawn cell: its size, a pin on each port's metal, and obstructions."""
import klayout.db as db

from rfprimitives.layout.technology import LAYERS, METALS

LEF_LAYERS = {"Metal1": "Metal1", "Metal2": "Metal2", "Metal3": "Metal3", "Metal4": "Metal4", "Metal5": "Metal5",
              "TopMetal1": "TopMetal1", "TopMetal2": "TopMetal2"}


def text(layout, top, ports):
    dbu = layout.dbu
    box = top.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise ValueError(f"{top.name}: the cell's lower left corner is not at the origin")
    pins = {}
    for metal in METALS:
        pin = layout.find_layer(*LAYERS[metal + ".pin"])
        label = layout.find_layer(*LAYERS[metal + ".text"])
        if pin is None or label is None:
            continue
        shapes = [shape.dbbox() for shape in top.shapes(pin).each()]
        for shape in top.shapes(label).each():
            if not shape.is_text():
                continue
            where = shape.dtext.position()
            for rect in shapes:
                if rect.contains(where):
                    pins.setdefault(shape.dtext.string, []).append((metal, rect))
    missing = [port for port in ports if port not in pins]
    if missing:
        raise ValueError(f"{top.name}: no labelled pin for {', '.join(missing)}")

    def rect(r):
        return f"RECT {r.left:.3f} {r.bottom:.3f} {r.right:.3f} {r.top:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {top.name}",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
    for port in ports:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal, r in pins[port]:
            lines += [f"      LAYER {LEF_LAYERS[metal]} ;", f"        {rect(r)}"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            continue
        lines += [f"    LAYER {LEF_LAYERS[metal]} ;", f"      {rect(region.bbox().to_dtype(dbu))}"]
    lines += ["  END", f"END {top.name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"
