# ----------------------------------------------------------------------------
# model.py : behavioural model of the ISOCAN amplifier
# ----------------------------------------------------------------------------
# Equations follow "A Wideband Low-Noise Amplifier with Complementary
# Transistors" (section 3), extended where ISOCAN departs from it: cascoded aux
# pair, a follower AC-coupled to OUT with its own sink, a pole at Y, the gate
# charge at X, the load returned to a decoupled reference, the off-chip Lin
# and pad, and the mixer load.

from dataclasses import dataclass, field
from itertools import combinations
from math import comb

import numpy as np
from scipy import linalg, stats

from .checks import MeasurementError
from .fixtures import LIN, LIN_RESISTANCE, MIXER_BLOCK, MIXER_C, MIXER_R, PAD, SOURCE_BLOCK
from .rf import BOLTZMANN, KELVIN_OFFSET, T0, Z0

# ============================================================================
# Application circuit
# ============================================================================
# Source and mixer networks are those of benches/fixtures.sp.
Q_FREQUENCY = 4.5e9             # Hz
LIN_Q       = 2 * np.pi * Q_FREQUENCY * LIN / LIN_RESISTANCE

# Block nodes, in the order of every matrix below
X, Y, OUT, S5, LOUT, VREF = range(6)
NODES = ("x", "y", "out", "s5", "lout", "vref")
NODE_COUNT = len(NODES)

# Channel noise factor where no block run gives one
GAMMA = 1.0


def kelvin(celsius):
    return celsius + KELVIN_OFFSET


# ============================================================================
# Block parameters
# ============================================================================

class Path:
    """Current that one signal path draws from its node, as a power series.

    current = sum of c[j, k] u^j w^k about the operating point, with u the
    path's control voltage (X for the input and aux paths, M5's gate for the
    follower) and w the voltage at the node that the path drives (Y for the
    input path, OUT for the aux path, S5 for the follower and its sink).
    Path(c1, c2, c3) is the series in u alone.
    """

    def __init__(self, c1=0.0, c2=0.0, c3=0.0, coefficients=None):
        if coefficients is None:
            coefficients = np.zeros((4, 4))
            coefficients[1:, 0] = (c1, c2, c3)
        coefficients = np.array(coefficients, dtype=float)
        if coefficients.ndim != 2 or coefficients.shape[0] != coefficients.shape[1]:
            raise MeasurementError("path coefficients: expected a square table")
        self.coefficients = coefficients

    @property
    def order(self):
        return self.coefficients.shape[0] - 1

    @property
    def c1(self):
        return float(self.coefficients[1, 0])

    @property
    def c2(self):
        return float(self.coefficients[2, 0])

    @property
    def c3(self):
        return float(self.coefficients[3, 0]) if self.order >= 3 else 0.0

    def __repr__(self):
        return f"Path(c1={self.c1:.4g}, c2={self.c2:.4g}, c3={self.c3:.4g}, order={self.order})"


@dataclass
class Core:
    """Small-signal block of isocan_lna at X, Y, OUT, S5, LOUT and VREF.

    conductance and capacitance are the block's nodal matrices (Y = G + jwC),
    measured at one frequency well below the band. follower_gate maps the node
    voltages to M5's gate voltage through CC5. Each path has a current and a
    charge, both power series in the path's (u, w). The gates at X hold
    charge alone, over X and Y for the input stage's and over X and OUT for
    the aux pair's. M6 sinks the follower's current at S5, so its noise lands
    there with M5's, and gamma_follower is the noise at S5 over 4kT gm5, the
    sink's share included.
    """

    conductance: np.ndarray
    capacitance: np.ndarray
    follower_gate: np.ndarray
    input_path: Path
    aux_path: Path
    follower_path: Path
    temperature: float = 27.0
    input_charge: Path = field(default_factory=Path)
    aux_charge: Path = field(default_factory=Path)
    follower_charge: Path = field(default_factory=Path)
    input_gate_charge: Path = field(default_factory=Path)
    aux_gate_charge: Path = field(default_factory=Path)
    gamma_input: float = GAMMA
    gamma_output: float = GAMMA
    gamma_follower: float = GAMMA
    paths: dict = field(init=False)
    charges: dict = field(init=False)

    def __post_init__(self):
        for name in ("conductance", "capacitance"):
            matrix = np.asarray(getattr(self, name), dtype=float)
            if matrix.shape != (NODE_COUNT, NODE_COUNT) or not np.all(np.isfinite(matrix)):
                raise MeasurementError(f"{name}: expected a finite {NODE_COUNT} x {NODE_COUNT} matrix")
            setattr(self, name, matrix)
        gate = np.asarray(self.follower_gate, dtype=complex)
        if gate.shape != (NODE_COUNT,) or not np.all(np.isfinite(gate)):
            raise MeasurementError(f"follower_gate: expected {NODE_COUNT} finite entries")
        self.follower_gate = gate
        for path in (self.input_path, self.aux_path, self.follower_path, self.input_charge, self.aux_charge,
                     self.follower_charge, self.input_gate_charge, self.aux_gate_charge):
            if not np.all(np.isfinite(path.coefficients)):
                raise MeasurementError("path coefficients must be finite")
        self.paths = {"input": self.input_path, "aux": self.aux_path, "follower": self.follower_path,
                      "input_gate": Path(), "aux_gate": Path()}
        self.charges = {"input": self.input_charge, "aux": self.aux_charge, "follower": self.follower_charge,
                        "input_gate": self.input_gate_charge, "aux_gate": self.aux_gate_charge}

    # Named small-signal parameters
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
        """Conductance at OUT with RL taken out: gds of the aux pair and the servo's sense."""
        return self.conductance[OUT, OUT] - 1 / self.rl

    @property
    def g_s5(self):
        """Conductance at S5: gm5 + gmb5 + gds5 + gds6."""
        return self.conductance[S5, S5]

    @property
    def c_couple(self):
        """CC6A and CC6B from S5 to OUT."""
        return -self.capacitance[OUT, S5]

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
# Input stage and core gain in closed form
# ============================================================================

def stage_gain(gm_in, rf, ro):
    """A1 = -(gm_in Rf - 1) Ro / (Rf + Ro)."""
    return -(gm_in * rf - 1) * ro / (rf + ro)


def input_resistance(gm_in, rf, ro):
    """R_in = (Rf + Ro) / (1 + gm_in Ro), equation (4) without its approximation."""
    return (rf + ro) / (1 + gm_in * ro)


def follower_share(g_s5, coupling, frequency):
    """k = jwCc / (g_S5 + jwCc), the part of the follower's current that
    reaches OUT through the coupling capacitance, the rest being lost in g_S5."""
    admittance = 2j * np.pi * frequency * coupling
    return admittance / (g_s5 + admittance)


def core_gain(gm5, a1, gm_aux, y_out, share=1.0):
    """v_OUT / v_X = -(k gm5 |A1| + gm3 + gm4) / Y_OUT.

    Y_OUT holds the follower's source admittance g_S5 in series with Cc.
    """
    return -(share * gm5 * abs(a1) + gm_aux) / y_out


# ============================================================================
# Input network and load
# ============================================================================

def lin_resistance():
    return LIN_RESISTANCE


def source_impedance(frequency):
    """Source, DC block, Lin and its loss, in series up to the pad."""
    omega = 2 * np.pi * frequency
    return Z0 + 1 / (1j * omega * SOURCE_BLOCK) + 1j * omega * LIN + lin_resistance()


def mixer_admittance(frequency):
    omega = 2 * np.pi * frequency
    inside = 1 / MIXER_R + 1j * omega * MIXER_C
    return 1 / (1 / (1j * omega * MIXER_BLOCK) + 1 / inside)


# ============================================================================
# Nodal solution
# ============================================================================

def add_branch(matrix, first, second, admittance):
    """Stamp a two-terminal admittance between two nodes."""
    matrix[first, first] += admittance
    matrix[second, second] += admittance
    matrix[first, second] -= admittance
    matrix[second, first] -= admittance


def loaded_admittance(core, inductor, frequency):
    """Block matrix with pad and source at X, mixer at OUT and Lout from LOUT to VREF."""
    matrix = core.admittance(frequency).astype(complex)
    matrix[X, X] += 2j * np.pi * frequency * PAD + 1 / source_impedance(frequency)
    matrix[OUT, OUT] += mixer_admittance(frequency)
    add_branch(matrix, LOUT, VREF, inductor.admittance(frequency))
    return matrix


def transfer(core, inductor, frequency):
    """Node voltages for 1 V of source EMF, and the transfer impedances.

    Returns (voltages, impedance): voltages[n] is node n per volt of EMF, and
    impedance[n, m] is node n's voltage per ampere injected at node m, with the
    source at rest.
    """
    impedance = np.linalg.inv(loaded_admittance(core, inductor, frequency))
    drive = np.zeros(NODE_COUNT, dtype=complex)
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
        add_branch(matrix, LOUT, VREF, inductor.admittance(frequency))
        kept = [X, OUT]
        inner = [node for node in range(NODE_COUNT) if node not in kept]
        reduced = (matrix[np.ix_(kept, kept)]
                   - matrix[np.ix_(kept, inner)] @ np.linalg.solve(matrix[np.ix_(inner, inner)],
                                                                  matrix[np.ix_(inner, kept)]))
        result.append(reduced)
    return np.array(result)


# ============================================================================
# Noise
# ============================================================================

def noise_sources(core, inductor, frequency, gamma=None):
    """Current noise densities (A^2/Hz) as (node vector, density) pairs.

    The paper's equation (2) counts the channel noise of the input, aux and
    follower devices, Rf and RL. ISOCAN adds the follower's sink, the
    reference string under Lout, and the losses of Lin, Lout and the mixer
    load, each passive one-port as 4kT Re(Y) across its terminals. The
    devices at Y, OUT and S5 take the core's gamma_input, gamma_output and
    gamma_follower, unless one gamma is given for all, which leaves the sink
    out.
    """
    temperature = kelvin(core.temperature)
    four_kt = 4 * BOLTZMANN * temperature
    at_input = core.gamma_input if gamma is None else gamma
    at_output = core.gamma_output if gamma is None else gamma
    at_follower = core.gamma_follower if gamma is None else gamma
    sources = []

    def across(first, second, density):
        vector = np.zeros(NODE_COUNT, dtype=complex)
        vector[first] = 1
        if second is not None:
            vector[second] = -1
        sources.append((vector, density))

    across(X, Y, four_kt / core.rf)
    across(Y, None, four_kt * at_input * core.gm_in)
    across(OUT, None, four_kt * at_output * core.gm_aux)
    across(S5, None, four_kt * at_follower * core.gm5)
    across(OUT, LOUT, four_kt / core.rl)
    across(LOUT, VREF, four_kt * inductor.admittance(frequency).real)
    across(VREF, None, four_kt * core.conductance[VREF, VREF])
    across(OUT, None, four_kt * mixer_admittance(frequency).real)

    # Lin's loss sits in series with the source, so it enters as a Norton
    # current at X through the source branch.
    branch = source_impedance(frequency)
    across(X, None, four_kt * lin_resistance() / abs(branch) ** 2)
    return sources


def noise_factor(core, inductor, frequency, gamma=None):
    """F = 1 + (output noise less the source's) / (source noise at 290 K), equation (3)."""
    voltages, impedance = transfer(core, inductor, frequency)
    output = sum(density * abs(impedance[OUT] @ vector) ** 2
                 for vector, density in noise_sources(core, inductor, frequency, gamma))
    source = 4 * BOLTZMANN * T0 * Z0 * abs(voltages[OUT]) ** 2
    return float(1 + output / source)


def noise_figure_db(core, inductor, frequency, gamma=None):
    return float(10 * np.log10(noise_factor(core, inductor, frequency, gamma)))


def channel_gamma(density, temperature, resistive, transconductance):
    """Channel noise factor from a short-circuit noise current at a node.

    density is the node's noise current (A^2/Hz) with every other node held,
    resistive the conductance of the resistors that feed the same node, and
    transconductance that of the devices whose noise the model puts there.
    """
    four_kt = 4 * BOLTZMANN * kelvin(temperature)
    gamma = (density / four_kt - resistive) / transconductance
    if not np.isfinite(gamma) or gamma <= 0:
        raise MeasurementError(f"channel noise factor {gamma:.4g} is not positive")
    return float(gamma)


# ============================================================================
# Nonlinearity
# ============================================================================

PATH_NODE = {"input": Y, "aux": OUT, "follower": S5, "input_gate": X, "aux_gate": X}


def controls(core, voltages):
    """(u, w) of each path from the node voltages."""
    gate = core.follower_gate @ voltages
    return {"input": (voltages[X], voltages[Y]),
            "aux": (voltages[X], voltages[OUT]),
            "follower": (gate, voltages[S5]),
            "input_gate": (voltages[X], voltages[Y]),
            "aux_gate": (voltages[X], voltages[OUT])}


def symmetric_form(path, arguments):
    """The path's terms of degree len(arguments) as a symmetric multilinear form.

    Each argument is a (u, w) pair of phasors. A term c u^j w^k takes u from j
    of the arguments and w from the rest, averaged over every such choice.
    """
    degree = len(arguments)
    total = 0j
    for power in range(max(0, degree - path.order), min(degree, path.order) + 1):
        coefficient = path.coefficients[power, degree - power]
        if coefficient == 0:
            continue
        value = 0j
        for chosen in combinations(range(degree), power):
            term = 1 + 0j
            for index, (u, w) in enumerate(arguments):
                term *= u if index in chosen else w
            value += term
        total += coefficient * value / comb(degree, power)
    return total


def response(core, inductor, frequency, currents):
    """Node voltages of currents drawn at each path's node, the source at rest.

    A negative frequency gives the conjugate of the positive one's response,
    as every admittance of the network is a function of j omega.
    """
    _, impedance = transfer(core, inductor, frequency)
    drive = np.zeros(NODE_COUNT, dtype=complex)
    for name, current in currents.items():
        drive[PATH_NODE[name]] -= current
    return impedance @ drive


def product_at_output(core, inductor, frequency, currents):
    """Output voltage of distortion currents injected at each path's node."""
    return response(core, inductor, frequency, currents)[OUT]


def emf_dbm(amplitude):
    """Available power of a 50 ohm source of this EMF amplitude."""
    return float(10 * np.log10(amplitude ** 2 / (8 * Z0) / 1e-3))


def referred_product(core, inductor, frequency, currents):
    """Distortion at OUT divided by the gain to OUT at the product's frequency."""
    output = product_at_output(core, inductor, frequency, currents)
    wanted, _ = transfer(core, inductor, frequency)
    return abs(output / wanted[OUT])


def distortion(core, frequency, arguments, scale=1.0):
    """Currents drawn at each path's node at frequency by its terms of one degree.

    arguments holds each path's (u, w) pairs, one for each factor of the
    product, so their count is the degree. A charge term adds j omega times
    the same form.
    """
    omega = 2 * np.pi * frequency
    return {name: scale * (symmetric_form(core.paths[name], pairs)
                           + 1j * omega * symmetric_form(core.charges[name], pairs))
            for name, pairs in arguments.items()}


def conjugate(control):
    return {name: tuple(np.conj(value) for value in pair) for name, pair in control.items()}


def iip2_dbm(core, inductor, first, second):
    """IIP2 for tones at first and second, the product at their sum.

    Each path's second-order current is carried to OUT by the network at the
    sum frequency and referred to the source through the gain there. The
    intercept is the EMF at which that input-referred product equals a tone.
    """
    tone_a, _ = transfer(core, inductor, first)
    tone_b, _ = transfer(core, inductor, second)
    control_a, control_b = controls(core, tone_a), controls(core, tone_b)
    product = first + second
    currents = distortion(core, product, {name: [control_a[name], control_b[name]] for name in core.paths})
    referred = referred_product(core, inductor, product, currents)
    if referred == 0:
        raise MeasurementError("no second-order product, so IIP2 is unbounded")
    return emf_dbm(1 / referred)


def iip3_dbm(core, inductor, first, second):
    """IIP3 for tones at first and second, the product at 2 first - second.

    The third-order terms act on the tones directly. The second-order terms
    act twice: their products at the difference and double frequencies set
    node voltages, which mix once more with the tones.
    """
    tone_a, _ = transfer(core, inductor, first)
    tone_b, _ = transfer(core, inductor, second)
    control_a = controls(core, tone_a)
    control_b = conjugate(controls(core, tone_b))
    product = 2 * first - second
    currents = distortion(core, product, {name: [control_a[name], control_a[name], control_b[name]]
                                          for name in core.paths}, 0.75)

    # second-order terms mixed again
    difference_currents = distortion(core, first - second, {name: [control_a[name], control_b[name]]
                                                             for name in core.paths})
    double_currents = distortion(core, 2 * first, {name: [control_a[name], control_a[name]]
                                                   for name in core.paths}, 0.5)
    if any(difference_currents.values()) or any(double_currents.values()):
        if first == second:
            raise MeasurementError("IIP3 with second-order terms needs two distinct tones")
        difference = controls(core, response(core, inductor, first - second, difference_currents))
        double = controls(core, response(core, inductor, 2 * first, double_currents))
        for name, value in distortion(core, product, {name: [control_a[name], difference[name]]
                                                      for name in core.paths}).items():
            currents[name] += value
        for name, value in distortion(core, product, {name: [control_b[name], double[name]]
                                                      for name in core.paths}).items():
            currents[name] += value

    referred = referred_product(core, inductor, product, currents)
    if referred == 0:
        raise MeasurementError("no third-order product, so IIP3 is unbounded")
    return emf_dbm(np.sqrt(1 / referred))


def worse_iip3_dbm(core, inductor, first, second):
    """The lower IIP3 of the two products, at 2 first - second and 2 second - first."""
    return min(iip3_dbm(core, inductor, first, second), iip3_dbm(core, inductor, second, first))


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


def power_surface(control, node, current, order=5):
    """Least-squares fit of current(control, node) of total degree order.

    Both voltages are offsets from the operating point. The constant term is
    fitted and dropped. Each voltage is scaled to its span before the fit to
    keep the system well conditioned.
    """
    control, node, current = (np.asarray(values, dtype=float).ravel() for values in (control, node, current))
    powers = [(j, k) for j in range(order + 1) for k in range(order + 1 - j)]
    if not control.size == node.size == current.size or control.size < len(powers) + 2:
        raise MeasurementError("grid: too few or mismatched points for the fit")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(node)) and np.all(np.isfinite(current))):
        raise MeasurementError("grid: holds NaN or infinity")
    if not (control.min() < 0 < control.max() and node.min() < 0 < node.max()):
        raise MeasurementError("grid: does not straddle the operating point")

    control_span, node_span = np.abs(control).max(), np.abs(node).max()
    design = np.column_stack([(control / control_span) ** j * (node / node_span) ** k for j, k in powers])
    solution, _, rank, _ = linalg.lstsq(design, current)
    if rank < len(powers):
        raise MeasurementError("grid: the points do not fix every term of the fit")

    coefficients = np.zeros((order + 1, order + 1))
    for (j, k), value in zip(powers, solution):
        coefficients[j, k] = value / (control_span ** j * node_span ** k)
    coefficients[0, 0] = 0.0
    return Path(coefficients=coefficients)


def charge_surface(control, node, by_control, by_node, order=4):
    """Least-squares fit of a charge q(control, node) to its two capacitances.

    by_control and by_node are dq/du and dq/dw at each grid point (from the
    reactive currents of small-signal runs there). Both sets are fitted at
    once, so a charge function exists even where the two disagree slightly.
    """
    control, node, by_control, by_node = (np.asarray(values, dtype=float).ravel()
                                          for values in (control, node, by_control, by_node))
    powers = [(j, k) for j in range(order + 1) for k in range(order + 1 - j) if j + k > 0]
    if not control.size == node.size == by_control.size == by_node.size or 2 * control.size < len(powers) + 2:
        raise MeasurementError("charge grid: too few or mismatched points for the fit")
    if not all(np.all(np.isfinite(values)) for values in (control, node, by_control, by_node)):
        raise MeasurementError("charge grid: holds NaN or infinity")
    if not (control.min() < 0 < control.max() and node.min() < 0 < node.max()):
        raise MeasurementError("charge grid: does not straddle the operating point")

    control_span, node_span = np.abs(control).max(), np.abs(node).max()
    u, w = control / control_span, node / node_span

    def monomial(base, power):
        return base ** power if power > 0 else np.ones_like(base)

    def derivative(base, power):
        return power * base ** (power - 1) if power > 0 else np.zeros_like(base)

    # each column in scaled units, rows scaled back to farads per volt
    upper = np.column_stack([derivative(u, j) * monomial(w, k) / control_span for j, k in powers])
    lower = np.column_stack([monomial(u, j) * derivative(w, k) / node_span for j, k in powers])
    design = np.vstack([upper, lower])
    measured = np.concatenate([by_control, by_node])
    solution, _, rank, _ = linalg.lstsq(design, measured)
    if rank < len(powers):
        raise MeasurementError("charge grid: the points do not fix every term of the fit")

    coefficients = np.zeros((order + 1, order + 1))
    for (j, k), value in zip(powers, solution):
        coefficients[j, k] = value / (control_span ** j * node_span ** k)
    return Path(coefficients=coefficients)


def gate_division(gate_map, node=X):
    """Fraction of a node's voltage that reaches a gate, from the gate's map."""
    value = complex(gate_map[node])
    if not np.isfinite(value) or not 0 < value.real <= 1:
        raise MeasurementError(f"gate division {value.real:.4g} is outside 0 to 1")
    return value.real


# ============================================================================
# Wake-up
# ============================================================================

def settling_tau(time, value, start):
    """Time constant of the last approach of value to its end value.

    A straight line is fitted to log|value - end| from start until the error
    falls under 0.1% of the end value, where the step's resolution ends. The
    fit stays in the log domain, because a servo that overshoots passes
    through zero error, and a fit of the exponential itself would hang on
    those points.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    error = np.abs(value - final)
    window = (time >= start) & (error > 1e-3 * abs(final))
    if np.count_nonzero(window) < 5:
        raise MeasurementError("settling: too few points above the end value's resolution")
    line = stats.linregress(time[window], np.log(error[window]))
    if not line.slope < 0:
        raise MeasurementError("settling: the step does not settle")
    return float(-1 / line.slope)


def settled_error(time, value, start, tau, at):
    """Relative error at time at, extrapolated from start with time constant tau."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    initial = float(np.interp(start, time, value))
    return abs(initial - final) / abs(final) * np.exp(-(at - start) / tau)
