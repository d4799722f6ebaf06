#!/usr/bin/env python3
"""Channel model fitted to its blocks at the run's corner"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
import sutiva_model as model  # noqa: E402
import trim  # noqa: E402

PHOTOCURRENT = 1e-6
PHOTODIODE = 2e-12
# frequencies at which the port capacitances and gm12 are read
CAPACITANCE_HZ = 1e6
GM_HZ = 10e3
# A1 is fitted up to this many times its unity-gain frequency, past the channel's bandwidth
A1_FIT_BAND = 12
NOISE_HZ = 100e3
THD_HZ = 100e3
THD_AMPLITUDE = 1e-6
# ambient light in uA at the ambient loop's two levels, as the loop testbench runs them
AMBIENT = (0, 10)
# The source's pole and the sense's load at out are read near the loop's crossover, the OTA
# is fitted across it, and the hold node splits into its parts past the zero of Rz and Ch.
LOOP_HZ = 1e6
OTA_FIT_HZ = (0.3e6, 3e6)
HOLD_HZ = 10 ** 6.5
ACQUIRE_STEP = 5e-6
ACQUIRE_TOLERANCE = 40e-9
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|could not find", re.I | re.M)

# The blocks take the DC level of each gate line through a slow filter and a noiseless buffer,
# so that their noise runs leave out the lines' noise, which the bias run adds once for the
# whole channel.
SUPPLIES = """
.param anb=0 apb=0 apc=0
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 0
ven en 0 {vdd}
ibench mirror 0 1u
xref_diode mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u
xref_out iref mirror vdd vdd sg13_hv_pmos w=2u l=4u
xbias vdd 0 vddl iref pd en nbias_line pbias_line pcas_line force bias
rnbias nbias_line nbias_held 1e9 noisy=0
cnbias nbias_held 0 1
enbias nbias_quiet 0 nbias_held 0 1
vnbias nbias nbias_quiet dc 0 ac {anb}
rpbias pbias_line pbias_held 1e9 noisy=0
cpbias pbias_held 0 1
epbias pbias_quiet 0 pbias_held 0 1
vpbias pbias pbias_quiet dc 0 ac {apb}
rpcas pcas_line pcas_held 1e9 noisy=0
cpcas pcas_held 0 1
epcas pcas_quiet 0 pcas_held 0 1
vpcas pcas pcas_quiet dc 0 ac {apc}
"""
LINES = {"nbias": "anb", "pbias": "apb", "pcas": "apc"}
SWEEP = "dec 20 1k 1g"
NOISE_SWEEP = "dec 10 100 10meg"


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames; complex vectors come as pairs."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path.name} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path.name} has a line that is not numbers: {error}") from None
    if data.shape[1] != len(names):
        raise ValueError(f"{path.name} has {data.shape[1]} columns under {len(names)} names")
    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def figures(log, names):
    """Values printed as 'name = number' in an ngspice log, for each name asked."""
    found = {}
    for name in names:
        match = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise ValueError(f"the log holds no value of {name}")
        found[name] = float(match[-1])
    return found


def wire_loads(path=ROOT / "spice/wire_loads.spice"):
    """Wire loads between blocks, by net, from the parameters that the top cell's loads take."""
    loads = {}
    for line in Path(path).read_text().split("\n"):
        if not re.match(r"\s*\.param\s+wire_", line, re.I):
            continue
        match = re.match(r"\s*\.param\s+wire_(\w+)\s*=\s*(\d+(?:\.\d*)?)f\s*$", line, re.I)
        if not match:
            raise ValueError(f"{path}: expected '.param wire_NET=VALUEf', read '{line}'")
        loads[match[1]] = float(match[2]) * 1e-15
    for net in ("in", "ins", "d", "n", "out"):
        if net not in loads:
            raise ValueError(f"{path} gives no wire load on {net}")
    return loads


class Runner:
    """ngspice in batch mode on decks written into the run folder."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist

    def block(self, name, body, control):
        text = (f"Sutiva model: {name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                f"{SUPPLIES}\n{body}\n.control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
        return self.run(name, text)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        print(f"model: simulating {name}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or ERROR.search(log):
            raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
        return log

    def table(self, name):
        return read_wrdata(self.folder / name)


def channel_runs(runner):
    """Operating point, DC curve and transimpedance of the whole channel, at code 0."""
    control = f"""
.control
set wr_singlescale
set wr_vecnames
alter ipd dc = {PHOTOCURRENT}
op
let level_d = v(xdut.d)
let level_n = v(xdut.n)
echo "level_d = $&level_d"
echo "level_n = $&level_n"
dc ipd 0 2u 0.05u
wrdata channel_dc v(out) i(vmeter) v(vload)
alter ipd dc = {PHOTOCURRENT}
ac dec 40 1k 1g
wrdata channel_ac v(out)
.endc
.param pdac=1 cpd={PHOTODIODE}"""
    log = runner.run("channel", trim.deck_text(runner.header, runner.netlist, "Sutiva model: whole channel", control))
    levels = figures(log, ["level_d", "level_n"])
    curve = runner.table("channel_dc")
    current = np.real(curve[next(iter(curve))])
    output, load = curve["v(out)"], curve["i(vmeter)"]
    ac = runner.table("channel_ac")
    return levels, current, output, load, ac


def dc_parameters(current, output, load):
    """Current gain, load resistance and the offset at code 0 from the DC curve."""
    if current.size < 5 or abs(current[0]) > 1e-12:
        raise ValueError("the DC curve must start at zero photocurrent")
    gain = -np.polyfit(current, load, 1)[0]
    rload = np.polyfit(load, output, 1)[0]
    # offset taken as a photocurrent: positive when it makes the output fall
    offset = -load[0] / gain
    if not (0.5 < gain < 1.5 and 1e4 < rload < 1e6):
        raise ValueError(f"current gain {gain:g} or load {rload:g} Ohm is far from the design")
    return gain, rload, offset


def dac_runs(runner, vdd):
    """Current that the DAC sinks from in at each code, and its capacitance at code 0."""
    pins = "s sb m3 m3b m2 m2b m1 m1b m0 m0b"
    sources = "\n".join(f"v{pin} {pin} 0 0" for pin in pins.split())
    lines = []
    for code in range(-model.TRIM_FULL_SCALE, model.TRIM_FULL_SCALE + 1):
        levels = trim.code_pins(code)
        settings = {"s": levels["sign"], "sb": 1 - levels["sign"]}
        for bit in range(4):
            settings[f"m{bit}"] = levels[f"mag{bit}"]
            settings[f"m{bit}b"] = 1 - levels[f"mag{bit}"]
        lines += [f"alter v{pin} dc = {level * vdd:g}" for pin, level in settings.items()]
        lines += ["op", "let sink = -i(vin)", f'echo "dac_{code + 15} = $&sink"']
    body = f"vin in 0 dc 1.0 ac 1\n{sources}\nxdac vdd 0 in {pins} nbias pbias pd en trim_dac"
    control = "\n".join(lines) + f"\n{_code_zero(vdd)}\nac lin 1 {CAPACITANCE_HZ:.0f} {CAPACITANCE_HZ:.0f}\nlet admittance = -i(vin)\nwrdata dac_ac admittance"
    log = runner.block("trim_dac", body, control)
    found = figures(log, [f"dac_{index}" for index in range(31)])
    sink = {index - 15: value for index, value in ((int(name[4:]), value) for name, value in found.items())}
    admittance = runner.table("dac_ac")["admittance"][0]
    return sink, model.capacitance(CAPACITANCE_HZ, admittance)


def _code_zero(vdd):
    return "\n".join(f"alter v{pin} dc = {level:g}" for pin, level in
                     {"s": 0, "sb": vdd, "m3": 0, "m3b": vdd, "m2": 0, "m2b": vdd, "m1": 0, "m1b": vdd,
                      "m0": 0, "m0b": vdd}.items())


def line_runs(lines, output):
    """ngspice lines giving the output's response to each gate line at 1 kHz."""
    control = []
    for line in lines:
        control += [f"alterparam {LINES[line]} = 1", "reset", "ac lin 1 1000 1000", f"let response_{line} = {output}",
                    f"wrdata line_{line} response_{line}", f"alterparam {LINES[line]} = 0"]
    return control


def line_sensitivity(runner, lines, reference):
    """Each line's effect at the output as an equivalent photocurrent, in A/V."""
    return {line: (runner.table(f"line_{line}")[f"response_{line}"][0] / reference).real for line in lines}


def input_runs(runner, level_d):
    """gm12, A1(f) and the port capacitances of the input stage, then its noise with and without 2 pF."""
    # The inductor closes A1's loop at DC only, so the AC sources at in and ins drive it open.
    body = f"""
.param ain=0 ains=0 ad=0
vref_source vref_source 0 1.0
rref vref_source vref 50
ipd in vref dc {PHOTOCURRENT}
rshunt in vref 100meg
lloop in ins 1e9
cdrive_in in in_drive 1
vdrive_in in_drive 0 dc 0 ac {{ain}}
cdrive_ins ins ins_drive 1
vdrive_ins ins_drive 0 dc 0 ac {{ains}}
vdmeter d d_source 0
vd d_source 0 dc {level_d:.6g} ac {{ad}}
xdut vdd 0 in ins vref d nbias pbias pd en input_stage"""
    runs = []
    for name, param in (("source", "ain"), ("sense", "ains"), ("drain", "ad")):
        runs += [f"alterparam {param} = 1", "reset", "ac dec 20 0.1 1g",
                 "let drain = i(vdmeter)", "let source = -i(vdrive_in)", "let sense = -i(vdrive_ins)",
                 f"wrdata input_{name} drain source sense", f"alterparam {param} = 0"]
    runner.block("input_stage_open", body, "\n".join(runs))
    source, sense, drain = (runner.table(f"input_{name}") for name in ("source", "sense", "drain"))
    frequency = np.real(source["frequency"])

    # gm12 where the transfer from in is flat; A1 such that gm12 (1 + A1) is the drain current
    # that in and ins move together, as they do in the channel
    transfer = source["drain"][np.searchsorted(frequency, GM_HZ)]
    gm12 = transfer.real
    if gm12 <= 0 or abs(transfer.imag) > 0.05 * gm12:
        raise ValueError(f"M12's source transconductance reads {transfer:.4g} S, not a positive real value")
    a1 = (source["drain"] + sense["drain"]) / gm12 - 1

    # what enters in but does not reach d charges the capacitance at in
    at = lambda values: np.interp(math.log10(CAPACITANCE_HZ), np.log10(frequency), np.imag(values))
    omega = 2 * math.pi * CAPACITANCE_HZ
    c_in_port = at(source["source"] - source["drain"]) / omega
    c_ins_port = at(sense["sense"]) / omega
    c_d_port = -at(drain["drain"]) / omega

    # noise and line effects with A1's loop closed
    closed = f"""
.param cpd=0 aph=0
vref_source vref_source 0 1.0
rref vref_source vref 50
ipd in vref dc {PHOTOCURRENT} ac {{aph}}
cpd in vref {{cpd}}
rshunt in vref 100meg
vloop ins in 0
vdmeter d d_source 0
vd d_source 0 {level_d:.6g}
hsense sense 0 vdmeter 1
xdut vdd 0 in ins vref d nbias pbias pd en input_stage"""
    control = ["alterparam aph = 1", "reset", "ac lin 1 1000 1000", "let photo = i(vdmeter)", "wrdata input_photo photo",
               "alterparam aph = 0"] + line_runs(("nbias", "pbias"), "i(vdmeter)") + ["alterparam aph = 1"]
    for label, value in (("0", 0), ("2", PHOTODIODE)):
        control += [f"alterparam cpd = {value:g}", "reset", f"noise v(sense) ipd {NOISE_SWEEP}", "setplot previous",
                    f"wrdata input_noise_{label} inoise_spectrum", "destroy all"]
    runner.block("input_stage_noise", closed, "\n".join(control))
    lines = line_sensitivity(runner, ("nbias", "pbias"), runner.table("input_photo")["photo"][0])
    quiet, loaded = runner.table("input_noise_0"), runner.table("input_noise_2")
    return {"gm12": gm12, "frequency": frequency, "a1": a1, "c_in_port": c_in_port, "c_ins_port": c_ins_port,
            "c_d_port": c_d_port, "lines": lines, "noise_frequency": quiet["frequency"],
            "noise_quiet": quiet["inoise_spectrum"], "noise_loaded": loaded["inoise_spectrum"]}


def follower_p_runs(runner, level_n, c_d):
    """Input resistance and current transfer at d, output capacitance at n, and noise of follower_p."""
    body = f"""
.param ain=0 an=0
i12 d 0 dc {5e-6 + PHOTOCURRENT:g} ac {{ain}}
cd_outside d 0 {c_d:.6g}
vnmeter n n_source 0
vn n_source 0 dc {level_n:.6g} ac {{an}}
hsense sense 0 vnmeter 1
xdut vdd 0 d n nbias pbias pd en follower_p"""
    control = ["alterparam ain = 1", "reset", f"ac {SWEEP}",
               "let impedance = -v(d)", "let transfer = -i(vnmeter)", "wrdata follower_p_in impedance transfer",
               "alterparam ain = 0", "alterparam an = 1", "reset", f"ac lin 1 {CAPACITANCE_HZ:.0f} {CAPACITANCE_HZ:.0f}",
               "let admittance = -i(vnmeter)", "wrdata follower_p_out admittance", "alterparam an = 0"]
    control += line_runs(("nbias", "pbias"), "-i(vnmeter)")
    control += ["alterparam ain = 1", "reset", f"noise v(sense) i12 {NOISE_SWEEP}", "setplot previous",
                "wrdata follower_p_noise inoise_spectrum"]
    runner.block("follower_p", body, "\n".join(control))
    into = runner.table("follower_p_in")
    rd = into["impedance"][0].real
    pole = model.bandwidth(np.real(into["frequency"]), into["transfer"])
    admittance = runner.table("follower_p_out")["admittance"][0]
    lines = line_sensitivity(runner, ("nbias", "pbias"), into["transfer"][0])
    noise = runner.table("follower_p_noise")
    return {"rd": rd, "cd": 1 / (2 * math.pi * rd * pole), "c_n_port": model.capacitance(CAPACITANCE_HZ, admittance),
            "lines": lines, "noise_frequency": noise["frequency"], "noise": noise["inoise_spectrum"]}


def follower_n_runs(runner, c_n, c_out_wire, rload):
    """Input resistance and current transfer at n, the load pole at out, and the noise of follower_n."""
    load = """
vmeter out load 0
xrload load vload 0 rhigh w=0.5u l=30.8u
xcload load vload cap_cmim w=8.15u l=8.15u"""
    common = f"""
.param ain=0 aout=0
ifp 0 n dc {5e-6 - PHOTOCURRENT:g} ac {{ain}}
iout 0 out dc 0 ac {{aout}}
cn_outside n 0 {c_n:.6g}
cout_wire out 0 {c_out_wire:.6g}
vpd_out pd_out 0 0
ven_out en_out 0 {{vdd}}
vload_source vload_source 0 1.6
rload_source vload_source vload 50
xdut vdd 0 n out nbias pbias pcas pd pd_out en_out follower_n"""
    control = ["alterparam ain = 1", "reset", f"ac {SWEEP}",
               "let impedance = v(n)", "let transfer = v(out)", "wrdata follower_n_in impedance transfer",
               "alterparam ain = 0", "alterparam aout = 1", "reset", f"ac {SWEEP}",
               "let impedance = v(out)", "wrdata follower_n_out impedance", "alterparam aout = 0"]
    control += line_runs(("nbias", "pbias", "pcas"), "v(out)")
    runner.block("follower_n", common + load, "\n".join(control))
    into, out = runner.table("follower_n_in"), runner.table("follower_n_out")
    frequency = np.real(into["frequency"])
    rn = abs(into["impedance"][0])
    rout = out["impedance"][0].real
    pole_out = model.bandwidth(frequency, out["impedance"])
    pole_n = model.bandwidth(frequency, into["transfer"] / out["impedance"])
    # ifp stands for the current follower_p delivers, which falls as the photocurrent rises
    lines = line_sensitivity(runner, ("nbias", "pbias", "pcas"), -into["transfer"][0])

    # noise with a noiseless load of the measured value, so that the load's own noise is left to the model
    quiet = f"""
vmeter out load 0
rload_quiet load vload {rload:.6g} noisy=0
xcload load vload cap_cmim w=8.15u l=8.15u"""
    runner.block("follower_n_noise", common + quiet,
                 f"alterparam ain = 1\nreset\nnoise v(out) ifp {NOISE_SWEEP}\nsetplot previous\nwrdata follower_n_noise inoise_spectrum")
    noise = runner.table("follower_n_noise")
    return {"rn": rn, "cn": 1 / (2 * math.pi * rn * pole_n), "rout": rout, "cout": 1 / (2 * math.pi * rout * pole_out),
            "lines": lines, "noise_frequency": noise["frequency"], "noise": noise["inoise_spectrum"]}


def line_noise(runner, gains):
    """Noise of the bias cell's gate lines, summed with each line's effect on the channel, as a photocurrent."""
    body = ("\n".join(line for line in SUPPLIES.split("\n") if not line.startswith(("e", "v", "r", "c")) or line.startswith(("vvdd", "vpd", "ven")))
            .replace("ibench mirror 0 1u", "ibench mirror 0 dc 1u ac 1")
            .replace("nbias_line pbias_line pcas_line", "nbias pbias pcas"))
    body += "\nbsum sum 0 v = " + " + ".join(f"({gain:.6g}) * v({line})" for line, gain in gains.items())
    runner.run("gate_lines", f"Sutiva model: gate lines\n.include \"{runner.header}\"\n.include \"{runner.netlist}\"\n{body}\n"
                             f".control\nset wr_singlescale\nset wr_vecnames\nnoise v(sum) ibench {NOISE_SWEEP}\n"
                             "setplot previous\nwrdata gate_lines onoise_spectrum\n.endc\n.end\n")
    return runner.table("gate_lines")


def reading(frequency, values, hz):
    """(frequency, value) at the point of a logarithmic sweep that lies at hz."""
    frequency = np.real(np.asarray(frequency))
    index = int(np.argmin(np.abs(np.log(frequency / hz))))
    if abs(frequency[index] / hz - 1) > 0.02:
        raise ValueError(f"the sweep has no point at {hz:g} Hz, the nearest is {frequency[index]:g} Hz")
    return frequency[index], np.asarray(values)[index]


def transconductance(value, name):
    """The real part of a transconductance read where it must be flat and positive."""
    if value.real <= 0 or abs(value.imag) > 0.05 * value.real:
        raise ValueError(f"{name} reads {value:.4g} S, not a positive real value")
    return value.real


def slew_current(currents):
    """The OTA's full output current from a sweep across its input, the smaller of its two signs."""
    currents = np.real(np.asarray(currents))
    if currents.size < 3 or not np.all(np.isfinite(currents)):
        raise ValueError("the OTA's sweep holds too few points or no numbers")
    source, sink = currents.max(), -currents.min()
    if source <= 0 or sink <= 0:
        raise ValueError(f"the OTA's output runs from {-sink:.4g} to {source:.4g} A, not through zero")
    return min(source, sink)


def ambient_runs(runner, vdd):
    """Held levels, and the hold node, source and OTA of ambient_loop while tracking, at each ambient level."""
    body = """
.param ahold=0 aout=0 hold_at=2.5
vin in 0 1.0
vout out 0 dc 1.6 ac {aout}
vvload vload 0 1.6
vhold hold 0 dc {hold_at} ac {ahold}
xdut vdd 0 in out vload hold nbias pbias en en en en ambient_loop"""
    # levels of the held gate where the source carries the pedestal and the ambient current
    control = [f"dc vhold 0.8 {vdd - 0.3:.3f} 2m", "set sweep = $curplot"]
    for ambient in AMBIENT:
        control += ["setplot $sweep", f"meas dc held_{ambient} when i(vin)={ambient}u",
                    f"alterparam hold_at = $&held_{ambient}",
                    "alterparam ahold = 1", "reset", "ac dec 10 10 10meg",
                    "let admittance = -i(vhold)", "let source = -i(vin)",
                    f"wrdata ambient_hold_{ambient} admittance source", "alterparam ahold = 0",
                    "alterparam aout = 1", "reset", "ac dec 10 10 10meg",
                    "let ota = i(vhold)", "let sense = -i(vout)",
                    f"wrdata ambient_ota_{ambient} ota sense", "alterparam aout = 0",
                    "reset", "dc vout 1.0 2.2 10m", f"wrdata ambient_slew_{ambient} i(vhold)"]
    log = runner.block("ambient_loop", body, "\n".join(control))
    held = figures(log, [f"held_{ambient}" for ambient in AMBIENT])

    loops = {}
    for ambient in AMBIENT:
        hold, ota = runner.table(f"ambient_hold_{ambient}"), runner.table(f"ambient_ota_{ambient}")
        frequency = np.real(hold["frequency"])
        slew = runner.table(f"ambient_slew_{ambient}")
        node, rz, ch = model.hold_network(*reading(frequency, hold["admittance"], GM_HZ),
                                          *reading(frequency, hold["admittance"], HOLD_HZ))
        gm_ota = transconductance(reading(frequency, ota["ota"], GM_HZ)[1], "the OTA")
        mirror_pole, pair_pole = model.fit_ota(frequency, ota["ota"], gm_ota, *OTA_FIT_HZ)
        loops[ambient] = model.AmbientLoop(
            gm_ota=gm_ota, mirror_pole_hz=mirror_pole, pair_pole_hz=pair_pole,
            r_ota=1 / hold["admittance"][0].real,
            gm_c=transconductance(reading(frequency, hold["source"], GM_HZ)[1], "the cancellation source"),
            source_pole_hz=model.pole_from_phase(*reading(frequency, hold["source"], LOOP_HZ)),
            ch=ch, rz=rz, c_node=node,
            c_out=model.capacitance(*reading(frequency, ota["sense"], LOOP_HZ)),
            slew_current=slew_current(slew["i(vhold)"]))
    return held, loops


def loop_deck(header, netlist, deck=ROOT / "benches/alc_loop.sp"):
    """The loop testbench's deck, its cells taken from the netlist and its models and supply from the header."""
    defined = {name.lower() for name in trim.SUBCIRCUIT.findall(Path(netlist).read_text())}
    title, _, rest = trim.written_in(deck, defined).partition("\n")
    rest, dropped = re.subn(r"(?im)^[ \t]*(\.lib\s.*|\.param\s+vdd\s*=.*)$", "", rest)
    if dropped == 0:
        raise ValueError(f"{deck.name} sets no corner of its own, so it is not the loop testbench")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}'


def loop_runs(runner):
    """Unity-gain frequency and phase margin of the transistors' ambient loop at each ambient level."""
    runner.run("ambient_loop_gain", loop_deck(runner.header, runner.netlist))
    found = {}
    for ambient in AMBIENT:
        frequency, ratio = loopgain.read_case(runner.folder / f"loop_ambient_{ambient}")
        margin, unity = loopgain.phase_margin(frequency, ratio)
        found[ambient] = unity, margin
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"model: fitting the channel at {os.environ.get('SIGNOFF_CORNER', '')}, {vdd:g} V, {temp:g} C")
    runner = Runner(folder, header, netlist)
    wires = wire_loads()

    # whole channel
    levels, current, output, load, channel_ac = channel_runs(runner)
    gain, rload, untrimmed = dc_parameters(current, output, load)
    transistor_loops = loop_runs(runner)

    # blocks
    dac_sink, c_dac = dac_runs(runner, vdd)
    stage = input_runs(runner, levels["level_d"])
    follower_p = follower_p_runs(runner, levels["level_n"], stage["c_d_port"] + wires["d"])
    follower_n = follower_n_runs(runner, follower_p["c_n_port"] + wires["n"], wires["out"], rload)
    held, loops = ambient_runs(runner, vdd)

    gains = {line: sum(block["lines"].get(line, 0.0) for block in (stage, follower_p, follower_n))
             for line in LINES}
    lines = line_noise(runner, gains)

    a1_dc, a1_unity, a1_pole2, a1_zero = model.fit_a1(stage["frequency"], stage["a1"], high=A1_FIT_BAND)
    parasitic = stage["c_in_port"] + stage["c_ins_port"]
    cin = PHOTODIODE + parasitic + c_dac + wires["in"] + wires["ins"]
    stage_noise, stage_growth = model.split_input_noise(stage["noise_frequency"], stage["noise_quiet"],
                                                      stage["noise_loaded"], parasitic, PHOTODIODE)
    grid = np.real(stage["noise_frequency"])
    for other in (follower_p, follower_n, {"noise_frequency": lines["frequency"]}):
        if not np.allclose(np.real(other["noise_frequency"]), grid):
            raise ValueError("the blocks' noise runs have different frequency grids")
    channel = model.Channel(
        current_gain=gain, rload=rload, gm12=stage["gm12"], a1_dc=a1_dc, a1_unity_hz=a1_unity,
        a1_pole2_hz=a1_pole2, a1_zero_hz=a1_zero, cin=cin, rd=follower_p["rd"], cd=follower_p["cd"], rn=follower_n["rn"],
        cn=follower_n["cn"], cout=follower_n["cout"] * follower_n["rout"] / rload, temp=temp,
        noise={"frequency": grid.tolist(), "input_stage_sq": stage_noise.tolist(), "input_stage_c2": stage_growth.tolist(),
               "follower_p": np.real(follower_p["noise"]).tolist(), "follower_n": np.real(follower_n["noise"]).tolist(),
               "gate_lines": np.real(lines["onoise_spectrum"]).tolist()})

    # model against the transistors
    frequency = np.real(channel_ac["frequency"])
    transistor_bw = model.bandwidth(frequency, channel_ac["v(out)"])
    model_bw = model.model_bandwidth(channel)
    offsets = model.trim_offsets(untrimmed, dac_sink)
    residual = model.trim_residual(dac_sink)
    noise = model.input_noise([NOISE_HZ], channel)[0]
    distortion = model.thd(current, output, PHOTOCURRENT, THD_AMPLITUDE, THD_HZ, channel)

    (folder / "model_params.json").write_text(json.dumps(
        {"channel": channel.to_json(), "untrimmed_offset": untrimmed,
         "dac_sink": {str(code): value for code, value in dac_sink.items()},
         "curve": {"current": current.tolist(), "output": output.tolist()},
         "ambient_loop": {str(ambient): asdict(loop) for ambient, loop in loops.items()}}, indent=1))
    print(f"gm12_us = {stage['gm12'] * 1e6:.3f}")
    print(f"a1_dc_db = {20 * math.log10(a1_dc):.2f}")
    print(f"a1_unity_mhz = {a1_unity / 1e6:.3f}")
    print(f"a1_pole2_mhz = {a1_pole2 / 1e6:.3f}")
    print(f"a1_zero_mhz = {a1_zero / 1e6:.3f}")
    print(f"cin_pf = {cin * 1e12:.4f}")
    print(f"rd_ohm = {channel.rd:.2f}")
    print(f"d_pole_mhz = {1 / (2 * math.pi * channel.rd * channel.cd) / 1e6:.1f}")
    print(f"rn_ohm = {channel.rn:.2f}")
    print(f"n_pole_mhz = {1 / (2 * math.pi * channel.rn * channel.cn) / 1e6:.1f}")
    print(f"cout_ff = {channel.cout * 1e15:.2f}")
    print(f"model_zt_dbohm = {20 * math.log10(gain * rload):.3f}")
    print(f"model_bw_mhz = {model_bw / 1e6:.4f}")
    print(f"channel_bw_mhz = {transistor_bw / 1e6:.4f}")
    print(f"bw_err_pct = {model.error_pct(model_bw, transistor_bw):.3f}")
    print(f"model_noise_pa_rthz = {noise * 1e12:.4f}")
    for line, weight in gains.items():
        print(f"gain_{line}_na_per_mv = {weight * 1e6:.4f}")
    print(f"model_offset_code0_na = {offsets[0] * 1e9:.3f}")
    print(f"trim_residual_na = {residual * 1e9:.3f}")
    print(f"thd_pct = {distortion:.5f}")

    # ambient loop
    for ambient, loop in loops.items():
        print(f"alc_held_{ambient}_v = {held[f'held_{ambient}']:.4f}")
        print(f"alc_gm_ota_{ambient}_us = {loop.gm_ota * 1e6:.3f}")
        print(f"alc_mirror_pole_{ambient}_mhz = {loop.mirror_pole_hz / 1e6:.3f}")
        print(f"alc_pair_pole_{ambient}_mhz = {loop.pair_pole_hz / 1e6:.3f}")
        print(f"alc_r_ota_{ambient}_mohm = {loop.r_ota / 1e6:.1f}")
        print(f"alc_gm_c_{ambient}_us = {loop.gm_c * 1e6:.3f}")
        print(f"alc_source_pole_{ambient}_mhz = {loop.source_pole_hz / 1e6:.2f}")
        print(f"alc_ch_{ambient}_pf = {loop.ch * 1e12:.4f}")
        print(f"alc_rz_{ambient}_kohm = {loop.rz / 1e3:.3f}")
        print(f"alc_c_node_{ambient}_pf = {loop.c_node * 1e12:.4f}")
        print(f"alc_c_out_{ambient}_pf = {loop.c_out * 1e12:.4f}")
        print(f"alc_slew_{ambient}_ua = {loop.slew_current * 1e6:.4f}")
    for ambient, loop in loops.items():
        model_fu = model.unity_gain_frequency(loop, channel)
        transistor_fu, transistor_pm = transistor_loops[ambient]
        slewing, linear = model.acquisition_time(loop, channel, ACQUIRE_STEP, ACQUIRE_TOLERANCE)
        print(f"model_fu_{ambient}_mhz = {model_fu / 1e6:.4f}")
        print(f"loop_fu_{ambient}_mhz = {transistor_fu / 1e6:.4f}")
        print(f"alc_fu_err_pct = {model.error_pct(model_fu, transistor_fu):.3f}")
        print(f"model_pm_{ambient}_deg = {model.phase_margin(loop, channel):.2f}")
        print(f"loop_pm_{ambient}_deg = {transistor_pm:.2f}")
        print(f"alc_acquire_{ambient}_us = {(slewing + linear) * 1e6:.3f}")
        print(f"alc_acquire_slewing_{ambient}_us = {slewing * 1e6:.3f}")
        print(f"alc_acquire_linear_{ambient}_us = {linear * 1e6:.3f}")
        print(f"alc_sampled_error_{ambient}_na = {model.sampled_error(loop, channel, ambient * 1e-6) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
