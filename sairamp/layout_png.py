"""A PNG of a GDS layout, all layers, for the README (doc/core_layout.png).

Needs the klayout module, which the machine's $PYTHON_EXE has:

    $PYTHON_EXE -m sairamp.layout_png build/core/sairamp_core.gds doc/core_layout.png
"""

import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python -m sairamp.layout_png LAYOUT.gds OUT.png [PIXELS]", file=sys.stderr)
        return 2
    import klayout.lay as lay

    layout, png = argv[0], argv[1]
    pixels = int(argv[2]) if len(argv) == 3 else 700
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(layout, 0)
    view.max_hier()
    view.zoom_fit()
    view.add_missing_layers()
    view.save_image(png, pixels, pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
