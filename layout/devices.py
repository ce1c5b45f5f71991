# Kit devices for the leaf layouts

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [
    os.path.join(KIT, "libs.tech/klayout/python"),
    os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"),
]

# Each drawn device cell: name, PCell and its parameters (strings, as the
# PCells expect). Names follow the schematic's device and size.
PCELLS = {
    # unit ballast, every gain and reference unit
    "rppd_w4u5_l0u5": ("rppd", {"w": "4.5u", "l": "0.5u", "b": "0"}),
    # bdcell base resistors and coupling, padding capacitors
    "rppd_w2u_l2u3": ("rppd", {"w": "2u", "l": "2.3u", "b": "0"}),
    "rppd_w2u_l4u15": ("rppd", {"w": "2u", "l": "4.15u", "b": "0"}),
    "cmim_12u86": ("cmim", {"w": "12.86u", "l": "12.86u"}),
    "cmim_7u25": ("cmim", {"w": "7.25u", "l": "7.25u"}),
    "cmim_8u11": ("cmim", {"w": "8.11u", "l": "8.11u"}),
    "cmim_5u46": ("cmim", {"w": "5.46u", "l": "5.46u"}),
    "cmim_3u22": ("cmim", {"w": "3.22u", "l": "3.22u"}),
    # boost base resistors
    "rppd_w0u79_l0u5": ("rppd", {"w": "0.79u", "l": "0.5u", "b": "0"}),
    "rppd_w2u_l1u67": ("rppd", {"w": "2u", "l": "1.67u", "b": "0"}),
    # term
    "rppd_w8u_l1u27": ("rppd", {"w": "8u", "l": "1.27u", "b": "0"}),
    "rppd_w40u_l1u25": ("rppd", {"w": "40u", "l": "1.25u", "b": "0"}),
    "cmim_57u": ("cmim", {"w": "57u", "l": "57u"}),
    # dcblock
    "cmim_35u": ("cmim", {"w": "35u", "l": "35u"}),
    # bias reference resistor and clamps
    "rppd_w0u5_l3u15": ("rppd", {"w": "0.5u", "l": "3.15u", "b": "0"}),
    "rppd_w0u5_l36u3": ("rppd", {"w": "0.5u", "l": "36.3u", "b": "0"}),
    "rppd_w4u_l3u5": ("rppd", {"w": "4u", "l": "3.5u", "b": "0"}),
    # decap damping resistor
    "rppd_w60u_l0u5": ("rppd", {"w": "60u", "l": "0.5u", "b": "0"}),
}

# Fixed cells copied from the kit's own GDS
FIXED = ["npn13G2", "ptap1"]


def main(out):
    import pya  # noqa: F401  (registers the PCell library)
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    # copy the fixed cells with their subcells
    kit = db.Layout()
    kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    for name in FIXED:
        source = kit.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
        print(f"devices: copied {name}")

    # place each PCell, then flatten it into a plainly named cell
    for name, (pcell, params) in PCELLS.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"devices: PCell {pcell} not found")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        print(f"devices: drew {name} {cell.dbbox()}")

    # drop the PCell variants and keep the plain cells
    keep = set(PCELLS) | set(FIXED)
    for cell in list(layout.each_cell()):
        if cell.is_top() and cell.name not in keep:
            layout.delete_cell(cell.cell_index())
    layout.write(out)
    print(f"devices: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/devices.gds")
