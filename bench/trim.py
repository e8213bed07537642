#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py   trim search on static comparator answers, held code over temperature
# ------------------------------------------------------------------------------
"""Each comparator answer is the AND gate's cmp in an operating point, which
stands for a comparator that settles within the logic's decision wait. The
first sample of each range therefore also runs the full transient search of
trim_search.spice, and fails unless that search ends on the same code."""

import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The kit AND gate in front of cmp comes from the kit's standard cells, which
# a command bench's header does not carry.
STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# ---------------------------------------------------------------- settings
COLD, HOT = -10.0, 70.0
LOGIC_THRESHOLD = 0.55      # V, the co-simulation's adc_bridge on cmp
BALANCE = 2e-3              # V, |fx - fy| of the DAC reference's forcing loop
MID_CODE = 32
HOLD_HALVES = (1, 0)
SYNC = "@@sync"

# ngspice's own words for an operating point that Newton, gmin stepping and
# source stepping all missed, and for a run that went wrong
FALLBACK = re.compile(r"transient op|transient operating point", re.I)
BROKEN = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"no such (vector|command)|unknown (parameter|device)", re.I)

STATIC_DECK = """* trim: static stage, fast = {fast}
.include {header}
{cells}
.include {netlist}
.param powerup={powerup} code={code}
.include {root}/bench/trim_static.spice
{nodesets}
.end
"""

# The DAC reference's forcing loop and the bias core give Newton several
# basins, and gmin and source stepping miss the running state at some codes.
# A real power-up transient at the mid code reaches it with trim high, and its
# last point becomes the node sets on every node of the search, so no node
# inside a block is named here. The forcing loop was balanced by 40 us in the
# samples tried (not yet at 25 us), so the transient ends at 60 us. The hold
# transients of the fallback release trim at 100 us and read the sample phase
# at 115 us.
POWERUP_STEP = 0.5e-6
SEARCH_STATE = 60e-6
HOLD_STATE = 115e-6
NODE_NAME = re.compile(r"^[a-z_][\w.]*$", re.I)

# Node sets taken from a converged operating point leave out the pins that
# alter moves and the DAC's switch nodes behind them: a node set that holds a
# pin at its former level sent Newton into gmin stepping at every other code.
PIN_NODE = re.compile(r"^(c\d|code\d|h\d\w*|half\d|xdut\.xdac\.(code\d_b|half\d_b|tail\w*))$", re.I)

# Dynamic gmin stepping may grow its factor up to 1000 a step, against 10 by
# default; the end point is solved at the same tolerances, and the search's
# stepped points took about 40 % less time.
SOLVER = ["optran 1 1 1 1n 2n 0", "option gminfactor=1000"]

SEARCH_DECK = """* trim: transient search, fast = {fast}
.include {header}
{cells}
.include {netlist}
.model trimlogic d_cosim simulation="{root}/build/trim_cosim_vl.so" delay=10p
.include {root}/bench/trim_search.spice
.end
"""


class TrimError(Exception):
    pass


def standard_cells(netlist):
    """The include line of the kit's standard cells, unless the netlist has the AND gate."""
    with open(netlist, errors="replace") as handle:
        if re.search(r"(?im)^\.subckt\s+sg13g2_and2_1\s", handle.read()):
            return ""
    return f".include {STANDARD_CELLS}"


# ---------------------------------------------------------------- ngspice in pipe mode
class Spice:
    """One ngspice process that takes commands on stdin. Every line that it
    prints goes to the log, and each exchange ends at an echoed marker."""

    def __init__(self, deck, folder, log):
        self.log = log
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        loaded = self.ask([])
        if broken := [line for line in loaded if BROKEN.search(line)]:
            raise TrimError(f"ngspice could not load the static deck: {broken[0]}")

    def ask(self, commands):
        self.process.stdin.write("\n".join([*commands, f"echo {SYNC}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrimError("ngspice ended in the middle of a command")
            self.log.write(line)
            if line.strip() == SYNC:
                return lines
            lines.append(line.rstrip("\n"))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()


def printed(lines):
    """name = number lines of ngspice's print command."""
    values = {}
    for line in lines:
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


class Stage:
    """Operating points of the static stage deck."""

    PROBES = ["v(cmp)", "v(out)", "v(vcm)", "v(xdut.xbias.fx)", "v(xdut.xbias.fy)"]

    def __init__(self, spice, supply, temperature, retry=True):
        self.spice = spice
        self.retry = retry
        self.supply = supply
        self.temperature = temperature
        self.points = 0
        self.stepped = 0

    def pins(self, code, trim, halves):
        levels = [("vtrim", self.supply if trim else 0.0)]
        levels += [(f"vc{bit}", self.supply if code >> bit & 1 else 0.0) for bit in range(6)]
        levels += [(name, self.supply if half else 0.0) for name, half in zip(("vh1", "vh0"), halves)]
        return [f"alter {name} dc={level:.6g}" for name, level in levels]

    def point(self, code, trim, halves, temperature=None):
        """Newton from the power-up node sets, then gmin and source stepping,
        and if that fails, straight source stepping as in the dac bench.
        ngspice's transient fallback is cut to a few nanoseconds, because any
        point that it gives is refused."""
        temperature = self.temperature if temperature is None else temperature
        state = f"code {code}, half units {halves[0]}{halves[1]}, trim {'high' if trim else 'low'}, {temperature:g} C"
        values, first = self.solve(code, trim, halves, temperature, [])
        if values is None and not self.retry:
            raise TrimError(f"no operating point at {state}: {first}")
        if values is None:
            values, second = self.solve(code, trim, halves, temperature, ["optran 1 0 1 1n 2n 0", "option gminsteps=0"])
            self.spice.ask([SOLVER[0], "option gminsteps=1"])
            if values is None:
                raise TrimError(f"no operating point at {state}: {first}; then {second}")
        return values

    def solve(self, code, trim, halves, temperature, settings):
        lines = self.spice.ask([*self.pins(code, trim, halves), f"option temp={temperature:g}", *settings,
                                "op", *(f"print {probe}" for probe in self.PROBES)])
        self.points += 1
        if broken := [line for line in lines if BROKEN.search(line) or FALLBACK.search(line)]:
            return None, broken[0].strip()
        ran = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", "\n".join(lines))]
        if not ran or abs(ran[-1] - temperature) > 0.01:
            return None, f"the operating point ran at {ran[-1] if ran else 'no'} C"
        values = printed(lines)
        if missing := [probe for probe in self.PROBES if probe not in values]:
            return None, f"ngspice printed no {missing[0]}"
        if abs(values["v(xdut.xbias.fx)"] - values["v(xdut.xbias.fy)"]) > BALANCE:
            return None, "the DAC reference's forcing loop is off balance"
        if any("stepping" in line.lower() for line in lines):
            self.stepped += 1
        return values, ""


def node_names(spice):
    listed = spice.ask(["display"])
    names = [match[1] for line in listed if (match := re.match(r"\s*(\S+)\s*:\s*voltage", line))]
    return [name for name in names if NODE_NAME.match(name) and name.lower() not in ("time", "vdd")]


def solved_nodesets(spice):
    """.nodeset lines from the last operating point, pins and DAC switch nodes left out."""
    names = [name for name in node_names(spice) if not PIN_NODE.match(name)]
    values = {}
    for start in range(0, len(names), 40):
        values |= printed(spice.ask([f"print {' '.join(f'v({name})' for name in names[start:start + 40])}"]))
    settings = [f".nodeset v({name})={values[f'v({name.lower()})']:.9g}" for name in names if f"v({name.lower()})" in values]
    if len(settings) < len(names) // 2:
        raise TrimError("the operating point printed too few node voltages")
    return "\n".join(settings)


# ---------------------------------------------------------------- power-up
def powerup_nodesets(folder, header, netlist, fast, log):
    """The node sets of the search state at the end of the power-up transient,
    as .nodeset lines. The transient stops before trim is released: the
    release stopped some samples on "timestep too small", and the hold points
    start from a converged operating point instead."""
    with open(os.path.join(folder, "powerup.sp"), "w") as handle:
        handle.write(STATIC_DECK.format(fast=fast, header=header, cells=standard_cells(netlist), netlist=netlist, root=ROOT,
                                        powerup=1, code=MID_CODE, nodesets=""))
    spice = Spice("powerup.sp", folder, log)
    try:
        lines = spice.ask([f"tran {POWERUP_STEP:g} {SEARCH_STATE:g}"])
        if broken := [line for line in lines if BROKEN.search(line) or FALLBACK.search(line)]:
            raise TrimError(f"the power-up transient failed: {broken[0].strip()}")
        names = node_names(spice)
        if not names:
            raise TrimError("the power-up transient listed no node voltages")
        values = {}
        for start in range(0, len(names), 40):
            group = names[start:start + 40]
            values |= printed(spice.ask(["let at = length(time) - 1", *(f"print {name}[at]" for name in group)]))
        if abs(values.get("xdut.xbias.fx[at]", 0) - values.get("xdut.xbias.fy[at]", 1)) > BALANCE:
            raise TrimError("the DAC reference's forcing loop is off balance at the end of the power-up transient")
        settings = [f"v({name})={values[name.lower() + '[at]']:.6g}" for name in names if name.lower() + "[at]" in values]
        if len(settings) < len(names) // 2:
            raise TrimError("the power-up transient printed too few node voltages")
    finally:
        spice.close()
    return "\n".join(f".nodeset {setting}" for setting in settings)


# ---------------------------------------------------------------- static search
def build_logic(folder):
    target = os.path.join(folder, "logic.vvp")
    sources = [os.path.join(ROOT, "bench", "jesca_trim_static_tb.sv"), os.path.join(ROOT, "rtl", "jesca_trim.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "jesca_trim_static_tb", "-o", target, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise TrimError(f"iverilog failed on the static trim testbench: {done.stderr.strip()}")
    return target


def search(stage, logic, fast, log):
    """The code and fail flag that the RTL ends on, with one operating point a
    new trial code and half-unit state."""
    answers = {}
    process = subprocess.Popen(["vvp", "-n", logic, f"+fast={fast}"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, bufsize=1)
    try:
        for line in process.stdout:
            log.write(line)
            words = line.split()
            if words[:1] == ["trial"]:
                trial = (int(words[1]), (int(words[2]), int(words[3])))
                if trial not in answers:
                    values = stage.point(trial[0], True, trial[1])
                    answers[trial] = int(values["v(cmp)"] > LOGIC_THRESHOLD)
                    log.write(f"code {trial[0]}, half units {trial[1][0]}{trial[1][1]}: out {values['v(out)']:.6f} V, "
                              f"cmp {values['v(cmp)']:.6f} V, level {answers[trial]}\n")
                process.stdin.write(f"{answers[trial]}\n")
                process.stdin.flush()
            elif words[:1] == ["done"]:
                code, halves, failed = int(words[1]), (int(words[2]), int(words[3])), int(words[4])
                if halves != HOLD_HALVES:
                    raise TrimError(f"the logic holds code {code} with half units {halves[0]}{halves[1]}, not 10")
                return code, failed, len(answers)
            elif words[:1] == ["error:"]:
                raise TrimError(f"static testbench: {line.strip()}")
        raise TrimError("the static testbench ended before done")
    finally:
        if process.poll() is None:
            process.kill()
        process.wait()


def residual(stage, code, temperature=None):
    values = stage.point(code, False, HOLD_HALVES, temperature=temperature)
    return values["v(out)"] - values["v(vcm)"]


def hold_transients(folder, header, netlist, fast, code, temperatures, log):
    """out - vcm with the code held, from the power-up transient at each
    temperature: the sample phase 15 us after trim is released."""
    with open(os.path.join(folder, "held.sp"), "w") as handle:
        handle.write(STATIC_DECK.format(fast=fast, header=header, cells=standard_cells(netlist), netlist=netlist, root=ROOT,
                                        powerup=1, code=code, nodesets=""))
    spice = Spice("held.sp", folder, log)
    found = []
    try:
        for temperature in temperatures:
            lines = spice.ask([f"option temp={temperature:g}", f"tran {POWERUP_STEP:g} {HOLD_STATE:g}", "let at = length(time) - 1",
                               *(f"print {probe[2:-1]}[at]" for probe in Stage.PROBES)])
            if broken := [line for line in lines if BROKEN.search(line) or FALLBACK.search(line)]:
                raise TrimError(f"the hold transient at code {code}, {temperature:g} C failed: {broken[0].strip()}")
            ran = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", "\n".join(lines))]
            if not ran or abs(ran[-1] - temperature) > 0.01:
                raise TrimError(f"the hold transient at code {code} ran at {ran[-1] if ran else 'no'} C, not {temperature:g} C")
            values = {name.replace("[at]", ""): value for name, value in printed(lines).items()}
            if missing := [probe for probe in Stage.PROBES if probe[2:-1] not in values]:
                raise TrimError(f"the hold transient at code {code} printed no {missing[0]}")
            if abs(values["xdut.xbias.fx"] - values["xdut.xbias.fy"]) > BALANCE:
                raise TrimError(f"the DAC reference's forcing loop is off balance in the hold transient at code {code}, {temperature:g} C")
            found.append(values["out"] - values["vcm"])
    finally:
        spice.close()
    return found


# ---------------------------------------------------------------- transient search
def transient_search(folder, header, netlist, fast, minutes):
    """The code that the co-simulated logic ends on in the full transient search."""
    work = os.path.join(folder, "search")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "deck.sp"), "w") as handle:
        handle.write(SEARCH_DECK.format(fast=fast, header=header, cells=standard_cells(netlist), netlist=netlist, root=ROOT))
    with open(os.path.join(work, "run.log"), "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise TrimError(f"the transient search did not end within {minutes} minutes") from None
    with open(os.path.join(work, "run.log"), errors="replace") as log:
        text = log.read()
    if done.returncode != 0 or (broken := [line for line in text.splitlines() if BROKEN.search(line)]):
        reason = broken[0].strip() if done.returncode == 0 else f"exit {done.returncode}"
        raise TrimError(f"the transient search failed ({reason}), see search/run.log")
    values = printed(text.splitlines())
    if not {"code_found", "halves_found", "done_flag", "fail_flag"} <= values.keys():
        raise TrimError("the transient search printed no code, see search/run.log")
    if values["done_flag"] < 0.5:
        raise TrimError("done never rose in the transient search, see search/run.log")
    if int(values["halves_found"]) != 2 * HOLD_HALVES[0] + HOLD_HALVES[1]:
        raise TrimError("the transient search ended with the half units not apart, see search/run.log")
    return int(values["code_found"]), int(values["fail_flag"])


# ---------------------------------------------------------------- main
def cpu_seconds():
    """CPU time of this script and of the child processes that have ended."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--fast", type=lambda text: int(float(text)), choices=[0, 1], default=os.environ.get("SIGNOFF_FAST"))
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--temperature", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", ""))
    parser.add_argument("--transient", choices=["first", "always", "never"], default="first",
                        help="when to run the full transient search beside the static one")
    parser.add_argument("--minutes", type=float, default=15, help="time limit of the transient search")
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist) or args.fast is None:
        print("trim.py: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_FAST must be set", file=sys.stderr)
        return 2

    # signoff numbers the samples of a row from 1 within each block of 10,000 seeds
    first_sample = args.seed.isdigit() and int(args.seed) % 10000 == 1
    timed = args.transient == "always" or args.transient == "first" and first_sample
    spice = None
    try:
        logic = build_logic(args.dir)
        with open(os.path.join(args.dir, "static.log"), "w") as log:
            search_state = powerup_nodesets(args.dir, args.header, args.netlist, args.fast, log)
            log.write(f"cpu after the power-up transient: {cpu_seconds():.1f} s\n")
            with open(os.path.join(args.dir, "search.sp"), "w") as handle:
                handle.write(STATIC_DECK.format(fast=args.fast, header=args.header, cells=standard_cells(args.netlist),
                                                netlist=args.netlist, root=ROOT, powerup=0, code=MID_CODE, nodesets=search_state))
            spice = Spice("search.sp", args.dir, log)
            spice.ask(SOLVER)
            stage = Stage(spice, args.supply, args.temperature)
            code, failed, trials = search(stage, logic, args.fast, log)
            log.write(f"cpu after the search: {cpu_seconds():.1f} s\n")
            stepped = stage.stepped
            stage = Stage(spice, args.supply, args.temperature, retry=False)
            temperatures = [args.temperature, COLD, HOT]
            try:
                # The first hold point is stepped from the search state in the
                # same process, and the others start from its solution.
                held = residual(stage, code)
                nodesets = solved_nodesets(spice)
                spice.close()
                stepped, stage = stepped + stage.stepped, None
                with open(os.path.join(args.dir, "hold.sp"), "w") as handle:
                    handle.write(STATIC_DECK.format(fast=args.fast, header=args.header, cells=standard_cells(args.netlist),
                                                    netlist=args.netlist, root=ROOT, powerup=0, code=code, nodesets=nodesets))
                spice = Spice("hold.sp", args.dir, log)
                spice.ask(SOLVER)
                stage = Stage(spice, args.supply, args.temperature, retry=False)
                cold, hot = [residual(stage, code, temperature) for temperature in temperatures[1:]]
                untrimmed = residual(stage, MID_CODE)
                hold_method = 0
            except TrimError as error:
                # With the former op-amp Newton, gmin and source stepping all
                # missed the fast range's sample-phase point, as in the dac
                # bench, so a code that finds no hold point is held in short
                # power-up transients instead.
                log.write(f"hold by transients: {error}\n")
                held, cold, hot = hold_transients(args.dir, args.header, args.netlist, args.fast, code, temperatures, log)
                untrimmed, = hold_transients(args.dir, args.header, args.netlist, args.fast, MID_CODE, temperatures[:1], log)
                hold_method = 1
            spice.close()
            stepped += stage.stepped if stage else 0
            log.write(f"cpu after the hold: {cpu_seconds():.1f} s\n")
        if timed:
            transient_code, transient_failed = transient_search(args.dir, args.header, args.netlist, args.fast, args.minutes)
            if (transient_code, transient_failed) != (code, failed):
                raise TrimError(f"the transient search ended on code {transient_code} (fail {transient_failed}), "
                                f"the static search on code {code} (fail {failed})")
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    finally:
        if spice is not None:
            spice.close()

    print(f"code_found = {code}")
    print(f"fail_flag = {failed}")
    print(f"trial_codes = {trials}")
    print(f"stepped_points = {stepped}")
    print(f"hold_by_transient = {hold_method}")
    if timed:
        print(f"transient_code = {transient_code}")
    print(f"residual_27_mv = {held * 1e3:.5f}")
    print(f"shift_cold_mv = {(cold - held) * 1e3:.5f}")
    print(f"shift_hot_mv = {(hot - held) * 1e3:.5f}")
    print(f"vos_trimmed_mv = {max(abs(held), abs(cold), abs(hot)) * 1e3:.5f}")
    print(f"vos_untrimmed_mv = {untrimmed * 1e3:.5f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
