#!/usr/bin/env python3
"""Offset trim of one mismatch sample"""

import ctypes
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LSB = 40e-9
FULL_SCALE = 15
REPEAT_LIMIT = 1e-9
CHOICE_TEMP = 27.0
CHOICE_VDD = 3.3
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|could not find", re.I)
FALLBACK = re.compile(r"transient op", re.I)
GMIN = re.compile(r"starting \w+ gmin stepping", re.I)
# Shunts tried in turn when an operating point fails. The first is the one the run set;
# a tenfold smaller one moves the output offset by well under 0.1 nA.
SHUNTS = (None, 1e11)
SUPPLY_STEP = 0.05
BENCH_SUPPLY = "vbench bench 0 {vdd}"
INNER_NODE = re.compile(r"[#(]")
# node pairs of a level shifter's latch that trade places when its input flips
SHIFTER_PAIRS = (("lat", "latb"), ("a_mid", "ab_mid"))
INCLUDE = re.compile(r"""\s*\.include\s+['"]?([^'"\s]+)""", re.I)
SUBCIRCUIT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
START = ROOT / "benches/trim_start.txt"
START_CODES = (0, 8)


def code_pins(code):
    """Levels of trim4 (sign) and trim3..trim0 for a signed code; positive codes sink from in."""
    if not -FULL_SCALE <= code <= FULL_SCALE or code != int(code):
        raise ValueError(f"trim code {code} is outside -{FULL_SCALE}..{FULL_SCALE}")
    magnitude = abs(int(code))
    return {"sign": int(code > 0), **{f"mag{bit}": (magnitude >> bit) & 1 for bit in range(4)}}


def predict(offset):
    """The code that cancels an offset, taken as a photocurrent (positive: the output falls)."""
    if not math.isfinite(offset):
        raise ValueError(f"offset {offset} is not a number")
    return max(-FULL_SCALE, min(FULL_SCALE, -round(offset / LSB)))


def solve(attempt, ways):
    """The first way (an analysis and its shunt) for which attempt(way) converges; raises if none does."""
    for way in ways:
        if attempt(way):
            return way
    raise RuntimeError(f"no operating point in any of the ways {ways}")


def ways_to(temp, volts=CHOICE_VDD):
    """Analyses that reach the operating point at temp and volts from the node sets of a 27 C, 3.3 V solution.

    The cheapest comes first, each with the run's shunt before the smaller one. A step of the supply
    defeats a single operating point from those node sets, while a step of temperature does not, so the
    direct way takes the temperature at 3.3 V and sweeps the supply from there. A sweep of temperature
    from 27 C at the final supply, each step starting from the last, follows, because single operating
    points at ss, -20 C failed to converge in a few samples.
    """
    if volts == CHOICE_VDD:
        direct = "op"
    else:
        direct = f"dc vdd {CHOICE_VDD} {volts} {SUPPLY_STEP if volts > CHOICE_VDD else -SUPPLY_STEP}"
    if temp == CHOICE_TEMP:
        return [(direct, shunt) for shunt in SHUNTS]
    sweep = f"dc temp {CHOICE_TEMP} {temp} {1 if temp > CHOICE_TEMP else -1}"
    return [(direct, None)] + [(sweep, shunt) for shunt in SHUNTS]


def nodeset_lines(voltages):
    """.nodeset lines for the node voltages of a solution, leaving out device-internal nodes and branch currents."""
    lines = []
    for name, value in voltages.items():
        if INNER_NODE.search(name):
            continue
        if not math.isfinite(value):
            raise ValueError(f"node {name} has no finite voltage ({value})")
        lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise ValueError("the solution holds no node voltages")
    return "\n".join(lines)


def pin_nodes(pin):
    """The bench pin, the level shifter and the shifter's output pair of a trim pin."""
    index = "4" if pin == "sign" else pin[3:]
    return f"trim{index}", f"xdut.xchannel.xls_t{index}", (f"xdut.xchannel.{pin}_h", f"xdut.xchannel.{pin}_hb")


def flipped(voltages, old_code, new_code, logic):
    """Node voltages of a solution at old_code with the level shifters of every differing bit flipped.

    A pair of nodes that the netlist does not hold (an extracted shifter may name its latch otherwise)
    is left out of the flip, since node sets only start the operating point.
    """
    old_pins, new_pins = code_pins(old_code), code_pins(new_code)
    result = dict(voltages)
    for pin, level in new_pins.items():
        if level == old_pins[pin]:
            continue
        bench_pin, shifter, outputs = pin_nodes(pin)
        for first, second in [(f"{shifter}.{a}", f"{shifter}.{b}") for a, b in SHIFTER_PAIRS] + [outputs]:
            if first in voltages and second in voltages:
                result[first], result[second] = voltages[second], voltages[first]
        for node, value in ((bench_pin, level * logic), (f"{bench_pin}_drive", level * logic), (f"{shifter}.ab", (1 - level) * logic)):
            if node in voltages:
                result[node] = value
    return result


def read_start(path):
    """Start points by code, {code: {node: volts}}, from a file of 'code node volts' lines."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no start points; make trim-start writes them")
    points = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            code, node, volts = int(fields[0]), fields[1], float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: expected 'code node volts', read '{line}'") from None
        if len(fields) != 3 or not math.isfinite(volts):
            raise ValueError(f"{path}:{number}: expected 'code node volts', read '{line}'")
        points.setdefault(code, {})[node] = volts
    missing = [code for code in START_CODES if code not in points]
    if missing:
        raise ValueError(f"{path}: no start point for codes {missing}")
    return points


def used_gmin(lines):
    """Whether ngspice's log lines show an operating point that went to gmin stepping."""
    return any(GMIN.search(line) for line in lines)


def magnitude_na(offset):
    """An offset as the figure prints it: its magnitude in nA, taken before any worst case is picked."""
    if not math.isfinite(offset):
        raise ValueError(f"offset {offset} is not a number")
    return abs(offset) * 1e9


def signed_na(offset):
    """An offset in nA with its sign kept, for the spread over mismatch samples."""
    if not math.isfinite(offset):
        raise ValueError(f"offset {offset} is not a number")
    return offset * 1e9


def candidates(offset):
    """The codes measured after code 0: the code predicted from its offset and the neighbours within range."""
    centre = predict(offset)
    return [code for code in (centre - 1, centre, centre + 1) if -FULL_SCALE <= code <= FULL_SCALE and code != 0]


def choose(measure):
    """(code, offsets by code) from at most four calls of measure(code) -> offset in A."""
    offsets = {0: measure(0)}
    for code in candidates(offsets[0]):
        offsets[code] = measure(code)
    best = min(offsets, key=lambda code: (abs(offsets[code]), abs(code)))
    return best, offsets


class Ngspice:
    """ngspice as a shared library, so that one circuit, and one mismatch draw, serves every operating point."""

    def __init__(self, log, library="libngspice.so.0"):
        self.log, self.lines, self.errors = open(log, "w"), [], []
        self.gmin_points = 0
        self.spice = ctypes.CDLL(library)
        self._print = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)(self._on_print)
        self._status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)(lambda *_: 0)
        self._exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)(self._on_exit)
        self._running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)(lambda *_: 0)
        self.spice.ngSpice_Init(self._print, self._status, self._exit, None, None, self._running, None)
        self.spice.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

    def _on_print(self, text, identity, user):
        line = text.decode(errors="replace").split(" ", 1)[-1]
        self.log.write(line + "\n")
        self.log.flush()
        self.lines.append(line)
        if ERROR.search(line):
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, identity, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        if self.spice.ngSpice_Command(text.encode()) != 0 or self.errors:
            for line in self.errors:
                print(line)
            raise RuntimeError(f"ngspice failed at '{text}': {self.errors[:2]}")

    def operating_point(self, usual, ways):
        """Solve the operating point in the first of the ways (analysis, shunt) that converges.

        A result that only ngspice's transient fallback reached counts as a failure, since it
        can leave nodes unsettled. A failed attempt's messages stay in the log.
        """
        def attempt(way):
            analysis, shunt = way
            self.errors.clear()
            start = len(self.lines)
            self.command(f"option rshunt={shunt or usual:g}")
            self.spice.ngSpice_Command(analysis.encode())
            fallback = any(FALLBACK.search(line) for line in self.lines[start:])
            if self.errors or fallback:
                print(f"trim: no operating point by '{analysis}' with rshunt={shunt or usual:g}" + " (only the transient fallback)" * fallback)
                return False
            return True

        first = len(self.lines)
        try:
            analysis, shunt = solve(attempt, ways)
        finally:
            self.gmin_points += used_gmin(self.lines[first:])
            self.errors.clear()
            self.command(f"option rshunt={usual:g}")
        if (analysis, shunt) != ways[0]:
            print(f"trim: operating point solved by '{analysis}' with rshunt={shunt or usual:g}")

    def voltages(self):
        """Every vector of the current plot by name, as its last point."""
        self.spice.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.spice.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        names = self.spice.ngSpice_AllVecs(self.spice.ngSpice_CurPlot())
        found, index = {}, 0
        while names[index]:
            name = names[index].decode()
            found[name] = self.value(name)
            index += 1
        return found

    def value(self, name):
        """The last point of a real vector: the operating point, or the end of a sweep."""
        info = self.spice.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise RuntimeError(f"ngspice has no real vector {name}")
        return info.contents.v_realdata[info.contents.v_length - 1]


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


def written_in(path, defined):
    """A file with its includes written in, less those of cells that the netlist defines."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        other = Path(path).parent / match[1]
        if not other.is_file():
            raise FileNotFoundError(f"{path}: '{line}' names no file")
        subcircuits = {name.lower() for name in SUBCIRCUIT.findall(other.read_text())}
        if not subcircuits & defined:
            lines.append(written_in(other, defined))
    return "\n".join(lines)


def deck_text(header, netlist, title="Sutiva offset trim", control=""):
    """The test board with the top cell written in, its leaves taken from the given netlist."""
    defined = {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}
    board = written_in(ROOT / "benches/board.inc", defined)
    board = re.sub(r"(?m)^\.param vdd=.*$", "", board)
    # Let the iref mirror's supply follow vdd through a sweep of the supply.
    if BENCH_SUPPLY not in board:
        raise ValueError(f"the test board has no line '{BENCH_SUPPLY}'")
    board = board.replace(BENCH_SUPPLY, "ebench bench 0 vdd 0 1")
    parts = [board, (ROOT / "benches/power_pins.inc").read_text(), (ROOT / "benches/trim_pins.inc").read_text()]
    return f"{title}\n" + "\n".join(parts) + f'\n.include "{header}"\n.include "{netlist}"\n{control}\n.end\n'


def start_up_commands():
    """The lines of the ngspice start-up file that the run would use."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder or not (Path(folder) / ".spiceinit").is_file():
        raise FileNotFoundError("SPICE_USERINIT_DIR holds no .spiceinit, so the kit's OSDI models can't be loaded")
    lines = (Path(folder) / ".spiceinit").read_text().split("\n")
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature, supply = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    logic = float(os.environ["SIGNOFF_VDDL"])
    starts = read_start(START)
    first_start = nodeset_lines(starts[0])
    deck = folder / "trim.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], control=first_start))
    print(f"trim: sample {os.environ.get('SIGNOFF_SEED', '')} at {os.environ.get('SIGNOFF_CORNER', '')}, final {temperature:g} C {supply:g} V")

    shunt = re.search(r"rshunt=(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
    if not shunt:
        raise ValueError("the run's header sets no rshunt, so the usual shunt is unknown")
    usual = float(shunt[1])
    spice = Ngspice(folder / "ngspice.log")
    # The shared library skips the start-up file, so its commands (OSDI models, one thread) are run here.
    for line in start_up_commands():
        spice.command(line)
    spice.command(f"source {deck}")

    # Start each operating point from node sets: those of the same code's solution at 27 C and 3.3 V
    # if it was measured, else of the latest solution of the same sign, else of code 0's solution
    # for a sourcing code and of the committed start point of code +8 for a sinking one, whose mirror
    # carries no current at code 0. The first comes from the committed start point of code 0. The
    # level shifters of the bits that differ are flipped in the node sets, since a latch started in
    # its old state sends the operating point into gmin stepping. Node sets only start the
    # operating point, so a stale start point costs time and changes no result.
    solved, loaded = {}, {"node sets": None}

    def guide(code):
        kind = (code > 0) - (code < 0)
        same_sign = [known for known in solved if (known > 0) - (known < 0) == kind]
        if code in solved:
            base, values = code, solved[code]
        elif same_sign:
            base, values = same_sign[-1], solved[same_sign[-1]]
        elif kind > 0:
            base, values = START_CODES[1], starts[START_CODES[1]]
        else:
            base, values = (0, solved[0]) if 0 in solved else (0, starts[0])
        lines = nodeset_lines(flipped(values, base, code, logic))
        if lines != loaded["node sets"]:
            path = folder / f"trim_{('sourcing', 'idle', 'sinking')[kind + 1]}.sp"
            path.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], control=lines))
            spice.command(f"source {path}")
            loaded["node sets"] = lines

    def measure(code, temp=CHOICE_TEMP, volts=CHOICE_VDD):
        guide(code)
        for pin, level in code_pins(code).items():
            spice.command(f"alter {'vtrim4' if pin == 'sign' else 'vtrim' + pin[3:]} dc={level * logic}")
        spice.command(f"option temp={temp}")
        spice.command(f"alter vdd dc={volts}")
        spice.operating_point(usual, ways_to(temp, volts))
        if abs(spice.value("vdd") - volts) > 1e-6:
            raise RuntimeError(f"the operating point ended at vdd = {spice.value('vdd'):g} V, not {volts:g} V")
        offset = -spice.value("i(vmeter)")
        print(f"trim: code {code:+d} gives {offset * 1e9:.2f} nA at {temp:g} C {volts:g} V")
        if (temp, volts) == (CHOICE_TEMP, CHOICE_VDD):
            solved.pop(code, None)
            solved[code] = spice.voltages()
        return offset

    # measure code 0 at 27 C and 3.3 V
    loaded["node sets"] = first_start
    untrimmed = measure(0)

    # show that reloading the deck with its node sets keeps the sample
    repeat = measure(0)
    if abs(repeat - untrimmed) > REPEAT_LIMIT:
        print(f"trim: code 0 gave {untrimmed * 1e9:.3f} nA and {repeat * 1e9:.3f} nA across a reload, so the sample was redrawn")
        print(f"gmin_points = {spice.gmin_points}")
        return 1

    # choose the code at 27 C and 3.3 V
    code, offsets = choose(lambda code: repeat if code == 0 else measure(code))

    # measure at the row's temperature and supply
    final = measure(code, temperature, supply)
    print(f"trim_code = {code}")
    print(f"choice_points = {len(offsets) + 1}")
    print(f"gmin_points = {spice.gmin_points}")
    print(f"offset_untrimmed_na = {magnitude_na(untrimmed):.4f}")
    print(f"offset_code0_na = {signed_na(untrimmed):.4f}")
    print(f"offset_na = {magnitude_na(final):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
