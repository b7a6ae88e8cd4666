# ----------------------------------------------------------------------------
# model.py : behavioural model of the ISOCAN amplifier
# ----------------------------------------------------------------------------
# Equations follow "A Wideband Low-Noise Amplifier with Complementary
# Transistors" (section 3), extended where ISOCAN departs from it: cascoded aux
# pair, a follower whose output admittance loads OUT, a pole at Y, the
# off-chip Lin and pad, and the mixer load.

from dataclasses import dataclass, field

import numpy as np

from .checks import MeasurementError
from .rf import BOLTZMANN, KELVIN_OFFSET, MIXER_C, MIXER_R, T0, Z0

# ============================================================================
# Application circuit
# ============================================================================
DC_BLOCK    = 10e-12            # F, source side and mixer side
LIN         = 1.2e-9            # H, off-chip series inductor
LIN_Q       = 15                # at 4.5 GHz
PAD         = 100e-15           # F
Q_FREQUENCY = 4.5e9             # Hz

# Block nodes, in the order of every matrix below
X, Y, OUT, LOUT = range(4)
NODES = ("x", "y", "out", "lout")

# Channel noise factor of the short-channel devices, taken once for all paths
GAMMA = 1.0


def kelvin(celsius):
    return celsius + KELVIN_OFFSET


# ============================================================================
# Block parameters
# ============================================================================

@dataclass
class Path:
    """Current that one signal path draws from its node, as a power series.

    current = c1 u + c2 u^2 + c3 u^3 about the operating point, with u the
    path's control voltage (X for the input and aux paths, the gate-source
    voltage for the follower).
    """

    c1: float
    c2: float
    c3: float


@dataclass
class Core:
    """Small-signal block of isocan_lna at X, Y, OUT and LOUT.

    conductance and capacitance are the block's nodal matrices (Y = G + jwC),
    measured at one frequency well below the band. follower_gate maps the node
    voltages to M5's gate voltage through CC5.
    """

    conductance: np.ndarray
    capacitance: np.ndarray
    follower_gate: np.ndarray
    input_path: Path
    aux_path: Path
    follower_path: Path
    temperature: float = 27.0
    paths: dict = field(init=False)

    def __post_init__(self):
        for name in ("conductance", "capacitance"):
            matrix = np.asarray(getattr(self, name), dtype=float)
            if matrix.shape != (4, 4) or not np.all(np.isfinite(matrix)):
                raise MeasurementError(f"{name}: expected a finite 4 x 4 matrix")
            setattr(self, name, matrix)
        gate = np.asarray(self.follower_gate, dtype=complex)
        if gate.shape != (4,) or not np.all(np.isfinite(gate)):
            raise MeasurementError("follower_gate: expected four finite entries")
        self.follower_gate = gate
        for path in (self.input_path, self.aux_path, self.follower_path):
            if not all(np.isfinite([path.c1, path.c2, path.c3])):
                raise MeasurementError("path coefficients must be finite")
        self.paths = {"input": self.input_path, "aux": self.aux_path, "follower": self.follower_path}

    # Named parameters of section 1
    @property
    def rf(self):
        return -1 / self.conductance[X, Y]

    @property
    def gm_in(self):
        return self.conductance[Y, X] + 1 / self.rf

    @property
    def ro(self):
        return 1 / (self.conductance[Y, Y] - 1 / self.rf)

    @property
    def gm_aux(self):
        return self.conductance[OUT, X]

    @property
    def gm5(self):
        return -self.follower_path.c1

    @property
    def rl(self):
        return -1 / self.conductance[OUT, LOUT]

    @property
    def g_out(self):
        """Conductance at OUT with RL taken out: gm5 + gmb5 + gds5 + gds_aux."""
        return self.conductance[OUT, OUT] - 1 / self.rl

    @property
    def c_x(self):
        return self.capacitance[X, X]

    @property
    def c_y(self):
        return self.capacitance[Y, Y]

    @property
    def c_out(self):
        return self.capacitance[OUT, OUT]

    def admittance(self, frequency):
        return self.conductance + 2j * np.pi * frequency * self.capacitance


@dataclass
class Inductor:
    """Output inductor model: L with series R, shunted by its winding C."""

    inductance: float
    resistance: float
    capacitance: float

    def admittance(self, frequency):
        omega = 2 * np.pi * frequency
        return 1 / (self.resistance + 1j * omega * self.inductance) + 1j * omega * self.capacitance


# ============================================================================
# Section 1 in closed form
# ============================================================================

def stage_gain(gm_in, rf, ro):
    """A1 = -(gm_in Rf - 1) Ro / (Rf + Ro)."""
    return -(gm_in * rf - 1) * ro / (rf + ro)


def input_resistance(gm_in, rf, ro):
    """R_in = (Rf + Ro) / (1 + gm_in Ro), equation (4) without its approximation."""
    return (rf + ro) / (1 + gm_in * ro)


def core_gain(gm5, a1, gm_aux, y_out):
    """v_OUT / v_X = -(gm5 |A1| + gm3 + gm4) / Y_OUT."""
    return -(gm5 * abs(a1) + gm_aux) / y_out


# ============================================================================
# Input network and load
# ============================================================================

def lin_resistance(inductance=LIN, quality=LIN_Q):
    return 2 * np.pi * Q_FREQUENCY * inductance / quality


def source_impedance(frequency):
    """Source, DC block, Lin and its loss, in series up to the pad."""
    omega = 2 * np.pi * frequency
    return Z0 + 1 / (1j * omega * DC_BLOCK) + 1j * omega * LIN + lin_resistance()


def mixer_admittance(frequency):
    omega = 2 * np.pi * frequency
    inside = 1 / MIXER_R + 1j * omega * MIXER_C
    return 1 / (1 / (1j * omega * DC_BLOCK) + 1 / inside)


# ============================================================================
# Nodal solution
# ============================================================================

def loaded_admittance(core, inductor, frequency):
    """Block matrix with pad and source at X, mixer at OUT and Lout at LOUT."""
    matrix = core.admittance(frequency).astype(complex)
    matrix[X, X] += 2j * np.pi * frequency * PAD + 1 / source_impedance(frequency)
    matrix[OUT, OUT] += mixer_admittance(frequency)
    matrix[LOUT, LOUT] += inductor.admittance(frequency)
    return matrix


def transfer(core, inductor, frequency):
    """Node voltages for 1 V of source EMF, and the transfer impedances.

    Returns (voltages, impedance): voltages[n] is node n per volt of EMF, and
    impedance[n, m] is node n's voltage per ampere injected at node m, with the
    source at rest.
    """
    impedance = np.linalg.inv(loaded_admittance(core, inductor, frequency))
    drive = np.zeros(4, dtype=complex)
    drive[X] = 1 / source_impedance(frequency)
    return impedance @ drive, impedance


def gain_db(core, inductor, frequency):
    """Gain 2 V(OUT) / V(EMF), as the benches define it."""
    voltages, _ = transfer(core, inductor, frequency)
    return float(20 * np.log10(2 * abs(voltages[OUT])))


def two_port(core, inductor, frequencies):
    """Admittance two-port of the macro between RFIN and RFOUT, Lout fitted."""
    result = []
    for frequency in frequencies:
        matrix = core.admittance(frequency).astype(complex)
        matrix[LOUT, LOUT] += inductor.admittance(frequency)
        kept = [X, OUT]
        inner = [Y, LOUT]
        reduced = (matrix[np.ix_(kept, kept)]
                   - matrix[np.ix_(kept, inner)] @ np.linalg.solve(matrix[np.ix_(inner, inner)],
                                                                  matrix[np.ix_(inner, kept)]))
        result.append(reduced)
    return np.array(result)


# ============================================================================
# Noise
# ============================================================================

def noise_sources(core, inductor, frequency, gamma=GAMMA):
    """Current noise densities (A^2/Hz) as (node vector, density) pairs.

    The paper's equation (2) counts the channel noise of the input, aux and
    follower devices, Rf and RL. ISOCAN adds the losses of Lin, Lout and the
    mixer load, each passive one-port as 4kT Re(Y) across its terminals.
    """
    temperature = kelvin(core.temperature)
    four_kt = 4 * BOLTZMANN * temperature
    sources = []

    def across(first, second, density):
        vector = np.zeros(4, dtype=complex)
        vector[first] = 1
        if second is not None:
            vector[second] = -1
        sources.append((vector, density))

    across(X, Y, four_kt / core.rf)
    across(Y, None, four_kt * gamma * core.gm_in)
    across(OUT, None, four_kt * gamma * core.gm_aux)
    across(OUT, None, four_kt * gamma * core.gm5)
    across(OUT, LOUT, four_kt / core.rl)
    across(LOUT, None, four_kt * inductor.admittance(frequency).real)
    across(OUT, None, four_kt * mixer_admittance(frequency).real)

    # Lin's loss sits in series with the source, so it enters as a Norton
    # current at X through the source branch.
    branch = source_impedance(frequency)
    across(X, None, four_kt * lin_resistance() / abs(branch) ** 2)
    return sources


def noise_factor(core, inductor, frequency, gamma=GAMMA):
    """F = 1 + (output noise less the source's) / (source noise at 290 K), equation (3)."""
    voltages, impedance = transfer(core, inductor, frequency)
    output = sum(density * abs(impedance[OUT] @ vector) ** 2
                 for vector, density in noise_sources(core, inductor, frequency, gamma))
    source = 4 * BOLTZMANN * T0 * Z0 * abs(voltages[OUT]) ** 2
    return float(1 + output / source)


def noise_figure_db(core, inductor, frequency, gamma=GAMMA):
    return float(10 * np.log10(noise_factor(core, inductor, frequency, gamma)))


# ============================================================================
# Nonlinearity
# ============================================================================

def controls(core, voltages):
    """Control voltage of each path from the node voltages."""
    gate = core.follower_gate @ voltages
    return {"input": voltages[X], "aux": voltages[X], "follower": gate - voltages[OUT]}


PATH_NODE = {"input": Y, "aux": OUT, "follower": OUT}


def product_at_output(core, inductor, frequency, currents):
    """Output voltage of distortion currents injected at each path's node."""
    _, impedance = transfer(core, inductor, frequency)
    drive = np.zeros(4, dtype=complex)
    for name, current in currents.items():
        drive[PATH_NODE[name]] -= current
    return impedance[OUT] @ drive


def emf_dbm(amplitude):
    """Available power of a 50 ohm source of this EMF amplitude."""
    return float(10 * np.log10(amplitude ** 2 / (8 * Z0) / 1e-3))


def iip2_dbm(core, inductor, first, second):
    """IIP2 for tones at first and second, the product at their sum.

    Each path's current c2 u_a u_b is carried to OUT by the network at the sum
    frequency and referred to the source through the gain there. The
    intercept is the EMF at which that input-referred product equals a tone.
    """
    product_frequency = first + second
    tone_a, _ = transfer(core, inductor, first)
    tone_b, _ = transfer(core, inductor, second)
    control_a, control_b = controls(core, tone_a), controls(core, tone_b)
    currents = {name: path.c2 * control_a[name] * control_b[name] for name, path in core.paths.items()}
    output = product_at_output(core, inductor, product_frequency, currents)
    wanted, _ = transfer(core, inductor, product_frequency)
    referred = abs(output / wanted[OUT])
    if referred == 0:
        raise MeasurementError("no second-order product, so IIP2 is unbounded")
    return emf_dbm(1 / referred)


def iip3_dbm(core, inductor, first, second):
    """IIP3 for tones at first and second, the product at 2 first - second.

    Only the third-order terms of each path count. Second-order products mixed
    again at the difference and double frequencies are left out.
    """
    product_frequency = 2 * first - second
    tone_a, _ = transfer(core, inductor, first)
    tone_b, _ = transfer(core, inductor, second)
    control_a, control_b = controls(core, tone_a), controls(core, tone_b)
    currents = {name: 0.75 * path.c3 * control_a[name] ** 2 * np.conj(control_b[name])
                for name, path in core.paths.items()}
    output = product_at_output(core, inductor, product_frequency, currents)
    wanted, _ = transfer(core, inductor, product_frequency)
    referred = abs(output / wanted[OUT])
    if referred == 0:
        raise MeasurementError("no third-order product, so IIP3 is unbounded")
    return emf_dbm(np.sqrt(1 / referred))


def power_series(voltage, current, order=5):
    """Fit current(voltage) about zero and return Path(c1, c2, c3)."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < order + 2:
        raise MeasurementError("sweep: too few or mismatched points for the fit")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("sweep: holds NaN or infinity")
    if not voltage.min() < 0 < voltage.max():
        raise MeasurementError("sweep: does not straddle the operating point")
    coefficients = np.polynomial.polynomial.polyfit(voltage, current - np.interp(0, voltage, current), order)
    return Path(float(coefficients[1]), float(coefficients[2]), float(coefficients[3]))


# ============================================================================
# Wake-up
# ============================================================================

def settling_tau(time, value, start):
    """Time constant of the last approach of value to its end value.

    A straight line is fitted to log|value - end| from start until the error
    falls under 0.1% of the end value, where the step's resolution ends.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    error = np.abs(value - final)
    window = (time >= start) & (error > 1e-3 * abs(final))
    if np.count_nonzero(window) < 5:
        raise MeasurementError("settling: too few points above the end value's resolution")
    slope, _ = np.polyfit(time[window], np.log(error[window]), 1)
    if slope >= 0:
        raise MeasurementError("settling: the step does not settle")
    return float(-1 / slope)


def settled_error(time, value, start, tau, at):
    """Relative error at time at, extrapolated from start with time constant tau."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    initial = float(np.interp(start, time, value))
    return abs(initial - final) / abs(final) * np.exp(-(at - start) / tau)
