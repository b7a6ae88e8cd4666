# ----------------------------------------------------------------------------
# fixtures.py : source network and mixer load from the bench fixtures
# ----------------------------------------------------------------------------

import ast
import operator
import re
from pathlib import Path

from .checks import MeasurementError

FIXTURES = Path(__file__).resolve().parent.parent / "benches/fixtures.sp"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


# ============================================================================
# Values
# ============================================================================

def number(text):
    """A SPICE number with its scale suffix, 10p or 1.2n or 1k."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def expression(text, parameters):
    """Arithmetic of numbers and earlier parameters, as in {2 * lin_h / 15}."""
    source = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])\b",
                    lambda match: repr(number(match.group(0))), text.strip().lower())
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as error:
        raise MeasurementError(f"expression '{text}' does not parse") from error

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in parameters:
                raise MeasurementError(f"expression '{text}' names the unknown parameter {node.id}")
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise MeasurementError(f"expression '{text}' holds more than arithmetic")

    return evaluate(tree)


def value(text, parameters):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return expression(text[1:-1], parameters)
    return number(text)


# ============================================================================
# Deck
# ============================================================================

def read(path=FIXTURES):
    """Element values of each subcircuit, keyed (subcircuit, element).

    Every line must be a comment, a parameter, a subcircuit bound or a two-
    terminal R, L or C, so a line that the reader cannot place fails the read.
    """
    path = Path(path)
    parameters, elements = {}, {}
    subcircuit = None
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        keyword = fields[0].lower()
        where = f"{path}:{number_of_line}"
        if keyword == ".param":
            match = re.match(r"^\.param\s+(\w+)\s*=\s*(.+)$", text, re.IGNORECASE)
            if not match:
                raise MeasurementError(f"{where}: parameter line not read")
            parameters[match.group(1).lower()] = value(match.group(2), parameters)
        elif keyword == ".subckt":
            if subcircuit is not None or len(fields) < 2:
                raise MeasurementError(f"{where}: subcircuit opens inside another or without a name")
            subcircuit = fields[1].lower()
        elif keyword == ".ends":
            if subcircuit is None:
                raise MeasurementError(f"{where}: .ends outside a subcircuit")
            subcircuit = None
        elif keyword[0] in "rlc" and len(fields) == 4 and subcircuit is not None:
            elements[(subcircuit, keyword)] = value(fields[3], parameters)
        else:
            raise MeasurementError(f"{where}: line not read: {text}")
    if subcircuit is not None:
        raise MeasurementError(f"{path}: subcircuit {subcircuit} is not closed")
    return elements


def element(elements, subcircuit, name):
    try:
        result = elements[(subcircuit, name)]
    except KeyError:
        raise MeasurementError(f"{FIXTURES}: {name.upper()} of {subcircuit} not found") from None
    if not result > 0:
        raise MeasurementError(f"{FIXTURES}: {name.upper()} of {subcircuit} is {result}, not positive")
    return result


# ============================================================================
# Application circuit
# ============================================================================
ELEMENTS = read()

SOURCE_BLOCK     = element(ELEMENTS, "input_network", "cdc")     # F
LIN              = element(ELEMENTS, "input_network", "lin")     # H
LIN_RESISTANCE   = element(ELEMENTS, "input_network", "rlin")    # ohm
PAD              = element(ELEMENTS, "input_network", "cpad")    # F
MIXER_BLOCK      = element(ELEMENTS, "mixer_load", "ccm")        # F
MIXER_R          = element(ELEMENTS, "mixer_load", "rmix")       # ohm
MIXER_C          = element(ELEMENTS, "mixer_load", "cmix")       # F
