"""atslice_tap_1: ntap1 under the VDD rail, ptap1 to a quiet VSUB pin on Metal2."""

import klayout.db as db

from atslice.geometry import Canvas


def draw(name, rules, template, devices):
    canvas = Canvas(name, rules, template)
    width, height = canvas.frame(template.row["tap_sites"])
    site = canvas.width // template.row["tap_sites"]
    size = canvas.rule("cont_size")
    pitch = size + canvas.rule("cont_space")
    enclosure = canvas.rule("cont_activ_enclosure")

    # ntap1 under VDD, contacts on the kit's rail grid so neighbours' contacts coincide
    half = canvas.row("ntap_height") // 2
    canvas.box("Activ", 0, height - half, width, height + half)
    for i in range(template.row["tap_sites"]):
        canvas.contact(site // 2 + i * site, height)

    # ptap1 in the NMOS band, its implant clear of the rail implant
    centre = width // 2
    implant_bottom = canvas.row("psd_rail_reach") + canvas.rule("psd_space")
    bottom = implant_bottom + canvas.rule("psd_enclosure_pwell")
    top = bottom + 2 * enclosure + size + pitch
    activ = db.Box(centre - enclosure - size // 2, bottom, centre + enclosure + size // 2, top)
    canvas.box("Activ", activ.left, activ.bottom, activ.right, activ.top)
    margin = max(canvas.rule("psd_enclosure_pwell"), (canvas.rule("psd_width") - activ.width() + 1) // 2)
    implant = activ.enlarged(db.Vector(margin, canvas.rule("psd_enclosure_pwell")))
    canvas.box("pSD", implant.left, implant.bottom, implant.right, implant.top)
    for y in (bottom + enclosure + size // 2, bottom + enclosure + size // 2 + pitch):
        canvas.contact(centre, y)
    cap = canvas.rule("metal1_cont_endcap")
    canvas.box("Metal1", centre - size // 2, bottom + enclosure - cap,
               centre + size // 2, top - enclosure + cap)

    # VSUB on Metal2, never on the VSS rail
    middle = (bottom + top) // 2
    canvas.via1(centre, middle)
    half_wire = canvas.rule("metal2_width") // 2
    length = canvas.snap(canvas.area("metal2_area") // canvas.rule("metal2_width")) + size
    pin = db.Box(centre - half_wire, middle - length // 2, centre + half_wire, middle + length // 2)
    canvas.pin("Metal2", pin, "VSUB")
    return canvas
