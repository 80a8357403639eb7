#!/usr/bin/env python3
# ----------------------------------------------------------------------
# picture.py   Routed logic's picture, scaled for the datasheet
# ----------------------------------------------------------------------
"""Scales the final report's picture of the routed block to a small PNG.

    picture.py FLOW_FOLDER OUTPUT.png

FLOW_FOLDER is a folder that flow.py --stage final ran in. The stock
flow writes its picture as final_all.webp.png, which is a PNG despite
its name.
"""

import pathlib
import sys

from PIL import Image

DESIGN = "rx_logic"
WIDTH  = 640          # pixels of the committed picture
COLOURS = 32          # palette, which keeps the file small


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    folder, output = map(pathlib.Path, argv)
    source = folder / "reports" / "asap7" / DESIGN / "base" / "final_all.webp.png"
    if not source.is_file():
        raise SystemExit(f"picture: {source} is missing; run flow.py --stage final first")
    with Image.open(source) as image:
        if image.format != "PNG":
            raise SystemExit(f"picture: {source} is {image.format}, not PNG")
        height = round(image.height * WIDTH / image.width)
        small = image.convert("RGB").resize((WIDTH, height), Image.LANCZOS)
        small.quantize(COLOURS).save(output, optimize=True)
    print(f"picture: {output} ({WIDTH} x {height})")


if __name__ == "__main__":
    main(sys.argv[1:])
