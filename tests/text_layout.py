import os

import klayout.db as db

DBU = 0.001
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "li1.label": (67, 5), "mcon": (67, 44),
          "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "via": (68, 44),
          "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16), "via2": (69, 44),
          "met3": (70, 20), "met3.label": (70, 5), "via3": (70, 44),
          "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)}
MIRRORS = {None: db.Trans.R0, "mirror_x": db.Trans.M0, "mirror_y": db.Trans.M90}


class CaseError(Exception):
    pass


def case_lines(path):
    # Lines of a case with its includes spliced in, each with its origin.
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if words[:1] == ["include"] and len(words) == 2:
                lines += case_lines(os.path.join(os.path.dirname(path), words[1]))
            elif words:
                lines.append((f"{os.path.basename(path)}:{number}", words))
    return lines


def dbu(word):
    return round(float(word) / DBU)


# A case draws cells one after another, and the last cell is the top cell:
#   cell NAME
#   box LAYER[,LAYER...] X1 Y1 X2 Y2
#   text LAYER X Y STRING
#   place CELL X Y [mirror_x|mirror_y]
#   array CELL X Y COLUMNS ROWS DX DY [mirror_x|mirror_y]
#   include FILE
# in um; mirror_x flips y, mirror_y flips x, before the move to X Y.
def build(path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = None
    for origin, words in case_lines(path):
        try:
            kind, fields = words[0], words[1:]
            if kind == "cell" and len(fields) == 1:
                cell = layout.create_cell(fields[0])
            elif cell is None:
                raise CaseError("drawing before the first cell")
            elif kind == "box" and len(fields) == 5:
                for name in fields[0].split(","):
                    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*map(dbu, fields[1:])))
            elif kind == "text" and len(fields) == 4:
                position = db.Trans(dbu(fields[1]), dbu(fields[2]))
                cell.shapes(layout.layer(*LAYERS[fields[0]])).insert(db.Text(fields[3], position))
            elif kind in ("place", "array") and len(fields) in ((3, 4) if kind == "place" else (7, 8)):
                child = layout.cell(fields[0])
                if child is None:
                    raise CaseError(f"cell {fields[0]} is not drawn yet")
                mirror = fields[7 if kind == "array" else 3] if len(fields) in (4, 8) else None
                trans = db.Trans(MIRRORS[mirror], db.Vector(dbu(fields[1]), dbu(fields[2])))
                if kind == "place":
                    cell.insert(db.CellInstArray(child.cell_index(), trans))
                else:
                    columns, rows = int(fields[3]), int(fields[4])
                    step_x, step_y = db.Vector(dbu(fields[5]), 0), db.Vector(0, dbu(fields[6]))
                    cell.insert(db.CellInstArray(child.cell_index(), trans, step_x, step_y, columns, rows))
            else:
                raise CaseError(f"cannot read '{' '.join(words)}'")
        except (KeyError, ValueError) as error:
            raise CaseError(f"{origin}: cannot read '{' '.join(words)}' ({error})") from None
        except CaseError as error:
            raise CaseError(f"{origin}: {error}") from None
    if cell is None:
        raise CaseError(f"{path}: no cell")
    return layout, cell


def write_gds(case, folder, name=None):
    layout, top = build(case)
    path = os.path.join(folder, f"{name or top.name}.gds")
    layout.write(path)
    return path
