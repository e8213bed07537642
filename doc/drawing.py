# ------------------------------------------------------------------------------
# drawing.py   ImageMagick MVG primitives for the datasheet plots
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys


def require_convert():
    # Drawn as ImageMagick vector graphics (MVG), because the machines carry no
    # plotting package for python3 and ImageMagick's SVG reader drops strokes
    if shutil.which("convert") is None:
        sys.exit("ImageMagick's convert is missing, so no PNG can be made")


# ---------------------------------------------------------------- primitives
def text(x, y, words, anchor="start", size=12, angle=0, colour="black"):
    return ["push graphic-context", "stroke none", "fill %s" % colour, "font 'DejaVu-Sans'",
            "font-size %d" % size, "text-anchor %s" % anchor,
            "translate %.1f,%.1f" % (x, y), "rotate %d" % angle,
            "text 0,0 '%s'" % words, "pop graphic-context"]


def pen(colour, width=1, dash=None):
    group = ["push graphic-context", "fill none", "stroke %s" % colour, "stroke-width %g" % width]
    if dash:
        group.append("stroke-dasharray %s" % dash)
    return group


def line(x1, y1, x2, y2, colour, width=1, dash=None):
    return pen(colour, width, dash) + ["line %.1f,%.1f %.1f,%.1f" % (x1, y1, x2, y2),
                                       "pop graphic-context"]


def polyline(points, colour, width=1, dash=None):
    return pen(colour, width, dash) + ["polyline " + " ".join("%.1f,%.1f" % point for point in points),
                                       "pop graphic-context"]


def dot(x, y, colour, size=3.0):
    return ["push graphic-context", "stroke none", "fill %s" % colour,
            "circle %.1f,%.1f %.1f,%.1f" % (x, y, x + size, y), "pop graphic-context"]


def frame(left, top, right, bottom):
    return ["push graphic-context", "fill none", "stroke black",
            "rectangle %.1f,%.1f %.1f,%.1f" % (left, top, right, bottom), "pop graphic-context"]


def shade(left, top, right, bottom, colour):
    return ["push graphic-context", "stroke none", "fill %s" % colour,
            "rectangle %.1f,%.1f %.1f,%.1f" % (left, top, right, bottom), "pop graphic-context"]


# ---------------------------------------------------------------- output
def write_png(path, width, height, parts):
    drawing = ["viewbox 0 0 %d %d" % (width, height), "fill white", "rectangle 0,0 %d,%d" % (width, height)]
    mvg = path.with_suffix(".mvg")
    mvg.write_text("\n".join(drawing + parts) + "\n")
    try:
        subprocess.run(["convert", "mvg:%s" % mvg, str(path)], check=True)
    finally:
        mvg.unlink()
