#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dac_step_plot.py   trim DAC step against temperature, three corners
# ------------------------------------------------------------------------------
"""Run the dac bench from -10 to 70 C at tt, ss_cold and ff_hot and plot the
step of both ranges into doc/dac_step.png (SVG drawn here, rasterised by
ImageMagick's convert). Run from the project root after `make netlists`."""

import re
import subprocess
import sys
from pathlib import Path

CORNERS = [("tt", "tt, 1.2 V", "#1f5fa8"),
           ("ss_cold", "ss, 1.08 V, wcs", "#b03a2e"),
           ("ff_hot", "ff, 1.32 V, bcs", "#1e8449")]
TEMPS = [-10, 10, 30, 50, 70]
WINDOW = (0.469, 0.500)
Y_RANGE = (0.455, 0.515)
OUT = Path("doc/dac_step.png")


def run_corner(corner):
    command = ["signoff", "sim", "signoff/jesca.toml", "dac", "--corner", corner,
               "--samples", "0", "-j", "2",
               "--at", "temp=" + ",".join(str(t) for t in TEMPS)]
    result = subprocess.run(command, capture_output=True, text=True)
    steps = {}
    for line in result.stdout.splitlines():
        match = re.match(r"dac %s temp=(-?[\d.]+): (.*)$" % corner, line)
        if not match:
            continue
        figures = dict(re.findall(r"(\w+)=(-?[\d.eE+-]+)", match.group(2)))
        steps[float(match.group(1))] = (float(figures["lsb_fast_mv"]),
                                       float(figures["lsb_slow_mv"]))
    if sorted(steps) != [float(t) for t in TEMPS]:
        sys.exit("dac bench gave no step at %s for every temperature:\n%s%s"
                 % (corner, result.stdout, result.stderr))
    return steps


# ---------------------------------------------------------------- drawing
WIDTH, HEIGHT = 760, 440
LEFT, RIGHT, TOP, BOTTOM = 70, 200, 30, 60


def x_of(temp):
    return LEFT + (temp - TEMPS[0]) / (TEMPS[-1] - TEMPS[0]) * (WIDTH - LEFT - RIGHT)


def y_of(step):
    return TOP + (Y_RANGE[1] - step) / (Y_RANGE[1] - Y_RANGE[0]) * (HEIGHT - TOP - BOTTOM)


def text(x, y, words, anchor="start", size=12):
    return ('<text x="%.1f" y="%.1f" font-family="DejaVu Sans" font-size="%d" '
            'text-anchor="%s">%s</text>' % (x, y, size, anchor, words))


def svg(results):
    parts = ['<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d">' % (WIDTH, HEIGHT),
             '<rect width="100%" height="100%" fill="white"/>']
    left, right = x_of(TEMPS[0]), x_of(TEMPS[-1])

    # window and grid
    parts.append('<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="#eeeeee"/>'
                 % (left, y_of(WINDOW[1]), right - left, y_of(WINDOW[0]) - y_of(WINDOW[1])))
    step = Y_RANGE[0]
    while step <= Y_RANGE[1] + 1e-9:
        parts.append('<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#cccccc"/>'
                     % (left, y_of(step), right, y_of(step)))
        parts.append(text(left - 6, y_of(step) + 4, "%.3f" % step, "end", 11))
        step += 0.01
    for temp in TEMPS:
        parts.append(text(x_of(temp), HEIGHT - BOTTOM + 18, "%d" % temp, "middle", 11))
    parts.append('<rect x="%.1f" y="%d" width="%.1f" height="%d" fill="none" stroke="black"/>'
                 % (left, TOP, right - left, HEIGHT - TOP - BOTTOM))
    parts.append(text((left + right) / 2, HEIGHT - 18, "temperature (C)", "middle"))
    parts.append('<text x="18" y="%.1f" font-family="DejaVu Sans" font-size="12" '
                 'text-anchor="middle" transform="rotate(-90 18 %.1f)">step referred to the input (mV)</text>'
                 % ((TOP + HEIGHT - BOTTOM) / 2, (TOP + HEIGHT - BOTTOM) / 2))

    # curves
    for row, (corner, label, colour) in enumerate(CORNERS):
        steps = results[corner]
        for index, dash in ((0, ""), (1, ' stroke-dasharray="6 4"')):
            points = " ".join("%.1f,%.1f" % (x_of(t), y_of(steps[float(t)][index])) for t in TEMPS)
            parts.append('<polyline points="%s" fill="none" stroke="%s" stroke-width="2"%s/>'
                         % (points, colour, dash))
        legend_y = TOP + 20 + 22 * row
        parts.append('<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="2"/>'
                     % (WIDTH - RIGHT + 15, legend_y - 4, WIDTH - RIGHT + 40, legend_y - 4, colour))
        parts.append(text(WIDTH - RIGHT + 46, legend_y, label, size=11))
    legend_y = TOP + 20 + 22 * len(CORNERS) + 10
    parts.append(text(WIDTH - RIGHT + 15, legend_y, "solid: fast range", size=11))
    parts.append(text(WIDTH - RIGHT + 15, legend_y + 18, "dashed: slow range", size=11))
    parts.append(text(WIDTH - RIGHT + 15, legend_y + 36, "grey: 0.469 to 0.500 mV", size=11))
    parts.append("</svg>")
    return "\n".join(parts)


def main():
    results = {corner: run_corner(corner) for corner, _, _ in CORNERS}
    for corner, _, _ in CORNERS:
        for temp in TEMPS:
            fast, slow = results[corner][float(temp)]
            print("%-8s %4d C  fast %.4f mV  slow %.4f mV" % (corner, temp, fast, slow))
    drawing = OUT.with_suffix(".svg")
    drawing.write_text(svg(results))
    subprocess.run(["convert", str(drawing), str(OUT)], check=True)
    drawing.unlink()


if __name__ == "__main__":
    main()
