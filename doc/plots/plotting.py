"""Helpers shared by the datasheet plot scripts in this folder."""

import io
import sys

from PIL import Image


def need(path):
    if not path.is_file():
        sys.exit(f"missing {path}")
    return path


def save(figure, path):
    """PNG on a 64-colour palette, a quarter of the size of matplotlib's own"""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
