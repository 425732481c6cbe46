# SG13G2 layout helpers

import os
import pya

# layer numbers of the kit's map: (drawing, pin, text)
METALS = {
    "Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25),
    "Metal4": (50, 2, 25), "Metal5": (67, 2, 25), "TopMetal1": (126, 2, 25),
}
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}


def new_layout(top_name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def layer(layout, name, purpose=0):
    if name in METALS:
        return layout.layer(METALS[name][0], purpose)
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def pcell(layout, name, **params):
    # One PCell at a time, with string parameters ('2u'), as the kit's library expects.
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} was not created")
    return cell


def place(top, cell, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def box(top, layout, name, x1, y1, x2, y2):
    top.shapes(layer(layout, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(top, layout, metal, net, x1, y1, x2, y2):
    # Draw the pin shape and its label on the metal, so that both Magic and KLayout see the port.
    drawing, pin_purpose, text_purpose = METALS[metal]
    area = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(drawing, 0)).insert(area)
    top.shapes(layout.layer(drawing, pin_purpose)).insert(area)
    top.shapes(layout.layer(drawing, text_purpose)).insert(pya.DText(net, area.center().x, area.center().y))
    top.shapes(layout.layer(drawing, 0)).insert(pya.DText(net, area.center().x, area.center().y))


def via(layout, bottom, top_metal, columns=2, rows=2):
    return pcell(layout, "via_stack", b_layer=bottom, t_layer=top_metal,
                 vn_columns=columns, vn_rows=rows)


def write(layout, top, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


def snapshot(gds, png, width=800, height=600):
    # Render the layout with the kit's layer colours.
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
