#!/usr/bin/env python3
"""Picture of the drawn rx_slice schematic for the documents."""

import ctypes
import os
import struct
import subprocess
import sys
import tempfile
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem/rx_slice.sch"
PICTURE = ROOT / "doc/plots/rx_slice.png"
WIDTH, HEIGHT = 1600, 1400
NOTE = ("xschem/rx_slice.sch as exported to SVG by xschem with the kit's xschemrc, "
        "rendered by librsvg; made by scripts/plot_schematic.py")


class Rectangle(ctypes.Structure):
    _fields_ = [("x", ctypes.c_double), ("y", ctypes.c_double),
                ("width", ctypes.c_double), ("height", ctypes.c_double)]


def export_svg(svg):
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    settings = (f"set undo_type memory; set dark_colorscheme 0; "
                f"append XSCHEM_LIBRARY_PATH :{SCHEMATIC.parent}")
    commands = f"xschem zoom_full; xschem print svg {svg} {WIDTH} {HEIGHT}; exit"
    run = subprocess.run(["xschem", "-q", "-x", "--rcfile", str(rcfile), "--tcl", settings,
                          "--command", commands, SCHEMATIC.name],
                         cwd=SCHEMATIC.parent, capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or not svg.exists():
        sys.exit(f"xschem gave no SVG of {SCHEMATIC.name}: {run.stderr.strip()}")


# xschem writes PNG only through X, so the SVG goes through librsvg and cairo instead
def render(svg):
    rsvg = ctypes.CDLL("librsvg-2.so.2")
    cairo = ctypes.CDLL("libcairo.so.2")
    rsvg.rsvg_handle_new_from_file.restype = ctypes.c_void_p
    rsvg.rsvg_handle_new_from_file.argtypes = [ctypes.c_char_p, ctypes.c_void_p]
    rsvg.rsvg_handle_render_document.argtypes = [ctypes.c_void_p, ctypes.c_void_p,
                                                 ctypes.POINTER(Rectangle), ctypes.c_void_p]
    cairo.cairo_image_surface_create.restype = ctypes.c_void_p
    cairo.cairo_create.restype = ctypes.c_void_p
    cairo.cairo_create.argtypes = [ctypes.c_void_p]
    cairo.cairo_set_source_rgb.argtypes = [ctypes.c_void_p] + [ctypes.c_double] * 3
    cairo.cairo_paint.argtypes = [ctypes.c_void_p]
    cairo.cairo_surface_write_to_png.argtypes = [ctypes.c_void_p, ctypes.c_char_p]

    handle = rsvg.rsvg_handle_new_from_file(str(svg).encode(), None)
    if not handle:
        sys.exit(f"librsvg cannot read {svg}")
    surface = cairo.cairo_image_surface_create(0, WIDTH, HEIGHT)
    context = cairo.cairo_create(surface)
    cairo.cairo_set_source_rgb(context, 1.0, 1.0, 1.0)
    cairo.cairo_paint(context)
    if not rsvg.rsvg_handle_render_document(handle, context,
                                            ctypes.byref(Rectangle(0, 0, WIDTH, HEIGHT)), None):
        sys.exit(f"librsvg failed on {svg}")
    png = svg.with_suffix(".png")
    if cairo.cairo_surface_write_to_png(surface, str(png).encode()) != 0:
        sys.exit(f"cairo cannot write {png}")
    return png.read_bytes()


def with_comment(png, text):
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = png.rindex(b"IEND") - 4
    return png[:end] + chunk + png[end:]


def main():
    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / "rx_slice.svg"
        export_svg(svg)
        png = render(svg)
    PICTURE.write_bytes(with_comment(png, NOTE))
    print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
