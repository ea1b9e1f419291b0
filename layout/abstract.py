import sys
from pathlib import Path

import klayout.db as db

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4", (72, 5): "met5"}

# PIN KINDS
# Unlisted pins are inputs; pd and out carry the analog signal.
USE = {"vdd": "POWER", "vss": "GROUND", "pd": "ANALOG", "out": "ANALOG"}
DIRECTION = {"vdd": "INOUT", "vss": "INOUT", "out": "OUTPUT"}


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def rectangles(region, dbu):
    """Rectangles that tile a Manhattan region, in um."""
    for polygon in region.merged().each():
        for piece in [polygon] if polygon.is_box() else polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            yield piece.bbox().to_dtype(dbu)


def rect_lines(layer, boxes, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    lines += [f"{indent}  RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in boxes]
    return lines


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "kontia"
    layout = db.Layout()
    layout.read(str(Path("build/gds") / f"{name}.gds"))
    top = layout.cell(name)
    dbu = layout.dbu
    metal = {layer: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged() for layer, pair in METALS.items()}

    # PINS
    # Only the top cell's labels name ports. A pin is the merged metal under its label.
    pins = {}
    for pair, layer in LABELS.items():
        for text in top.shapes(layout.layer(*pair)).each(db.Shapes.STexts):
            spot = db.Region(db.Box(text.text.position(), text.text.position()).enlarged(1))
            pins.setdefault(text.text.string, {}).setdefault(layer, db.Region())
            pins[text.text.string][layer] += metal[layer].interacting(spot)
    if not pins:
        sys.exit(f"abstract: {name} has no port labels")

    box = top.dbbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}",
             "  CLASS BLOCK ;", f"  FOREIGN {name} ;", f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;"]
    for pin, shapes in sorted(pins.items()):
        lines += [f"  PIN {pin}", f"    DIRECTION {DIRECTION.get(pin, 'INPUT')} ;",
                  f"    USE {USE.get(pin, 'SIGNAL')} ;", "    PORT"]
        for layer, region in shapes.items():
            lines += rect_lines(layer, rectangles(region, dbu), "      ")
        lines += ["    END", f"  END {pin}"]

    # OBSTRUCTIONS
    lines.append("  OBS")
    for layer, region in metal.items():
        other = region - sum((shapes.get(layer, db.Region()) for shapes in pins.values()), db.Region())
        if not other.is_empty():
            lines += rect_lines(layer, rectangles(other, dbu), "    ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]

    path = Path("build/lef") / f"{name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
