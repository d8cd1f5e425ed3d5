#!/usr/bin/env python3
"""A layout picture in 32 colours, which keeps a routed block's PNG under half its size."""

import sys

from PIL import Image

source, target = sys.argv[1:3]
Image.open(source).convert("RGB").quantize(colors=32).save(target, optimize=True)
