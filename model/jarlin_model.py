"""Jarlin model: gain error, offset, noise and HD3 of the whole circuit from its block simulations."""

import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import iv

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

NOMINAL_GAIN = 20.0

# The ADC load and the hd3 conditions of the specification
LOAD_RESISTANCE = 10e3
LOAD_CAPACITANCE = 10e-12
HD3_FREQUENCY = 50e3
HD3_PEAK_V = 0.4
COMMON_MODE_V = 42.5e-3
GAIN_FREQUENCY = 1e3

# Records too long for CI
SWING_PEAKS_V = np.linspace(0.05, 0.5, 19)
RECORD_FREQUENCIES = np.logspace(3, np.log10(200e3), 25)

# The kit's threshold mismatch terms, V um (sw_mm_vth0_* in its models_global.spice)
THRESHOLD_MISMATCH = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
}

# The kit's res_high_po terms: body 2.06% / sqrt(w l) and head 6.3% / sqrt(w), w and l in um.
# The unit's body and head at tt, 27 C, are those that the network's generator quotes.
BODY_MISMATCH = 2.06e-2
HEAD_MISMATCH = 6.3e-2
UNIT_WIDTH_UM = 1.41
UNIT_LENGTH_UM = 42.2
UNIT_BODY_OHM = 9776.0
UNIT_HEAD_OHM = 221.0
R1_UNITS = 4
R2_UNITS = 5

# Harmonics up to this order in the Bessel sums
BESSEL_ORDER = 5

# The expansions (14) and (15), cut at BESSEL_ORDER, hold for a gate swing x of a few units
# at most
GATE_SWING_MAX = 3.0

# Output devices' drain sweeps, fitted over the widest swing of the records
DRAIN_FIT_SPAN_V = 0.55
DRAIN_FIT_DEGREE = 7

# The inversion fit spans the currents that the records' widest swing asks of the output PMOS
INVERSION_FIT_LOW = 0.3
INVERSION_FIT_HIGH = 2.2


class ModelError(ValueError):
    """Data that the model cannot use, as a plain sentence."""


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


# Second stage by the moderate-inversion model of Filanovsky, Oliveira and Tchamov, "Using
# Modified Bessel Functions For Analysis of Nonlinear Effects In a MOS Transistor Operating
# in Moderate Inversion". The PMOS is written with VSG and VSD in place of VGS and VDS.

def inversion_harmonics(big_x, x):
    """A0 to A3 over IZ for VSG = VSG0 + Vgm cos(wt), equations (18) and (21) to (24).

    X = (VSG0 - VTH)/(2 n phit) and x = Vgm/(2 n phit). We carry the expansions (14) and (15)
    to BESSEL_ORDER where the paper stops at the third harmonic, because the I4 term that
    equation (24) drops is 3% of A3 at x = 0.5. The Bessel functions are scipy's exact ones,
    since the small-argument forms of equation (12) hold only for x below 1.
    """
    decay = np.exp(-big_x)
    orders = np.arange(BESSEL_ORDER + 2)
    weight = np.where(orders == 0, 1.0, 2.0) * (-1.0) ** orders
    single = weight * iv(orders, x)
    double = weight * iv(orders, 2 * x)

    # (X + x cos)^2, then 2 (X + x cos) exp(-X - x cos) and exp(-2X - 2x cos)
    harmonics = np.array([big_x ** 2 + x ** 2 / 2, 2 * big_x * x, x ** 2 / 2, 0.0])
    for k in range(4):
        neighbours = single[k + 1] / 2 + (single[k - 1] / 2 if k >= 2 else 0.0)
        if k == 1:
            neighbours += single[0]
        harmonics[k] += 2 * decay * (big_x * single[k] + x * neighbours) + decay ** 2 * double[k]
    return harmonics


def third_harmonic_factor(big_x):
    """F3(X) of equation (33), the small-signal limit A3 = x^3 F3(X)."""
    return np.exp(-big_x) * (-big_x + 3 - 4 * np.exp(-big_x)) / 12


def saturation_harmonics(big_y, x, y):
    """The saturation term's harmonics over IZ, groups B and D and Table I of Section IV.

    The term is -exp(Y + 2x cos(wt) - y cos(Wt)), Y = (VSG0 - VTH - n VSD0)/(n phit) and
    y = Vdm/phit. At the output the drain moves against the gate at the same frequency, so
    W = w and the drain's cosine changes sign: each product of Table I, I_j(2x) I_k(y), lands on
    harmonic j + k. y is near 15 at a 0.4 V swing, where the small-argument forms are low by
    thousands, so the sums use exact functions up to BESSEL_ORDER.
    """
    orders = np.arange(-BESSEL_ORDER, BESSEL_ORDER + 1)
    harmonics = np.zeros(4)
    for j in orders:
        for k in orders:
            if 0 <= j + k <= 3:
                harmonics[j + k] += iv(abs(j), 2 * x) * iv(abs(k), y)
    harmonics[1:] *= 2
    return -np.exp(big_y) * harmonics


@dataclass
class Inversion:
    iz: float
    n: float
    vth: float
    phit: float

    def big_x(self, vsg):
        return (vsg - self.vth) / (2 * self.n * self.phit)

    def current(self, vsg):
        """Drain current without the saturation term, equation (7): IZ (X + exp(-X))^2."""
        big_x = self.big_x(vsg)
        return self.iz * (big_x + np.exp(-big_x)) ** 2

    def gm(self, vsg):
        big_x = self.big_x(vsg)
        return self.iz * (big_x + np.exp(-big_x)) * (1 - np.exp(-big_x)) / (self.n * self.phit)


def fit_inversion(vsg, current, quiescent_current, phit):
    """IZ, n and abs(VTH) of equation (7) from the output PMOS's drain current against VSG."""
    inside = (current >= INVERSION_FIT_LOW * quiescent_current) & (current <= INVERSION_FIT_HIGH * quiescent_current)
    if np.count_nonzero(inside) < 10:
        raise ModelError("The gate sweep has fewer than 10 points in the output PMOS's working range.")
    vsg, current = vsg[inside], current[inside]

    def relative_error(parameters):
        return Inversion(*parameters, phit).current(vsg) / current - 1

    fit = least_squares(relative_error, [30e-6, 1.5, 0.45], bounds=([1e-7, 1.0, 0.0], [1e-2, 4.0, 1.2]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise ModelError("Equation (7) does not fit the output PMOS's gate sweep within 5%.")
    return Inversion(*fit.x, phit), float(np.max(np.abs(fit.fun)))


def fit_drain(voltage, current, center):
    """Polynomial coefficients of a drain current against its output voltage's excursion from center."""
    inside = np.abs(voltage - center) <= DRAIN_FIT_SPAN_V
    if np.count_nonzero(inside) < 3 * DRAIN_FIT_DEGREE:
        raise ModelError("A drain sweep does not cover the output's swing.")
    return np.polynomial.polynomial.polyfit(voltage[inside] - center, current[inside], DRAIN_FIT_DEGREE)


def cosine_harmonics(values, count=4):
    """Cosine coefficients 0 to count - 1 of one period sampled evenly."""
    phase = 2 * np.pi * np.arange(len(values)) / len(values)
    coefficients = np.array([2 * np.mean(values * np.cos(k * phase)) for k in range(count)])
    coefficients[0] /= 2
    return coefficients


@dataclass
class Stage:
    """The second stage at its quiescent point, with the loads that OUT drives."""
    inversion: Inversion
    vsg0: float
    vsd0: float
    out0: float
    pmos_drain: np.ndarray
    sink_drain: np.ndarray
    feedback_resistance: float

    def load_current(self, out):
        """Current that the PMOS must source at a static OUT: the sink, the ADC load and the network."""
        sink = np.polynomial.polynomial.polyval(out - self.out0, self.sink_drain)
        return sink + out / LOAD_RESISTANCE + (out - COMMON_MODE_V) / self.feedback_resistance

    def drain_modulation(self, out):
        """The PMOS's drain current at its quiescent gate, over its quiescent current."""
        return np.polynomial.polynomial.polyval(out - self.out0, self.pmos_drain) / self.pmos_drain[0]

    def passive_admittance(self, frequency):
        """What OUT drives besides the second stage's transconductance."""
        return (1 / LOAD_RESISTANCE + 2j * np.pi * frequency * LOAD_CAPACITANCE + 1 / self.feedback_resistance
                - self.pmos_drain[1] + self.sink_drain[1])


@dataclass
class Loop:
    """Output impedance with the global loop open (Miller loop closed) and the global loop gain."""
    impedance_frequency: np.ndarray
    open_impedance: np.ndarray
    gain_frequency: np.ndarray
    loop_gain: np.ndarray

    def closed_impedance(self, frequency):
        """Blackman's impedance at OUT, Z / (1 + T)."""
        return self.miller_impedance(frequency) / (1 + self.gain(frequency))

    def miller_impedance(self, frequency):
        return interpolate(self.impedance_frequency, self.open_impedance, frequency)

    def gain(self, frequency):
        return interpolate(self.gain_frequency, self.loop_gain, frequency)


def interpolate(frequency, values, wanted):
    """Complex values at the frequency wanted, linear in log frequency."""
    if not frequency[0] <= np.min(wanted) <= np.max(wanted) <= frequency[-1]:
        raise ModelError(f"A sweep of {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz leaves out {wanted} Hz.")
    position = np.log(wanted)
    return (np.interp(position, np.log(frequency), values.real)
            + 1j * np.interp(position, np.log(frequency), values.imag))


def hd3(stage, loop, peak_v=HD3_PEAK_V, frequency=HD3_FREQUENCY, samples=1024):
    """HD3 at OUT in dBc for a sine of peak_v at OUT, with each source's share.

    The loop holds OUT sinusoidal, so over a cycle the PMOS's inversion term must carry
    J = I_load(OUT) / H(OUT), where H is its fitted drain modulation. A sine at the gate gives
    the Bessel harmonics IZ A_k instead, and what differs is a current injected at OUT. The 2f
    part comes back to the gate through the loop and mixes with the fundamental into 3f (the
    second-order interaction). The 3f current then meets the closed-loop impedance at OUT,
    the Miller loop's impedance over one plus the global loop gain at 3f.
    """
    phase = 2 * np.pi * np.arange(samples) / samples
    out = stage.out0 + peak_v * np.cos(phase)
    demand = cosine_harmonics(stage.load_current(out) / stage.drain_modulation(out))

    inversion = stage.inversion
    big_x = inversion.big_x(stage.vsg0)
    try:
        x = brentq(lambda x: inversion.iz * inversion_harmonics(big_x, x)[1] - demand[1], 1e-9, GATE_SWING_MAX)
    except ValueError:
        raise ModelError(f"No gate swing gives the {demand[1] * 1e6:.4g} uA fundamental.") from None
    gate = inversion.iz * inversion_harmonics(big_x, x)
    gate_peak_v = 2 * inversion.n * inversion.phit * x

    # the paper's saturation term, with the drain swing of OUT
    big_y = (stage.vsg0 - inversion.vth - inversion.n * stage.vsd0) / (inversion.n * inversion.phit)
    saturation = inversion.iz * saturation_harmonics(big_y, x, peak_v / inversion.phit)

    # 2f back to the gate, the share that the loop cancels
    second = gate[2] + saturation[2] - demand[2]
    passive = 1 / stage.passive_admittance(2 * frequency)
    cancelled = 1 - loop.closed_impedance(2 * frequency) / passive
    gate_2f_v = -second * cancelled / inversion.gm(stage.vsg0)
    interaction = 2 * gate[2] * gate_2f_v / gate_peak_v

    parts = {"gate": gate[3], "saturation": saturation[3], "drain": -demand[3], "interaction": interaction}
    third = sum(parts.values())
    impedance = loop.closed_impedance(3 * frequency)
    hd3_db = 20 * np.log10(abs(third * impedance) / peak_v)
    return {
        "hd3_dbc": hd3_db,
        "x": big_x,
        "gate_peak_mv": gate_peak_v * 1e3,
        "parts": {name: abs(value * impedance) / peak_v for name, value in parts.items()},
    }


def hd3_error_db(model_dbc, transistor_dbc):
    """How far the model's HD3 lies from the transistors', either way."""
    return abs(model_dbc - transistor_dbc)


def miller_reduction_db(stage, loop, frequency):
    """How far the Miller loop lowers OUT's impedance below its passive load."""
    return 20 * np.log10(abs(1 / stage.passive_admittance(frequency)) / abs(loop.miller_impedance(frequency)))


# Gain error

def closed_loop_gain(ratio_a, ratio_b, loop_gain):
    """Differential gain of the four-resistor network around an amplifier of finite loop gain.

    With R2/R1 of ratio_a on the inverting side and ratio_b on the other, a shunt voltage split
    evenly about the common mode gives OUT = ((1 + ra) rb/(1 + rb) + ra)/2 vd when the loop gain
    is infinite. The loop gain T scales it by T/(1 + T).
    """
    ideal = ((1 + ratio_a) * ratio_b / (1 + ratio_b) + ratio_a) / 2
    return ideal * abs(loop_gain / (1 + loop_gain))


# Offset

def unit_mismatch():
    """Relative sigma of one network unit from the kit's body and head terms."""
    body = BODY_MISMATCH / np.sqrt(UNIT_WIDTH_UM * UNIT_LENGTH_UM) * UNIT_BODY_OHM
    head = HEAD_MISMATCH / np.sqrt(UNIT_WIDTH_UM) * UNIT_HEAD_OHM
    return np.hypot(body, head) / (UNIT_BODY_OHM + UNIT_HEAD_OHM)


def network_offset_v(vref):
    """Input-referred offset sigma of the two ratios' difference."""
    side = unit_mismatch() * np.sqrt(1 / R1_UNITS + 1 / R2_UNITS)
    return np.sqrt(2) * side * (vref - COMMON_MODE_V) / (1 + NOMINAL_GAIN)


def offset_shares(devices, operating, vref):
    """Input-referred offset sigma of each signal-path device group, in V.

    A device's threshold sigma is the kit's term over sqrt(W L); its drain current error,
    gm times that, reaches the first stage's output like the input pair's own and is referred
    to the input by one side's pair gm. The folding cascodes are degenerated by the sinks, the
    load cascodes by the mirror's drains, and the second stage is divided by the first stage's
    gain, so none of them is counted.
    """
    pair_gm = sum(operating[device.name][0] for device in devices if device.role == "input pair") / 2
    if pair_gm <= 0:
        raise ModelError("The operating point gives the input pair no gm.")
    variance = {}
    for device in devices:
        if device.role not in ("input pair", "folding sinks", "load mirror"):
            continue
        sigma = THRESHOLD_MISMATCH[device.model] / np.sqrt(device.width * device.length)
        share = (operating[device.name][0] * sigma / pair_gm) ** 2
        variance[device.role] = variance.get(device.role, 0.0) + share
    variance["resistor network"] = network_offset_v(vref) ** 2
    return {role: np.sqrt(value) for role, value in variance.items()}


# Noise

MOS_NOISE_SOURCES = {"id", "1overf", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "igb", "igd", "igs"}
MOS_NOISE = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[^.]+\.(?P<source>[^.]+)$")
RESISTOR_NOISE = re.compile(r"^onoise_r\.?(?P<path>.*?)_(?P<source>thermal|1overf)$")


def noise_shares(noise, devices, network):
    """Input-referred noise at the run's one frequency (10 kHz) by contributor and kind, in V/rtHz.

    noise maps ngspice's summary vectors to their output densities. Each MOS noise source
    (channel thermal as id, flicker as 1overf, and the gate, series and body resistances as
    thermal) and each resistor's thermal part (kind resistor) and flicker part is referred to
    the input by the run's own gain, the ratio of its output and input densities.
    """
    if "onoise_spectrum" not in noise or "inoise_spectrum" not in noise:
        raise ModelError("The noise run has no total input and output densities.")
    gain = noise["onoise_spectrum"] / noise["inoise_spectrum"]
    roles = {device.name: device.role for device in devices}
    shares = {}
    for name, density in noise.items():
        mos, resistor = MOS_NOISE.match(name), RESISTOR_NOISE.match(name)
        if mos and mos["source"] in MOS_NOISE_SOURCES:
            key = (contributor(mos["path"], roles, network), "flicker" if mos["source"] == "1overf" else "thermal")
        elif resistor:
            key = (contributor(resistor["path"], roles, network),
                   "flicker" if resistor["source"] == "1overf" else "resistor")
        else:
            continue
        shares[key] = shares.get(key, 0.0) + (density / gain) ** 2
    total = np.sqrt(sum(shares.values()))
    if not shares or abs(total / noise["inoise_spectrum"] - 1) > 0.01:
        raise ModelError("The noise shares do not add up to the run's input density within 1%.")
    return {key: np.sqrt(value) for key, value in shares.items()}


def contributor(path, roles, network):
    """The group that a noise source's instance path belongs to."""
    parts = path.split(".")
    if parts[:2] == ["xdut", "xamp"] and len(parts) > 2 and parts[2] in roles:
        return roles[parts[2]]
    if parts[:2] == ["xdut", "xamp"] and len(parts) > 2:
        return "Miller nulling resistor"
    if parts[:2] == ["xdut", "xrnet"] and len(parts) > 2:
        return network.get(parts[2], "network dummies")
    if parts[:2] == ["xdut", "xref"]:
        return "reference"
    return "bench source and load"


# Devices

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float
    length: float

    @property
    def role(self):
        return device_role(self)


# Each role by its gate and the nets of its channel, as jarlin_amp connects them
ROLES = (
    ({"gp", "gn"}, None, "input pair"),
    ({"PHASE1", "PHASE2", "FOLD1", "FOLD2", "LOAD1_N", "LOAD2_N"}, None, "chopper switches"),
    ({"IBN"}, {"tail"}, "tail"),
    ({"IBN"}, {"IBN"}, "PMOS bias diode"),
    ({"IBN"}, {"vbn"}, "cascode bias copy"),
    ({"IBP"}, {"fa", "fb"}, "folding sinks"),
    ({"IBP"}, {"OUT"}, "second-stage sink"),
    ({"IBP"}, {"IBP"}, "NMOS bias diode"),
    ({"IBP"}, {"vbp"}, "load cascode bias"),
    ({"vbn"}, {"o1", "dg"}, "folding cascodes"),
    ({"vbn"}, {"vbn"}, "cascode replica"),
    ({"vbn"}, {"ncasc"}, "cascode replica"),
    ({"vbp"}, {"o1", "dg"}, "load cascodes"),
    ({"vbp"}, {"pcasc"}, "load cascode bias"),
    ({"dg"}, None, "load mirror"),
    ({"o1"}, None, "second-stage PMOS"),
    ({"tail"}, None, "pair dummies"),
)


def device_role(device):
    channel = {device.drain, device.source}
    for gates, nets, role in ROLES:
        if device.gate in gates and (nets is None or channel & nets):
            return role
    return "other"
