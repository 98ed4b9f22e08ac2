"""Kit PCell to GDS, one device a file"""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import klayout.db as pya  # noqa: E402

sys.modules["pya"] = pya
import sg13g2_pycell_lib  # noqa: E402,F401


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: pcell.py OUT.gds CELL PCELL [KEY=VALUE ...]")
    out, name, pcell = argv[0], argv[1], argv[2]
    params = {}
    for item in argv[3:]:
        key, _, value = item.partition("=")
        params[key] = int(value) if value.lstrip("-").isdigit() else value
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcell.py: no PCell {pcell} in SG13_dev")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(out, options)
    box = top.bbox()
    print(f"{name}: {pcell} {params} bbox {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} {box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
