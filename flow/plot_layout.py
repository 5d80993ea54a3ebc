import argparse
import os
import re
import sys
from pathlib import Path

PIXELS = 600


def render(gds, layers, png):
    """The GDS drawn with the kit's layer colours; klayout runs under the flow's $PYTHON_EXE."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))

    # routing metal only: M1 and the front end fill every row
    shown = re.compile(r"\d+\s*/\s*0\s+M[2-7] drawing")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = bool(shown.fullmatch(properties.name.strip()))
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)


def titled(png, out, run):
    """The drawing with its title, by the project's own Python and matplotlib."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    picture = image.imread(str(png))
    height, width = picture.shape[:2]
    # the drawing is placed pixel for pixel, since resampling it triples the file
    figure = plt.figure(figsize=(width / 100, (height + 50) / 100), dpi=100)
    figure.figimage(picture, 0, 0)
    figure.text(0.5, 1 - 25 / (height + 50), f"The logic's routed layout (mdll_logic, ASAP7, M2 to M7)\n{run}",
                ha="center", va="center", fontsize=9)
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic's routed layout as a PNG")
    steps = parser.add_subparsers(dest="step", required=True)
    draw = steps.add_parser("render")
    draw.add_argument("gds")
    draw.add_argument("png")
    draw.add_argument("--layers", default=Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
                      if os.environ.get("FLOW_HOME") else None)
    title = steps.add_parser("title")
    title.add_argument("png")
    title.add_argument("out")
    title.add_argument("--run", required=True, help="the run named in the title")
    options = parser.parse_args(argv)

    if options.step == "render" and options.layers is None:
        print("FLOW_HOME is not set and no --layers was given", file=sys.stderr)
        return 1
    source = Path(options.gds if options.step == "render" else options.png)
    if not source.is_file():
        print(f"{source} is missing", file=sys.stderr)
        return 1
    if options.step == "render":
        render(source, options.layers, options.png)
    else:
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        titled(source, options.out, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
