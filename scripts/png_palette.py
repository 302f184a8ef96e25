"""Store a PNG with a palette of at most COLOURS colours, in place, so that a committed plot stays small:
OpenROAD's picture of the routed logic is 230 kB as RGBA at 480 pixels and about 56 kB so, with its
flat colours unchanged to the eye. Fails on a file that is not a PNG.
Usage: python3 scripts/png_palette.py FILE.png
"""
import sys

from PIL import Image, UnidentifiedImageError

COLOURS = 64

if len(sys.argv) != 2:
    sys.exit(__doc__)
try:
    image = Image.open(sys.argv[1])
    image.load()
except (OSError, UnidentifiedImageError) as e:
    sys.exit(f"png_palette.py: {sys.argv[1]}: {e}")
if image.format != "PNG":
    sys.exit(f"png_palette.py: {sys.argv[1]} is {image.format}, not a PNG")
image.convert("RGB").quantize(colors=COLOURS).save(sys.argv[1], optimize=True)
print(f"png_palette.py: {sys.argv[1]} stored with {COLOURS} colours")
