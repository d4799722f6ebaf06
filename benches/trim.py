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
# Shunts tried in turn when an operating point fails. The first is the one the run set;
# a tenfold smaller one moves the output offset by well under 0.1 nA.
SHUNTS = (None, 1e11)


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


def solve(attempt, shunts=SHUNTS):
    """The first shunt for which attempt(shunt) converges; raises if none does."""
    for shunt in shunts:
        if attempt(shunt):
            return shunt
    raise RuntimeError(f"no operating point with any of the shunts {shunts}")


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


def choose(measure):
    """(code, offsets by code) from at most four calls of measure(code) -> offset in A."""
    offsets = {0: measure(0)}
    centre = predict(offsets[0])
    for code in (centre - 1, centre, centre + 1):
        if -FULL_SCALE <= code <= FULL_SCALE and code not in offsets:
            offsets[code] = measure(code)
    best = min(offsets, key=lambda code: (abs(offsets[code]), abs(code)))
    return best, offsets


class Ngspice:
    """ngspice as a shared library, so that one circuit, and one mismatch draw, serves every operating point."""

    def __init__(self, log, library="libngspice.so.0"):
        self.log, self.lines, self.errors = open(log, "w"), [], []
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

    def operating_point(self, usual, analysis="op"):
        """Solve the operating point, with a smaller shunt where the usual one fails to converge.

        A result that only ngspice's transient fallback reached counts as a failure, since it
        can leave nodes unsettled. A failed attempt's messages stay in the log.
        """
        def attempt(shunt):
            self.errors.clear()
            start = len(self.lines)
            self.command(f"option rshunt={shunt or usual:g}")
            self.spice.ngSpice_Command(analysis.encode())
            fallback = any(FALLBACK.search(line) for line in self.lines[start:])
            if self.errors or fallback:
                print(f"trim: no operating point with rshunt={shunt or usual:g}" + " (only the transient fallback)" * fallback)
                return False
            return True

        try:
            shunt = solve(attempt)
        finally:
            self.errors.clear()
            self.command(f"option rshunt={usual:g}")
        if shunt:
            print(f"trim: operating point solved with rshunt={shunt:g}")

    def value(self, name):
        """The last point of a real vector: the operating point, or the end of a sweep."""
        info = self.spice.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise RuntimeError(f"ngspice has no real vector {name}")
        return info.contents.v_realdata[info.contents.v_length - 1]


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


def deck_text(header, netlist, title="Sutiva offset trim", control=""):
    """The test board with the top cell written in, its leaves taken from the given netlist."""
    top = "\n".join(line for line in (ROOT / "spice/sutiva.spice").read_text().split("\n") if not line.lower().startswith(".include"))
    board = (ROOT / "benches/board.inc").read_text()
    board = board.replace(".include ../spice/sutiva.spice", top)
    board = re.sub(r"(?m)^\.param vdd=.*$", "", board)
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
    deck = folder / "trim.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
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

    def condition(temp, volts):
        spice.command(f"option temp={temp}")
        spice.command(f"alter vdd dc={volts}")
        spice.command(f"alter vbench dc={volts}")

    def measure(code, temp=CHOICE_TEMP):
        for pin, level in code_pins(code).items():
            spice.command(f"alter {'vtrim4' if pin == 'sign' else 'vtrim' + pin[3:]} dc={level * logic}")
        # Reach another temperature by a sweep from 27 C, each step starting from the last,
        # because single operating points at ss, -20 C failed to converge in a few samples.
        step = 1 if temp > CHOICE_TEMP else -1
        analysis = "op" if temp == CHOICE_TEMP else f"dc temp {CHOICE_TEMP} {temp} {step}"
        spice.operating_point(usual, analysis)
        offset = -spice.value("i(vmeter)")
        print(f"trim: code {code:+d} gives {offset * 1e9:.2f} nA at {temp:g} C")
        return offset

    # choose the code at 27 C and 3.3 V
    condition(CHOICE_TEMP, CHOICE_VDD)
    untrimmed = measure(0)

    # show that a reset keeps the sample
    spice.command("reset")
    condition(CHOICE_TEMP, CHOICE_VDD)
    repeat = measure(0)
    if abs(repeat - untrimmed) > REPEAT_LIMIT:
        print(f"trim: code 0 gave {untrimmed * 1e9:.3f} nA and {repeat * 1e9:.3f} nA across a reset, so the sample was redrawn")
        return 1

    code, offsets = choose(lambda code: repeat if code == 0 else measure(code))

    # measure at the row's temperature and supply
    condition(CHOICE_TEMP, supply)
    final = measure(code, temperature)
    print(f"trim_code = {code}")
    print(f"choice_points = {len(offsets) + 1}")
    print(f"offset_untrimmed_na = {magnitude_na(untrimmed):.4f}")
    print(f"offset_code0_na = {signed_na(untrimmed):.4f}")
    print(f"offset_na = {magnitude_na(final):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
