# Schematic generation
from pathlib import Path

import jinja2

from beisize import sizes
from beisize.spiral import DEFAULT_MARGIN

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("beisize", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def _metres(value_um):
    return f"{value_um:g}e-6"


def trap_schematic(sizes_path):
    """Render the xschem schematic of the image trap from its sizes."""
    data = sizes.read_trap(sizes_path)
    spiral, cap = data["L1"], data["C1"]
    if spiral["margin_um"] != DEFAULT_MARGIN:
        raise ValueError(f"{sizes_path}: the schematic symbol carries no margin, so it must be {DEFAULT_MARGIN:g} um")
    return TEMPLATES.get_template("trap.sch.j2").render(
        command="beisize netlist trap",
        sizes_path=Path(sizes_path).as_posix(),
        c1_w=_metres(cap["width_um"]),
        c1_l=_metres(cap["length_um"]),
        l1_turns=int(spiral["turns"]),
        l1_width=_metres(spiral["width_um"]),
        l1_spacing=_metres(spiral["spacing_um"]),
        l1_din=_metres(spiral["inner_diameter_um"]),
    )


def write_trap_schematic(sizes_path, out_path):
    text = trap_schematic(sizes_path)
    Path(out_path).write_text(text)
    print(f"netlist: wrote {out_path}")
    return text


# LNA ports, and the nets on each element in its symbol's pin order
LNA_PORTS = ("rfin", "rfout", "vdd", "vss")
LNA_PINS = {
    "Cin": ("rfin", "g1"),
    "Lg": ("g1", "n1", "vss"),
    "M1": ("y", "n1", "s1", "vss"),
    "Ls": ("s1", "vss", "vss"),
    "L2": ("y", "s2", "vss"),
    "Cbs": ("s2", "vss"),
    "C2": ("y", "t"),
    "L1": ("t", "x", "vss"),
    "C1": ("t", "x"),
    "M2": ("d2", "x", "s2", "vss"),
    "Rb2": ("vdd", "x"),
    "Ld": ("vdd", "d2", "vss"),
    "L3": ("d2", "o", "vss"),
    "C3": ("d2", "o"),
    "Cout": ("o", "rfout"),
    "Mb": ("nb", "nb", "vss", "vss"),
    "Rref": ("vdd", "nb"),
    "Rb1": ("nb", "n1"),
}
LNA_BODY = "vss"

# pin and stub end of each pin, from the symbol origin
STUBS = {
    "nmos": (((20, -30), (20, -60)), ((-20, 0), (-60, 0)), ((20, 30), (20, 60)), ((20, 0), (120, 0))),
    "mim": (((0, -30), (0, -60)), ((0, 30), (0, 60))),
    "rppd": (((0, -30), (0, -60)), ((0, 30), (0, 60))),
    "spiral": (((0, -30), (0, -60)), ((0, 30), (0, 60)), ((30, 30), (70, 30))),
}

# sections as (title, band, columns drawn top to bottom)
# The rppd symbol writes its resistance formula in one long line to its right, so
# every resistor is placed where nothing is drawn to its right.
LNA_SECTIONS = (
    ("Input stage", 0, (("Cin", "Lg"), ("M1", "Ls"))),
    ("Interstage", 0, (("L2", "Cbs"), ("C2",))),
    ("Image trap", 0, (("L1",), ("C1",))),
    ("Output stage", 0, (("Ld", "M2"), ("L3", "C3"), ("Cout", "Rb2"))),
    ("Bias", 1, (("Rref", "Mb", "Rb1"),)),
)
COLUMN_PITCH = 200
COPY_PITCH = 160
SECTION_GAP = 100
ROW_TOP = -200
ROW_PITCH = 200
BAND_PITCH = 600


def _copies(name, values):
    """Instance names of one element; a MIM array is drawn as repeated instances."""
    count = int(values.get("count", 1))
    return [name] if count == 1 else [f"{name}{index}" for index in range(1, count + 1)]


def _attributes(kind, values):
    if kind == "nmos":
        return {"w": _metres(values["width_um"]), "l": _metres(values["length_um"]),
                "ng": int(values["fingers"])}
    if kind == "mim":
        return {"w": _metres(values["width_um"]), "l": _metres(values["length_um"])}
    if kind == "rppd":
        return {"w": _metres(values["width_um"]), "l": _metres(values["length_um"]), "body": LNA_BODY}
    return {"w": _metres(values["width_um"]), "s": _metres(values["spacing_um"]),
            "d": _metres(values["inner_diameter_um"]), "nr_r": int(values["turns"])}


def _lna_drawing(data):
    instances, wires, labels, sections = [], [], [], []
    band_x = {}
    for title, band, columns in LNA_SECTIONS:
        x = band_x.get(band, 0)
        top = ROW_TOP + band * BAND_PITCH
        sections.append({"title": title, "x": x - 60, "y": top - 160})
        for column in columns:
            width = 1
            for row, name in enumerate(column):
                kind = sizes.LNA_ELEMENTS[name]
                copies = _copies(name, data[name])
                width = max(width, len(copies))
                for index, instance in enumerate(copies):
                    # shift the MOS so that its drain and source sit on the column line
                    origin_x = x + index * COPY_PITCH - (20 if kind == "nmos" else 0)
                    origin_y = top + row * ROW_PITCH
                    instances.append({"kind": kind, "name": instance, "x": origin_x, "y": origin_y,
                                      **_attributes(kind, data[name])})

                    # stub and label on every pin
                    for net, (pin, end) in zip(LNA_PINS[name], STUBS[kind]):
                        start = (origin_x + pin[0], origin_y + pin[1])
                        stop = (origin_x + end[0], origin_y + end[1])
                        wires.append({"points": (*start, *stop), "net": net})
                        labels.append({"x": stop[0], "y": stop[1], "flip": int(end[0] > pin[0]),
                                       "name": f"l{len(labels) + 1}", "net": net})
            x += COLUMN_PITCH + (width - 1) * COPY_PITCH
        band_x[band] = x + SECTION_GAP
    return instances, wires, labels, sections


def lna_schematic(sizes_path):
    """Render the xschem schematic of the LNA from its sizes."""
    data = sizes.read_lna(sizes_path)
    spirals = [name for name, kind in sizes.LNA_ELEMENTS.items() if kind == "spiral"]
    for name in spirals:
        margin = data[name]["margin_um"]
        if margin != DEFAULT_MARGIN:
            raise ValueError(f"{sizes_path}: [{name}] margin_um is {margin:g} um, but the schematic symbol "
                             f"carries no margin, so it must be {DEFAULT_MARGIN:g} um")
    instances, wires, labels, sections = _lna_drawing(data)
    return TEMPLATES.get_template("lna.sch.j2").render(
        command="beisize netlist lna",
        sizes_path=Path(sizes_path).as_posix(),
        ports=LNA_PORTS,
        instances=instances,
        wires=wires,
        labels=labels,
        sections=sections,
    )


def write_lna_schematic(sizes_path, out_path):
    text = lna_schematic(sizes_path)
    Path(out_path).write_text(text)
    print(f"netlist: wrote {out_path}")
    return text
