"""FLRZ core layout"""

import gdstk

import dac_cell
import flrz_pulse
import kit
import trim_bank

# left to right: the steering lines leave flrz_pulse on its left edge, ta and tb on its right
LEAVES = {"dac_cell": dac_cell, "flrz_pulse": flrz_pulse, "trim_bank": trim_bank}
GAP = 20.0


def main():
    # draw each leaf on its own
    leaves = {}
    for name, module in LEAVES.items():
        print(f"layout: drawing {name}", flush=True)
        leaves[name] = module.draw()
        path = kit.write(leaves[name], kit.ROOT / "build" / "gds" / f"{name}.gds")
        (x0, y0), (x1, y1) = leaves[name].bounding_box()
        print(f"layout: wrote {path.relative_to(kit.ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)

    # place the leaves side by side for the picture and the area
    core = gdstk.Cell("flrz_core")
    x = 0.0
    for cell in leaves.values():
        (x0, y0), (x1, _) = cell.bounding_box()
        core.add(gdstk.Reference(cell, (x - x0, -y0)))
        x += x1 - x0 + GAP
    path = kit.write(core, kit.ROOT / "build" / "gds" / "flrz_core.gds")
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"layout: wrote {path.relative_to(kit.ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
