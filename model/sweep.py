#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py   model settling against step size, trim code and range
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure  # noqa: E402

RANGES = {"fast": (1, 400.0, 150e-9), "slow": (0, 4000.0, 1500e-9)}
STEPS = [round(0.05 * count, 2) for count in range(1, 13)]
CODES = [0, 16, 32, 48, 63]
PERIODS = 7


def compile_bench(work, name, step, code):
    level, period, _ = RANGES[name]
    compiled = os.path.join(work, f"{name}_{step:.2f}_{code}.vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", compiled,
               f"-Ptb_settle.PERIOD_NS={period:g}", f"-Ptb_settle.FAST={level}",
               f"-Ptb_settle.PERIODS={PERIODS}", f"-Ptb_settle.STEP_HIGH={step / 4:g}",
               f"-Ptb_settle.STEP_LOW={step / 8:g}", f"-Ptb_settle.CODE={code}",
               f"-Ptb_settle.RECORD=\"{compiled[:-4]}.txt\"",
               os.path.join(ROOT, "model", "jesca_stage_model.sv"), os.path.join(ROOT, "model", "tb_settle.sv")]
    subprocess.run(command, check=True, capture_output=True)
    return compiled


def one_case(case):
    work, name, step, code = case
    compiled = compile_bench(work, name, step, code)
    subprocess.run(["vvp", "-n", compiled], check=True, capture_output=True, cwd=work)
    table = numpy.loadtxt(compiled[:-4] + ".txt", ndmin=2)
    os.remove(compiled[:-4] + ".txt")
    try:
        worst, gain = measure.settle(table[:, 0] * 1e-9, table[:, 1], table[:, 2], step, step * 1e-3, step / 8)
    except measure.MeasureError as error:
        return name, step, code, None, None, str(error)
    return name, step, code, worst, gain, ""


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/model_sweep/model_sweep.csv")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(work, exist_ok=True)
    cases = [(work, name, step, code) for name in RANGES for step in STEPS for code in CODES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one_case, cases))

    failures = 0
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "step_v", "code", "t_settle_ns", "gain", "limit_ns", "verdict"])
        for name, step, code, worst, gain, error in results:
            limit = RANGES[name][2]
            if worst is None:
                verdict = "no figure: " + error
            else:
                verdict = "pass" if worst <= limit else "fail"
            failures += verdict != "pass"
            writer.writerow([name, f"{step:.2f}", code,
                             "" if worst is None else f"{worst * 1e9:.2f}",
                             "" if gain is None else f"{gain:.5f}", f"{limit * 1e9:g}", verdict])

    for name in RANGES:
        for step in STEPS:
            times = [worst for found, size, _, worst, _, _ in results if found == name and size == step and worst is not None]
            if times:
                print(f"{name} {step:.2f} V  {min(times) * 1e9:8.2f} to {max(times) * 1e9:8.2f} ns over {len(times)} codes")
    print(f"{failures} of {len(results)} cases missed the range's settling limit or gave no figure")
    print(f"written {args.out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
