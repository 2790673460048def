import os
import re

import klayout.db as db

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


class LayoutError(Exception):
    pass


def read_text(path, what=""):
    name = f"{what} {path}" if what else path
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LayoutError(f"{name}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LayoutError(f"{name}: not a text file") from None


def read_tile(path):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    name = os.path.splitext(os.path.basename(path))[0]
    if not re.fullmatch(r"\w+", name):
        raise LayoutError(f"'{name}' cannot name a top cell and its figures")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise LayoutError(f"cannot read as GDS ({reason})") from None

    top = layout.cell(name)
    if top is None:
        raise LayoutError(f"no cell named {name}")
    if not top.is_top():
        raise LayoutError(f"{name} is not a top cell")
    return layout, top


# EXTRACTED NETLIST
# A layout figure belongs to the signed-off circuit only if the GDS read is
# the one that was extracted, so the two must hold the same transistors and
# ports.

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subcircuit(path, name):
    text = read_text(path, "netlist")
    ports = None
    transistors = 0
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            transistors = 0
        elif ports is not None and keyword == ".ends":
            return ports, transistors
        elif ports is not None and keyword[0] in "xm" and any(FET.match(word) for word in words[1:]):
            transistors += 1
    if ports is None:
        raise LayoutError(f"netlist {path} has no .subckt {name}")
    raise LayoutError(f"netlist {path}: .subckt {name} has no .ends")


def transistor_count(layout, top):
    def flat(layer, datatype):
        index = layout.find_layer(layer, datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return (flat(66, 20) & flat(65, 20)).merged().count()


def top_texts(layout, top):
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    return texts


def match_netlist(layout, top, path, drawn=None):
    ports, transistors = read_subcircuit(path, top.name)
    if drawn is None:
        drawn = transistor_count(layout, top)
    if drawn != transistors:
        raise LayoutError(f"the layout holds {drawn} transistors and its extracted netlist {path} {transistors}")
    missing = [port for port in ports if port not in top_texts(layout, top)]
    if missing:
        raise LayoutError(f"port {missing[0]} of the extracted netlist {path} has no text in the top cell")
