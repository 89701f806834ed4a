"""PNG of a routed block drawn by KLayout."""
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# n-well, li1 and met1 to met5 by the kit's GDS numbers
COLOURS = {(64, 20): 0xd8d8ff, (67, 20): 0xb080ff, (68, 20): 0x4060ff, (69, 20): 0xff4040,
           (70, 20): 0x00a000, (71, 20): 0xff9000, (72, 20): 0x808080}


def draw(gds: Path, png: Path, size: int) -> int:
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        colour = COLOURS.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 5
            shown += 1
        view.set_layer_properties(it, props)
        it.next()
    if not shown:
        raise SystemExit(f"picture: {gds} has none of the layers to draw")
    view.zoom_fit()
    view.save_image(str(png), size, size)
    return shown


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("png", type=Path)
    ap.add_argument("--size", type=int, default=900)
    args = ap.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"picture: no file {args.gds}")
    print(f"layers_drawn = {draw(args.gds, args.png, args.size)}")


if __name__ == "__main__":
    sys.exit(main())
