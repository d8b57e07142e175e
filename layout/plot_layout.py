"""Small PNG of a drawn cell for the documents: metals, poly and diffusion, flattened.

    python3 layout/plot_layout.py build/layout/atrpga_ota_c.gds doc/ota_c_layout.png

The PNG's Description says that this script wrote it, from which GDS.
"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# kit layer (number, datatype): colour, drawn from the bottom up
LAYERS = [((65, 20), "#4caf50"),   # diffusion
          ((66, 20), "#e53935"),   # poly
          ((68, 20), "#3f51b5"),   # met1
          ((69, 20), "#e040fb"),   # met2
          ((70, 20), "#26c6da"),   # met3
          ((71, 20), "#ffa000")]   # met4 and MIM top plates


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    x0, y0 = flat.bounding_box()[0]
    x1, y1 = flat.bounding_box()[1]
    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)), dpi=150)
    for (layer, datatype), colour in LAYERS:
        shapes = [polygon.points for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour,
                                               linewidths=0.2, alpha=0.35))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(target, metadata={"Description": f"written by layout/plot_layout.py from {source.name}"})
    print(f"plot_layout: {target}")


if __name__ == "__main__":
    main()
