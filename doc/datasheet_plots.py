#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py   datasheet curves from a finished sign-off run
# ------------------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders of `signoff run
signoff/jesca.toml` (build/signoff/jesca/spec by default):

    python3 doc/datasheet_plots.py [--run build/signoff/jesca/spec] [--label TEXT]

doc/settle.png      settling error on the ADC capacitor, tt and ss_cold, both ranges
doc/loop.png        loop gain and phase at tt, both ranges, both feedback factors
doc/offset.png      offset before and after trim over the mismatch samples
doc/model.png       model against transistors at tt, both ranges

The DAC step against temperature (doc/dac_step.png) and the layout pictures
come from doc/dac_step_plot.py and layout/layout_png.py, which run their own
simulations and read the drawn cells.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

COLOURS = {"tt": "#1f5fa8", "ss_cold": "#b03a2e", "ff_hot": "#1e8449"}
LABELS = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss, 1.08 V, -10 C", "ff_hot": "ff, 1.32 V, 70 C"}


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- drawing
def text(x, y, words, anchor="start", size=12, angle=0, colour="black"):
    return ["push graphic-context", "stroke none", "fill %s" % colour, "font 'DejaVu-Sans'",
            "font-size %d" % size, "text-anchor %s" % anchor,
            "translate %.1f,%.1f" % (x, y), "rotate %d" % angle,
            "text 0,0 '%s'" % words, "pop graphic-context"]


def stroke(points, colour, width=1.0, dash=None):
    group = ["push graphic-context", "fill none", "stroke %s" % colour, "stroke-width %g" % width]
    if dash:
        group.append("stroke-dasharray %s" % dash)
    return group + ["polyline " + " ".join("%.1f,%.1f" % point for point in points), "pop graphic-context"]


class Panel:
    """One set of axes placed at (left, top) with the given size."""

    def __init__(self, left, top, width, height, xrange, yrange, xlog=False, ylog=False):
        self.left, self.top, self.width, self.height = left, top, width, height
        self.xrange, self.yrange, self.xlog, self.ylog = xrange, yrange, xlog, ylog
        self.parts = []

    def _scale(self, value, bounds, log):
        low, high = bounds
        if log:
            value, low, high = math.log10(max(value, 1e-30)), math.log10(low), math.log10(high)
        return (value - low) / (high - low)

    def x(self, value):
        return self.left + self._scale(value, self.xrange, self.xlog) * self.width

    def y(self, value):
        share = min(max(self._scale(value, self.yrange, self.ylog), -0.02), 1.02)
        return self.top + (1 - share) * self.height

    def axes(self, xticks, yticks, xlabel, ylabel, title=None, xformat="%g", yformat="%g"):
        right, bottom = self.left + self.width, self.top + self.height
        for tick in xticks:
            self.parts += stroke([(self.x(tick), self.top), (self.x(tick), bottom)], "#d0d0d0")
            self.parts += text(self.x(tick), bottom + 16, xformat % tick, "middle", 11)
        for tick in yticks:
            self.parts += stroke([(self.left, self.y(tick)), (right, self.y(tick))], "#d0d0d0")
            self.parts += text(self.left - 6, self.y(tick) + 4, yformat % tick, "end", 11)
        self.parts += ["push graphic-context", "fill none", "stroke black",
                       "rectangle %.1f,%.1f %.1f,%.1f" % (self.left, self.top, right, bottom),
                       "pop graphic-context"]
        self.parts += text((self.left + right) / 2, bottom + 36, xlabel, "middle")
        self.parts += text(self.left - 48, (self.top + bottom) / 2, ylabel, "middle", 12, -90)
        if title:
            self.parts += text(self.left, self.top - 8, title, size=12)

    def curve(self, xs, ys, colour, width=1.6, dash=None):
        inside = [(self.x(a), self.y(b)) for a, b in zip(xs, ys)
                  if self.xrange[0] <= a <= self.xrange[1]]
        if len(inside) > 1:
            self.parts += stroke(inside, colour, width, dash)

    def marker(self, x, y, colour, size=3.0):
        self.parts += ["push graphic-context", "stroke none", "fill %s" % colour,
                       "circle %.1f,%.1f %.1f,%.1f" % (self.x(x), self.y(y), self.x(x) + size, self.y(y)),
                       "pop graphic-context"]


def legend(left, top, entries):
    parts = []
    for row, (label, colour, dash) in enumerate(entries):
        y = top + 18 * row
        parts += stroke([(left, y - 4), (left + 24, y - 4)], colour, 2, dash)
        parts += text(left + 30, y, label, size=11)
    return parts


def write_png(path, width, height, parts, footer):
    drawing = ["viewbox 0 0 %d %d" % (width, height), "fill white", "rectangle 0,0 %d,%d" % (width, height)]
    drawing += parts + text(width - 8, height - 6, footer, "end", 9, colour="#555555")
    mvg = path.with_suffix(".mvg")
    mvg.write_text("\n".join(drawing) + "\n")
    try:
        subprocess.run(["convert", "mvg:%s" % mvg, str(path)], check=True)
    finally:
        mvg.unlink()
    print("wrote %s" % path.relative_to(ROOT))


# ---------------------------------------------------------------- settling
def settle_error(path, step):
    """Time from the amplify phase's start (ns) and |error| in % of the step, for the last full step."""
    time, (clock, output) = measure.read_wrdata(path, 2)
    return error_of(path, time, clock, output, step)


def error_of(path, time, clock, output, step):
    windows = measure.amplify_windows(time, clock)
    finals = [measure.value_at(time, output, stop) for _, stop in windows]
    starts = [measure.value_at(time, output, start) for start, _ in windows]
    full = [index for index in range(1, len(windows)) if abs(finals[index] - starts[index]) >= 0.75 * step]
    if not full:
        raise PlotError("%s holds no full output step" % path)
    start, stop = windows[full[-1]]
    inside = (time >= start) & (time <= stop)
    error = numpy.abs(output[inside] - finals[full[-1]]) / step * 100
    return (time[inside] - start) * 1e9, numpy.maximum(error, 1e-4)


def plot_settle(run, label):
    width, height = 900, 400
    parts = []
    ranges = (("settle_fast", "fast range, 2.5 MHz clock", 200, [0, 50, 100, 150, 200]),
              ("settle_slow", "slow range, 250 kHz clock", 2000, [0, 500, 1000, 1500, 2000]))
    for column, (bench, title, span, ticks) in enumerate(ranges):
        panel = Panel(80 + column * 420, 40, 330, 270, (0, span), (1e-3, 100), ylog=True)
        panel.axes(ticks, [1e-3, 1e-2, 1e-1, 1, 10, 100], "time after the amplify edge (ns)",
                   "error (% of the 0.4 V step)" if column == 0 else "", title)
        panel.curve([0, span], [0.1, 0.1], "black", 1, "5 4")
        for corner in ("tt", "ss_cold"):
            path = run / bench / corner / "settle.txt"
            if not path.exists():
                raise PlotError("no %s" % path)
            xs, ys = settle_error(path, 0.4)
            panel.curve(xs, ys, COLOURS[corner])
        parts += panel.parts
    parts += legend(500, 370, [(LABELS["tt"], COLOURS["tt"], None), (LABELS["ss_cold"], COLOURS["ss_cold"], None)])
    parts += legend(80, 370, [("0.1 % band", "black", "5 4")])
    write_png(ROOT / "doc" / "settle.png", width, height, parts,
              "generated by doc/datasheet_plots.py from %s" % label)


# ---------------------------------------------------------------- loop
def read_loop(path):
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError("cannot read %s: %s" % (path, error)) from None
    if table.shape[1] != 4 or table.shape[0] < 20:
        raise PlotError("%s is not a frequency, gain and phase table" % path)
    return table[:, 0], table[:, 1], table[:, 3]


def plot_loop(run, label):
    width, height = 900, 620
    parts = []
    magnitude = Panel(90, 40, 560, 240, (1e3, 1e9), (-40, 80), xlog=True)
    phase = Panel(90, 330, 560, 200, (1e3, 1e9), (-270, 0), xlog=True)
    decades = [10 ** power for power in range(3, 10)]
    magnitude.axes(decades, [-40, -20, 0, 20, 40, 60, 80], "", "loop gain (dB)", "loop gain at tt", "%.0e")
    phase.axes(decades, [-270, -225, -180, -135, -90, -45, 0], "frequency (Hz)", "phase (degrees)", None, "%.0e")
    entries = []
    styles = {("1", "1.0"): ("fast range, sample phase", "#1f5fa8", None),
              ("1", "0.2"): ("fast range, amplify phase", "#1f5fa8", "6 4"),
              ("0", "1.0"): ("slow range, sample phase", "#b03a2e", None),
              ("0", "0.2"): ("slow range, amplify phase", "#b03a2e", "6 4")}
    for (fast, beta), (name, colour, dash) in styles.items():
        path = run / "loop" / ("tt_beta_%s_fast_%s" % (beta, fast)) / "loop.txt"
        if not path.exists():
            raise PlotError("no %s" % path)
        frequency, gain, angle = read_loop(path)
        angle = numpy.where(angle > 0, angle - 360, angle)
        magnitude.curve(frequency, gain, colour, dash=dash)
        phase.curve(frequency, angle, colour, dash=dash)
        entries.append((name, colour, dash))
    parts += magnitude.parts + phase.parts + legend(670, 60, entries)
    write_png(ROOT / "doc" / "loop.png", width, height, parts,
              "generated by doc/datasheet_plots.py from %s" % label)


# ---------------------------------------------------------------- offset
def plot_offset(run, label):
    samples = {}
    for log in sorted((run / "trim").glob("tt_fast_*_sample_*/run.log")):
        match = re.search(r"tt_fast_(\d)_sample_(\d+)", str(log))
        figures = dict(re.findall(r"^(vos_untrimmed_mv|vos_trimmed_mv) = (\S+)", log.read_text(), re.M))
        if len(figures) == 2:
            samples[(match.group(1), int(match.group(2)))] = (float(figures["vos_untrimmed_mv"]),
                                                             float(figures["vos_trimmed_mv"]))
    if not samples:
        raise PlotError("no trim figures under %s" % (run / "trim"))
    width, height = 900, 380
    panel = Panel(90, 40, 600, 260, (0.5, 20.5), (-5, 5))
    panel.axes(list(range(1, 21)), [-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5], "mismatch sample",
               "input offset (mV)", "offset at tt before trim (mid code, 27 C) and after trim")
    panel.curve([0.5, 20.5], [1, 1], "black", 1, "5 4")
    panel.curve([0.5, 20.5], [-1, -1], "black", 1, "5 4")
    for (fast, sample), (before, after) in samples.items():
        shift = -0.15 if fast == "1" else 0.15
        panel.marker(sample + shift, before, "#9a9a9a")
        panel.marker(sample + shift, after, "#1f5fa8" if fast == "1" else "#b03a2e")
    parts = panel.parts
    parts += legend(710, 70, [("before trim", "#9a9a9a", None), ("after, fast range", "#1f5fa8", None),
                              ("after, slow range", "#b03a2e", None), ("1 mV limit", "black", "5 4")])
    parts += text(710, 160, "after trim: magnitude of", size=10) + text(710, 174, "the largest of -10, 27, 70 C", size=10)
    write_png(ROOT / "doc" / "offset.png", width, height, parts,
              "generated by doc/datasheet_plots.py from %s" % label)
    return samples


# ---------------------------------------------------------------- model
def plot_model(run, label):
    width, height = 900, 400
    parts = []
    ranges = (("fast", "fast range", 200, [0, 50, 100, 150, 200]),
              ("slow", "slow range", 2000, [0, 500, 1000, 1500, 2000]))
    folder = run / "model" / "tt"
    for column, (name, title, span, ticks) in enumerate(ranges):
        panel = Panel(80 + column * 420, 40, 330, 270, (0, span), (1e-3, 100), ylog=True)
        panel.axes(ticks, [1e-3, 1e-2, 1e-1, 1, 10, 100], "time after the amplify edge (ns)",
                   "error (% of the 0.4 V step)" if column == 0 else "", title + " at tt")
        panel.curve([0, span], [0.1, 0.1], "black", 1, "5 4")
        path = folder / ("settle_%s" % name) / "settle.txt"
        if not path.exists():
            raise PlotError("no %s" % path)
        time, (clock, output, _phase) = measure.read_wrdata(path, 3)
        xs, ys = error_of(path, time, clock, output, 0.4)
        panel.curve(xs, ys, COLOURS["tt"])
        path = folder / ("model_%s" % name) / "model_settle.txt"
        try:
            table = numpy.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise PlotError("cannot read %s: %s" % (path, error)) from None
        xs, ys = error_of(path, table[:, 0] * 1e-9, table[:, 1], table[:, 2], 0.4)
        panel.curve(xs, ys, "#d35400", dash="6 4")
        parts += panel.parts
    parts += legend(500, 370, [("transistors, op-amp extracted", COLOURS["tt"], None),
                               ("real-number model", "#d35400", "6 4")])
    parts += legend(80, 370, [("0.1 % band", "black", "5 4")])
    write_png(ROOT / "doc" / "model.png", width, height, parts,
              "generated by doc/datasheet_plots.py from %s" % label)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "jesca" / "spec")
    parser.add_argument("--label", default="the sign-off run in build/signoff/jesca")
    parser.add_argument("--only", nargs="*", default=["settle", "loop", "offset", "model"])
    args = parser.parse_args()

    # Drawn as ImageMagick vector graphics (MVG), because the machines carry no
    # plotting package for python3 and ImageMagick's SVG reader drops strokes
    if shutil.which("convert") is None:
        sys.exit("ImageMagick's convert is missing, so no PNG can be made")
    plots = {"settle": plot_settle, "loop": plot_loop, "offset": plot_offset, "model": plot_model}
    try:
        for name in args.only:
            plots[name](args.run, args.label)
    except (PlotError, measure.MeasureError, KeyError) as error:
        sys.exit("datasheet_plots: %s" % error)


if __name__ == "__main__":
    main()
