"""Sutiva channel model"""

import cmath
import math
from dataclasses import dataclass, field, asdict, replace

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15
TRIM_FULL_SCALE = 15
TRIM_STEP = 40e-9


@dataclass
class Channel:
    """Parameters of one corner, from small-signal runs of the blocks and the channel's DC curve."""

    current_gain: float          # Ai, load current over photocurrent at DC
    rload: float                 # load resistance seen at out, Ohm
    gm12: float                  # M12 source transconductance, S
    a1_dc: float                 # A1 gain at DC, V/V
    a1_unity_hz: float           # A1 unity-gain frequency
    a1_pole2_hz: float           # A1 second pole
    a1_zero_hz: float            # A1 zero of the nulling resistor
    cin: float                   # every capacitance at in and ins, photodiode included, F
    rd: float                    # follower_p input resistance at d, Ohm
    cd: float                    # capacitance that sets the pole at d with rd, F
    rn: float                    # follower_n input resistance at n, Ohm
    cn: float                    # capacitance that sets the pole at n with rn, F
    cout: float                  # capacitance at out, load included, F
    temp: float = 27.0           # C
    noise: dict = field(default_factory=dict)

    def to_json(self):
        return asdict(self)

    @classmethod
    def from_json(cls, data):
        return cls(**data)


def a1_poles(a1_dc, unity_hz, pole2_hz, zero_hz):
    """(p1, p2, z) in rad/s of A1 with the given DC gain, unity gain, second pole and nulling zero."""
    unity, pole2, zero = (2 * math.pi * value for value in (unity_hz, pole2_hz, zero_hz))
    reach = a1_dc ** 2 * (1 + (unity / zero) ** 2) / (1 + (unity / pole2) ** 2) - 1
    if reach <= 0:
        raise ValueError(f"A1 with {a1_dc:g} at DC never reaches unity gain at {unity_hz:g} Hz")
    return unity / math.sqrt(reach), pole2, zero


def a1_gain(s, channel):
    """A1(s) = A0 (1 + s/z) / ((1 + s/p1) (1 + s/p2)), from ins to the gate of M12, taken positive at DC."""
    pole1, pole2, zero = a1_poles(channel.a1_dc, channel.a1_unity_hz, channel.a1_pole2_hz, channel.a1_zero_hz)
    return channel.a1_dc * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def input_admittance(s, channel):
    """Yin = gm12 (1 + A1(s))"""
    return channel.gm12 * (1 + a1_gain(s, channel))


def current_division(s, channel):
    """Share of the photocurrent that M12 carries: Yin / (Yin + s Cin)"""
    admittance = input_admittance(s, channel)
    return admittance / (admittance + s * channel.cin)


def node_poles(s, channel):
    """The poles at d and n, and the load pole at out"""
    return 1 / ((1 + s * channel.rd * channel.cd) * (1 + s * channel.rn * channel.cn)
                * (1 + s * channel.rload * channel.cout))


def transimpedance(frequency, channel):
    """Zt(f) = Ai Rload H_in(s) poles(s), complex, in Ohm"""
    s = 2j * math.pi * np.asarray(frequency, float)
    return channel.current_gain * channel.rload * current_division(s, channel) * node_poles(s, channel)


def rational(channel):
    """(numerator, denominator) of Zt(s) as polynomials in s, the same response as transimpedance().

    Zt = Ai Rload gm12 (Da + Na) / ((gm12 (Da + Na) + s Cin Da) (1 + s Rd Cd) (1 + s Rn Cn) (1 + s Rload Cout)),
    with A1 = Na / Da.
    """
    pole1, pole2, zero = a1_poles(channel.a1_dc, channel.a1_unity_hz, channel.a1_pole2_hz, channel.a1_zero_hz)
    a1_numerator = np.poly1d([channel.a1_dc / zero, channel.a1_dc])
    a1_denominator = np.poly1d([1 / pole1, 1]) * np.poly1d([1 / pole2, 1])
    admittance = channel.gm12 * (a1_denominator + a1_numerator)
    denominator = admittance + np.poly1d([channel.cin, 0]) * a1_denominator
    for tau in (channel.rd * channel.cd, channel.rn * channel.cn, channel.rload * channel.cout):
        denominator = denominator * np.poly1d([tau, 1])
    return channel.current_gain * channel.rload * admittance, denominator


def step_response(numerator, denominator, times):
    """Response of numerator/denominator to a unit step at t = 0, from the residues of its simple poles."""
    numerator, denominator = np.poly1d(numerator), np.poly1d(denominator)
    if numerator.order >= denominator.order:
        raise ValueError("the response must fall at high frequency")
    poles = denominator.roots
    if np.any(poles.real >= 0):
        raise ValueError(f"the response has poles at or right of the imaginary axis: {poles}")
    slope = denominator.deriv()
    times = np.asarray(times, float)
    response = np.full(times.shape, numerator(0) / denominator(0), complex)
    for pole in poles:
        response += numerator(pole) / (pole * slope(pole)) * np.exp(pole * times)
    return response.real


def bandwidth(frequency, response):
    """-3 dB frequency of a low-pass response sampled on a rising frequency grid."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response))
    if frequency.size < 2 or not np.all(np.isfinite(magnitude)) or not np.all(np.diff(frequency) > 0):
        raise ValueError("the response needs a rising frequency grid and finite values")
    edge = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < edge)[0]
    if below.size == 0:
        raise ValueError(f"the response never falls 3 dB below its start up to {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise ValueError("the response starts below its own -3 dB level")
    # interpolate in dB against log frequency
    low, high = 20 * np.log10(magnitude[index - 1:index + 1])
    target = 20 * math.log10(edge)
    share = (low - target) / (low - high)
    logs = np.log10(frequency[index - 1:index + 1])
    return 10 ** (logs[0] + share * (logs[1] - logs[0]))


def model_bandwidth(channel, start=1e3, stop=1e9, points=4000):
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    return bandwidth(frequency, transimpedance(frequency, channel))


def error_pct(model, reference):
    """Magnitude of the model's error as a share of the reference, in %."""
    if not (math.isfinite(model) and math.isfinite(reference)) or reference == 0:
        raise ValueError(f"can't compare {model} with {reference}")
    return abs(model - reference) / abs(reference) * 100


# Fits from block measurements

def fit_a1(frequency, a1, low=0.1, high=5.0):
    """(DC gain, unity-gain frequency, second pole, zero) of a measured A1(f), complex and positive at DC.

    The second pole and the zero are fitted to the magnitude and phase from low to high times
    the unity-gain frequency, where A1 shapes the current division; beyond that the higher
    poles of the amplifier no longer matter.
    """
    frequency, a1 = np.asarray(frequency, float), np.asarray(a1, complex)
    if frequency.size < 3 or not np.all(np.isfinite(a1)):
        raise ValueError("A1 needs at least three finite points")
    # take the lowest point as lying on the first pole's slope, and extrapolate to DC
    start = cmath.phase(a1[0])
    if abs(a1[0]) <= 1 or not -math.pi / 3 < start <= 0.01:
        raise ValueError(f"A1 at {frequency[0]:g} Hz is {a1[0]:.4g}, not a gain above 1 with less than 60 deg of lag")
    dc = abs(a1[0]) / math.cos(start)
    magnitude = np.abs(a1)
    falls = np.nonzero(magnitude < 1)[0]
    if falls.size == 0 or falls[0] == 0:
        raise ValueError("A1 never crosses unity gain in the measured range")
    index = falls[0]
    logs = np.log10(frequency[index - 1:index + 1])
    decibels = 20 * np.log10(magnitude[index - 1:index + 1])
    unity = 10 ** (logs[0] + decibels[0] / (decibels[0] - decibels[1]) * (logs[1] - logs[0]))

    band = (frequency >= low * unity) & (frequency <= high * unity)
    if np.count_nonzero(band) < 4:
        raise ValueError("A1 has too few points around its unity-gain frequency")
    s, measured = 2j * math.pi * frequency[band], a1[band]

    def misfit(pole2, zero):
        pole1, pole2, zero = a1_poles(dc, unity, pole2, zero)
        model = dc * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))
        return np.sum(np.abs(np.log(model / measured)) ** 2)

    grid = unity * np.logspace(-0.5, 2.5, 121)
    best = min(((misfit(pole2, zero), pole2, zero) for pole2 in grid for zero in grid
                if dc ** 2 * (1 + (unity / zero) ** 2) / (1 + (unity / pole2) ** 2) > 1))
    return dc, unity, best[1], best[2]


def pole_from_phase(frequency, transfer):
    """Frequency of a single pole from the phase of a transfer at one frequency."""
    lag = -cmath.phase(transfer)
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"a phase of {-math.degrees(lag):.2f} deg at {frequency:g} Hz fits no single pole")
    return frequency / math.tan(lag)


def fit_ota(frequency, transfer, gm_ota, low, high, misfit_limit=0.1):
    """(mirror pole, pair pole) of a measured OTA transconductance, fitted from low to high.

    The stacked mirror behaves as one pole at its diode, because the stack's inner node lies
    several times further out. That node and the long pair's own lag near its transit frequency
    are taken together as the second pole, which only holds below a few MHz.
    """
    frequency, transfer = np.asarray(frequency, float), np.asarray(transfer, complex)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4 or not np.all(np.isfinite(transfer[band])) or not gm_ota > 0:
        raise ValueError(f"the OTA needs at least four finite points from {low:g} to {high:g} Hz and a positive gm")
    s, measured = 2j * math.pi * frequency[band], transfer[band]

    # rms misfit in log of every pair of poles on the grid
    grid = np.logspace(math.log10(low) - 1, math.log10(high) + 1.5, 176)
    model = ota_transconductance(s, gm_ota, grid[:, None, None], grid[None, :, None])
    misfit = np.sqrt(np.mean(np.abs(np.log(model / measured)) ** 2, axis=2))
    best = np.unravel_index(np.argmin(misfit), misfit.shape)
    if misfit[best] > misfit_limit or 0 in best or grid.size - 1 in best:
        raise ValueError(f"the OTA from {low:g} to {high:g} Hz fits no mirror and pair pole, "
                         f"the best misses by {misfit[best]:.3g} at {grid[best[0]]:.4g} and {grid[best[1]]:.4g} Hz")
    return grid[best[0]], grid[best[1]]


def capacitance(frequency, admittance):
    """C from the imaginary part of an admittance at one frequency."""
    return np.imag(admittance) / (2 * math.pi * frequency)


# Offset against trim code

def trim_offsets(untrimmed, dac_sink):
    """Offset at each code: I(code) = I0 + the DAC's own current sunk from in (positive codes sink).

    dac_sink maps each code from -15 to 15 to the measured current. Positive offsets make the
    output fall, as a photocurrent does.
    """
    missing = [code for code in range(-TRIM_FULL_SCALE, TRIM_FULL_SCALE + 1) if code not in dac_sink]
    if missing or not math.isfinite(untrimmed):
        raise ValueError(f"the DAC lacks codes {missing}" if missing else f"untrimmed offset {untrimmed}")
    return {code: untrimmed + dac_sink[code] for code in range(-TRIM_FULL_SCALE, TRIM_FULL_SCALE + 1)}


def choose_code(offset_at, step=TRIM_STEP):
    """The trim procedure: predict from the offset at code 0 and the step, then check the neighbours."""
    centre = max(-TRIM_FULL_SCALE, min(TRIM_FULL_SCALE, -round(offset_at(0) / step)))
    tried = {code: offset_at(code) for code in (0, centre - 1, centre, centre + 1)
             if -TRIM_FULL_SCALE <= code <= TRIM_FULL_SCALE}
    return min(tried, key=lambda code: (abs(tried[code]), abs(code)))


def trim_residual(dac_sink, resolution=0.5e-9):
    """Largest offset left by the trim procedure over every untrimmed offset the DAC can cancel."""
    lowest, highest = -dac_sink[TRIM_FULL_SCALE], -dac_sink[-TRIM_FULL_SCALE]
    if not lowest < highest:
        raise ValueError("the DAC's full scale of one sign does not lie beyond the other's")
    worst = 0.0
    for untrimmed in np.arange(lowest, highest + resolution / 2, resolution):
        offsets = trim_offsets(untrimmed, dac_sink)
        code = choose_code(offsets.__getitem__)
        worst = max(worst, abs(offsets[code]))
    return worst


# Noise

def input_noise(frequency, channel):
    """Input-referred current noise density in A/rtHz.

    The input stage's own sources sit at the input, and A1's voltage noise and M12's own
    noise grow with Cin.
    The followers' sources and the load enter after the current division, so they are
    referred back through it. The gate lines move every source at once, so their noise
    comes from one run of the bias cell with each line's summed effect on the channel.
    """
    noise = channel.noise
    frequency = np.asarray(frequency, float)
    s = 2j * math.pi * frequency
    grid = np.asarray(noise["frequency"], float)

    def density(name):
        return np.interp(np.log10(frequency), np.log10(grid), np.asarray(noise[name], float))

    load = 4 * BOLTZMANN * (channel.temp + KELVIN) / channel.rload
    stage = density("input_stage_sq") + density("input_stage_c2") * channel.cin ** 2
    if np.any(stage <= 0):
        raise ValueError("the input stage's noise turns negative at the model's input capacitance")
    division = np.abs(current_division(s, channel))
    after = (density("follower_p") ** 2 + density("follower_n") ** 2 + load) / division ** 2
    return np.sqrt(stage + after + density("gate_lines") ** 2)


def split_input_noise(frequency, quiet, loaded, cpar, cload):
    """(S_i, K) of the input stage, so that its input-referred density is S_i + K C^2 with C all at in.

    A1's voltage noise and M12's own noise reach the output through the current in the input
    capacitance, so their part grows as C^2. Two runs, without and with cload added to the
    block's own cpar, give both terms at each frequency. K may fall below zero where the
    terms correlate.
    """
    quiet, loaded = np.asarray(quiet, float) ** 2, np.asarray(loaded, float) ** 2
    if quiet.shape != loaded.shape or not np.all(np.isfinite(loaded)) or not np.all(np.isfinite(quiet)):
        raise ValueError("the input stage's noise runs differ in length or hold no numbers")
    slope = (loaded - quiet) / ((cload + cpar) ** 2 - cpar ** 2)
    return quiet - slope * cpar ** 2, slope


# Distortion

def thd(curve_input, curve_output, bias, amplitude, frequency, channel, order=3, harmonics=5):
    """THD of a sine through the static curve, fitted by a polynomial, then the linear response.

    The curve maps photocurrent to output; the sine of the given amplitude sits on the bias.
    """
    curve_input, curve_output = np.asarray(curve_input, float), np.asarray(curve_output, float)
    if curve_input.size <= order + 1 or not np.all(np.isfinite(curve_output)):
        raise ValueError("the DC curve has too few or unfinished points for the fit")
    if bias - amplitude < curve_input.min() - 1e-12 or bias + amplitude > curve_input.max() + 1e-12:
        raise ValueError("the sine leaves the range of the DC curve")
    polynomial = np.polynomial.Polynomial.fit(curve_input, curve_output, order)
    samples = 1024
    phase = 2 * math.pi * np.arange(samples) / samples
    spectrum = np.fft.rfft(polynomial(bias + amplitude * np.sin(phase))) / samples
    response = transimpedance(frequency * np.arange(1, harmonics + 1), channel)
    response = np.abs(response) / abs(transimpedance([frequency * 1e-3], channel)[0])
    lines = np.abs(spectrum[1:harmonics + 1]) * response
    return math.sqrt(np.sum(lines[1:] ** 2)) / lines[0] * 100


# Ambient loop

@dataclass
class AmbientLoop:
    """Parameters of the ambient loop at one held current, from small-signal runs of ambient_loop."""

    gm_ota: float                # OTA from sense to its output current at low frequency, S
    mirror_pole_hz: float        # pole of the mirrored half, at the mirror's diode
    pair_pole_hz: float          # the pair's own lag and the mirror stack's inner node, as one pole
    r_ota: float                 # resistance at the hold node, the OTA's output first, Ohm
    gm_c: float                  # cancellation source's transconductance at the held current, S
    source_pole_hz: float        # the source's pole, from its phase near the loop's crossover
    ch: float                    # hold capacitor, F
    rz: float                    # resistor in series with Ch, Ohm
    c_node: float                # capacitance at the hold node ahead of Rz, the source's gate first, F
    c_out: float                 # capacitance that the OTA's sense adds at out while tracking, F
    slew_current: float          # the OTA's output current at full input difference, the smaller sign, A

    def __post_init__(self):
        for name, value in asdict(self).items():
            may_vanish = name in ("rz", "c_node", "c_out")
            if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                    or value < 0 or (value == 0 and not may_vanish)):
                raise ValueError(f"the ambient loop's {name} is {value!r}, not a finite positive number")


def ota_transconductance(s, gm_ota, mirror_pole_hz, pair_pole_hz):
    """gm_ota(s) = gm_ota (1 + M(s)) / 2 / (1 + s/p_pair), with the mirrored half M(s) = 1 / (1 + s/p_mirror)"""
    mirror = 1 / (1 + s / (2 * math.pi * mirror_pole_hz))
    return gm_ota * (1 + mirror) / 2 / (1 + s / (2 * math.pi * pair_pole_hz))


def hold_impedance(s, loop):
    """Zh = 1 / (1/Rota + s Cnode + 1/(Rz + 1/(s Ch)))"""
    return 1 / (1 / loop.r_ota + s * loop.c_node + 1 / (loop.rz + 1 / (s * loop.ch)))


def tracking_channel(channel, loop):
    """The channel as the loop sees it, with the OTA's sense at out"""
    return replace(channel, cout=channel.cout + loop.c_out)


def loop_gain(frequency, loop, channel):
    """T(s) = gm_ota(s) Zh(s) gm_c(s) Zt(s), positive at DC for negative feedback"""
    frequency = np.asarray(frequency, float)
    s = 2j * math.pi * frequency
    source = loop.gm_c / (1 + s / (2 * math.pi * loop.source_pole_hz))
    ota = ota_transconductance(s, loop.gm_ota, loop.mirror_pole_hz, loop.pair_pole_hz)
    return ota * hold_impedance(s, loop) * source * transimpedance(frequency, tracking_channel(channel, loop))


def unity_gain_frequency(loop, channel, start=1.0, stop=1e9, points=2000):
    """f_u, where |T| first falls through one"""
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    magnitude = np.abs(loop_gain(frequency, loop, channel))
    if magnitude[0] <= 1:
        raise ValueError(f"the ambient loop's gain is {magnitude[0]:.3g} at {start:g} Hz, not above one")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"the ambient loop's gain is still {magnitude[-1]:.3g} at {stop:g} Hz")
    index = below[0]
    low, high = np.log(magnitude[index - 1:index + 1])
    logs = np.log(frequency[index - 1:index + 1])
    return math.exp(logs[0] + low / (low - high) * (logs[1] - logs[0]))


def phase_margin(loop, channel):
    """PM = 180 deg + the phase of T at f_u"""
    unity = unity_gain_frequency(loop, channel)
    frequency = np.logspace(0, math.log10(unity), 500)
    phase = np.unwrap(np.angle(loop_gain(frequency, loop, channel)))
    return 180 + math.degrees(phase[-1])


def acquisition_time(loop, channel, step=5e-6, tolerance=40e-9):
    """(slewing, linear) parts of the time to acquire a step of ambient current to within the tolerance.

    The OTA slews the held gate at its full current until the error falls within its linear range,
    I_slew / (gm_ota Ai Rload), and the rest settles as one pole at f_u.
    """
    dc_gain = loop.gm_ota * loop.r_ota * loop.gm_c * channel.current_gain * channel.rload
    if step / dc_gain >= tolerance:
        raise ValueError(f"a loop gain of {dc_gain:.3g} at DC leaves {step / dc_gain:.3g} A of a {step:g} A step")
    linear_range = loop.slew_current / (loop.gm_ota * channel.current_gain * channel.rload)
    slewed = max(0.0, step - linear_range)
    slewing = (loop.ch + loop.c_node) * slewed / (loop.gm_c * loop.slew_current)
    remaining = min(step, linear_range)
    linear = max(0.0, math.log(remaining / tolerance)) / (2 * math.pi * unity_gain_frequency(loop, channel))
    return slewing, linear


def sampled_error(loop, channel, ambient, per_decade=100):
    """rms error of the held current: (Sin + 2 q I) over |T / (1 + T)|^2, plus kT/C of the hold node times gm_c^2"""
    grid = np.asarray(channel.noise["frequency"], float)
    unity = unity_gain_frequency(loop, channel)
    if not (grid[0] <= unity / 100 and grid[-1] >= 5 * unity) or not math.isfinite(ambient) or ambient < 0:
        raise ValueError(f"the noise from {grid[0]:g} to {grid[-1]:g} Hz with {ambient:g} A of ambient light "
                         f"does not cover a loop of {unity:g} Hz")
    decades = math.log10(grid[-1] / grid[0])
    frequency = np.logspace(math.log10(grid[0]), math.log10(grid[-1]), int(decades * per_decade) + 1)
    gain = loop_gain(frequency, loop, channel)
    density = input_noise(frequency, channel) ** 2 + 2 * ELECTRON * ambient
    # integrate over log frequency, where the grid is even
    band = np.trapezoid(density * np.abs(gain / (1 + gain)) ** 2 * frequency, np.log(frequency))
    held = BOLTZMANN * (channel.temp + KELVIN) / (loop.ch + loop.c_node) * loop.gm_c ** 2
    return math.sqrt(band + held)


def hold_network(low_hz, low_admittance, high_hz, high_admittance, steps=200):
    """(Cnode, Rz, Ch) of a hold node whose admittance is s Cnode + 1/(Rz + 1/(s Ch)).

    The low frequency, far below the zero of Rz and Ch, gives Cnode + Ch. At the high one, past
    that zero, Cnode is the capacitance whose removal leaves Rz in series with the rest.
    """
    total = capacitance(low_hz, low_admittance)
    omega = 2 * math.pi * high_hz

    def excess(node):
        rest = high_admittance - 1j * omega * node
        return abs(rest) ** 2 / (omega * rest.imag) + node - total

    low, high = 0.0, high_admittance.imag / omega
    if not (total > 0 and high > 0 and high_admittance.real > 0) or excess(low) >= 0:
        raise ValueError(f"a hold node of {low_admittance:.4g} S at {low_hz:g} Hz and {high_admittance:.4g} S "
                         f"at {high_hz:g} Hz is no capacitance behind a resistor")
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    node = (low + high) / 2
    return node, (1 / (high_admittance - 1j * omega * node)).real, total - node
