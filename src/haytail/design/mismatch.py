"""Local mismatch of mirror devices."""

import argparse
import ast
import itertools
import json
import math
import re
import statistics
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from haytail import gmid, spice

ROOT = Path(__file__).resolve().parents[3]
DEVICES = ("nfet_01v8", "pfet_01v8")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP = 27.0
SUPPLY = 1.8
SAMPLES = 40
SEED = 1

# The kit's cards give lmin, lmax, wmin and wmax in metres, so a finger drawn in um is scaled.
MICRON = 1e-6

# ngspice 45 counts a size within 1 nm of a bin edge as inside and takes the last card defined
# that holds it, so a finger on an edge (L 0.5 um, W 5 um) lands in the bins below the edge.
BIN_EDGE = 1e-9

# terms the prediction knows, by the parameter that carries them
INSTANCE_TERMS = {"delvto": "vth0"}
MODEL_TERMS = {"vth0": "vth0", "voff": "voff", "nfactor": "nfactor", "toxe": "toxe"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(?![\w.])")
NAME = re.compile(r"(?<![\w.])[a-z_]\w*")
RANDOM = ("agauss", "gauss", "aunif", "unif", "limit")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
             "log10": math.log10, "abs": abs, "min": min, "max": max, "pow": math.pow}


class MismatchError(ValueError):
    """A model library, expression or check that cannot be read or run."""


# Expressions


@dataclass(frozen=True)
class Linear:
    """A value that is a constant plus multiples of unit Gaussian draws."""

    constant: float
    draws: tuple = ()

    def combine(self, other, sign):
        merged = dict(self.draws)
        for draw, step in other.draws:
            merged[draw] = merged.get(draw, 0.0) + sign * step
        return Linear(self.constant + sign * other.constant, tuple(merged.items()))

    def scale(self, factor):
        return Linear(self.constant * factor,
                      tuple((draw, step * factor) for draw, step in self.draws))

    @property
    def varies(self):
        return any(step != 0.0 for _, step in self.draws)


def spice_expression(text):
    """A SPICE expression rewritten for Python's parser, names in lower case."""
    text = text.strip().lower()
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        text = text[1:-1]
    text = text.replace("^", "**").replace("{", "(").replace("}", ")")
    return NUMBER.sub(lambda match: repr(float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)), text)


class Scope:
    """Parameters visible at one level of the library, evaluated on demand."""

    def __init__(self, label, definitions, parent=None, fixed=None):
        self.label = label
        self.definitions = definitions
        self.parent = parent
        self.values = {name: Linear(float(value)) for name, value in (fixed or {}).items()}
        self.busy = set()

    def find(self, name):
        scope = self
        while scope is not None:
            if name in scope.values or name in scope.definitions:
                return scope
            scope = scope.parent
        return None

    def value(self, name, where):
        scope = self.find(name)
        if scope is None:
            raise MismatchError(f"{where}: no parameter {name!r} is defined")
        return scope.resolve(name)

    def resolve(self, name):
        if name in self.values:
            return self.values[name]
        text, origin = self.definitions[name]
        if name in self.busy:
            raise MismatchError(f"{origin}: parameter {name!r} refers to itself")
        self.busy.add(name)
        try:
            result = self.evaluate(text, f"{origin} ({name})", f"{self.label}:{name}")
        finally:
            self.busy.discard(name)
        self.values[name] = result
        return result

    def random(self, text, seen=None):
        """Whether an expression reaches a random function, directly or through parameters."""
        seen = set() if seen is None else seen
        for name in NAME.findall(text.lower()):
            if name in RANDOM:
                return True
            if name in seen or name in FUNCTIONS:
                continue
            seen.add(name)
            scope = self.find(name)
            if scope is None or name in scope.values:
                continue
            if scope.random(scope.definitions[name][0], seen):
                return True
        return False

    def evaluate(self, text, where, label):
        """The linear form of one expression, each random call a draw of its own."""
        try:
            tree = ast.parse(spice_expression(text), mode="eval")
        except SyntaxError:
            raise MismatchError(f"{where}: cannot parse the expression {text!r}") from None
        counter = itertools.count()

        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return Linear(float(node.value))
            if isinstance(node, ast.Name):
                if node.id == "pi":
                    return Linear(math.pi)
                return self.value(node.id, where)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
                operand = walk(node.operand)
                return operand.scale(-1.0) if isinstance(node.op, ast.USub) else operand
            if isinstance(node, ast.BinOp):
                return binary(node.op, walk(node.left), walk(node.right))
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
                return call(node.func.id, [walk(argument) for argument in node.args])
            raise MismatchError(f"{where}: cannot evaluate {ast.unparse(node)!r} in {text!r}")

        def constant(value, what):
            if value.varies:
                raise MismatchError(f"{where}: {what} of a random draw in {text!r} is not "
                                    f"linear, so no standard deviation follows from it")
            return value.constant

        def binary(operator, left, right):
            if isinstance(operator, ast.Add):
                return left.combine(right, 1.0)
            if isinstance(operator, ast.Sub):
                return left.combine(right, -1.0)
            if isinstance(operator, ast.Mult):
                if not left.varies:
                    return right.scale(left.constant)
                return left.scale(constant(right, "a product"))
            if isinstance(operator, ast.Div):
                divisor = constant(right, "a quotient")
                if divisor == 0.0:
                    raise MismatchError(f"{where}: division by zero in {text!r}")
                return left.scale(1.0 / divisor)
            if isinstance(operator, ast.Pow):
                return Linear(constant(left, "a power") ** constant(right, "a power"))
            raise MismatchError(f"{where}: cannot evaluate the operator in {text!r}")

        def call(function, arguments):
            if function in ("agauss", "gauss"):
                if len(arguments) != 3:
                    raise MismatchError(f"{where}: {function} takes three arguments in {text!r}")
                nominal, spread, sigmas = (constant(argument, function) for argument in arguments)
                if sigmas == 0.0:
                    raise MismatchError(f"{where}: {function} with zero sigmas in {text!r}")
                step = spread / sigmas if function == "agauss" else nominal * spread / sigmas
                return Linear(nominal, ((f"{label}#{next(counter)}", step),))
            if function in FUNCTIONS:
                values = [constant(argument, function) for argument in arguments]
                try:
                    return Linear(float(FUNCTIONS[function](*values)))
                except (TypeError, ValueError, OverflowError) as error:
                    raise MismatchError(f"{where}: {function} fails in {text!r} ({error})") from None
            raise MismatchError(f"{where}: function {function!r} in {text!r} is not handled")

        return walk(tree)


# Library reading


def split_tokens(text, where):
    """Whitespace-separated tokens, keeping braces, brackets and quotes whole, joined at '='."""
    tokens, current, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            current += char
            quote = None if char == quote else quote
            continue
        if char == "'":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise MismatchError(f"{where}: unbalanced bracket in {text!r}")
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise MismatchError(f"{where}: unbalanced bracket or quote in {text!r}")
    if current:
        tokens.append(current)

    # join name = value written with spaces
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def assignments(tokens, where):
    """Name and value text of each name=value token."""
    result = []
    for token in tokens:
        name, sep, value = token.partition("=")
        if sep and name and value:
            result.append([name.lower(), value])

        # The kit writes some values as a braced part and more terms after a space.
        elif result and not sep:
            result[-1][1] += " " + token
        else:
            raise MismatchError(f"{where}: cannot read {token!r}")
    return result


def logical_lines(path):
    """Lines of one file with comments dropped and continuations joined."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MismatchError(f"cannot read {path} ({error.strerror})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"{path}:{number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((f"{path}:{number}", line))
    return lines


def included_path(line, base, where):
    tokens = line.split(None, 1)
    if len(tokens) < 2:
        raise MismatchError(f"{where}: {tokens[0]} without a file")
    return (base / tokens[1].strip().strip("'\"")).resolve()


def section_lines(path, section, depth=0):
    """The lines of one .lib section, with its includes expanded."""
    lines = logical_lines(path)
    inside, found, body = False, False, []
    for where, line in lines:
        words = line.lower().split()
        if words[0] == ".lib" and len(words) == 2:
            inside = words[1] == section
            found = found or inside
        elif words[0] == ".endl":
            inside = False
        elif inside:
            body.append((where, line))
    if not found:
        raise MismatchError(f"{path} has no section {section}")
    return expand(body, path.parent, depth)


def expand(lines, base, depth):
    if depth > 20:
        raise MismatchError("includes nest more than 20 deep")
    result = []
    skipping = False
    for where, line in lines:
        words = line.lower().split()
        if skipping:
            skipping = words[0] != ".endl"
        elif words[0] in (".include", ".inc"):
            path = included_path(line, base, where)
            if not path.is_file():
                raise MismatchError(f"{where}: included file {path} does not exist")
            result += expand(logical_lines(path), path.parent, depth + 1)
        elif words[0] == ".lib" and len(words) == 3:
            path = included_path(line.rsplit(None, 1)[0], base, where)
            if not path.is_file():
                raise MismatchError(f"{where}: library {path} does not exist")
            result += section_lines(path, words[2], depth + 1)
        elif words[0] == ".lib":
            skipping = True
        else:
            result.append((where, line))
    return result


@dataclass
class Subcircuit:
    where: str
    defaults: dict
    lines: list


class Kit:
    """Global parameters, scale and subcircuits of one library section."""

    def __init__(self, library, section):
        self.library = library
        self.section = section
        self.parameters = {}
        self.scale = None
        self.subcircuits = {}
        current = None
        for where, line in section_lines(library, section):
            word = line.split(None, 1)[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise MismatchError(f"{where}: subcircuit inside subcircuit {current.where}")
                current = self.start_subcircuit(line, where)
            elif word == ".ends":
                if current is None:
                    raise MismatchError(f"{where}: .ends without .subckt")
                current = None
            elif current is not None:
                current.lines.append((where, line))
            elif word == ".param":
                for name, value in assignments(split_tokens(line[6:], where), where):
                    self.parameters[name] = (value, where)
            elif word in (".option", ".options"):
                for token in split_tokens(line, where)[1:]:
                    name, _, value = token.lower().partition("=")
                    if name == "scale":
                        self.scale = Scope("options", {}).evaluate(value, where, "scale").constant
        if current is not None:
            raise MismatchError(f"{current.where}: subcircuit has no .ends")

    def start_subcircuit(self, line, where):
        tokens = split_tokens(line, where)
        if len(tokens) < 2:
            raise MismatchError(f"{where}: .subckt without a name")
        name = tokens[1].lower()
        defaults = {}
        for token in tokens[2:]:
            key, sep, value = token.partition("=")
            if sep:
                defaults[key.lower()] = (value, where)
        if name in self.subcircuits:
            raise MismatchError(f"{where}: subcircuit {name} is defined twice, first at "
                                f"{self.subcircuits[name].where}")
        self.subcircuits[name] = Subcircuit(where, defaults, [])
        return self.subcircuits[name]


@lru_cache(maxsize=8)
def load_kit(library, section):
    """The parsed section, kept for the run."""
    return Kit(Path(library), section)


# Mismatch terms


@dataclass(frozen=True)
class Slopes:
    """Per-instance standard deviations of the mismatch terms of one finger."""

    device: str
    length: float
    width: float
    card: str
    vth0: float
    voff: float
    nfactor: float
    toxe: float
    source: str


def section_name(process):
    if process not in PROCESSES:
        raise MismatchError(f"unknown process {process!r}; the kit's corners are "
                            f"{', '.join(PROCESSES)}")
    return f"{process}_mm"


def library_path(library):
    if library is None:
        return spice.model_library(MismatchError)
    path = Path(library)
    if not path.is_file():
        raise MismatchError(f"no model library at {path}")
    return path.resolve()


def element(lines, where):
    """The one MOSFET line of a subcircuit: its model name and parameters."""
    found = [(origin, line) for origin, line in lines if line[0].lower() == "m"]
    if len(found) != 1:
        raise MismatchError(f"{where}: expected one MOSFET line in the subcircuit, "
                            f"found {len(found)}")
    origin, line = found[0]
    tokens = split_tokens(line, origin)
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 5:
        raise MismatchError(f"{origin}: cannot find the model name in {line[:60]!r}")
    parameters = assignments([token for token in tokens[1:] if "=" in token], origin)
    return origin, positional[-1].lower(), parameters


def model_cards(lines):
    """Every .model card of a subcircuit, in the order written."""
    cards = []
    for origin, line in lines:
        if line.split(None, 1)[0].lower() != ".model":
            continue
        tokens = split_tokens(line, origin)
        if len(tokens) < 3:
            raise MismatchError(f"{origin}: .model without a name and type")
        rest = tokens[3:]
        if rest and rest[0].startswith("("):
            rest[0] = rest[0][1:]
            rest[-1] = rest[-1][:-1] if rest[-1].endswith(")") else rest[-1]
            rest = [token for token in rest if token]
        cards.append((tokens[1].lower(), origin, assignments(rest, origin)))
    return cards


def choose_card(cards, model, scope, length, width, scale, where):
    """The card ngspice takes for a finger of length x width um."""
    exact = [card for card in cards if card[0] == model]
    if exact:
        return exact[-1]
    binned = [card for card in cards if re.fullmatch(re.escape(model) + r"\.\d+", card[0])]
    if not binned:
        raise MismatchError(f"{where}: no model card {model} or {model}.N in the subcircuit")

    def inside(value, low, high):
        return abs(value - low) < BIN_EDGE or abs(value - high) < BIN_EDGE or low < value < high

    holding = []
    for name, origin, parameters in binned:
        given = dict(parameters)
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in given]
        if missing:
            raise MismatchError(f"{origin}: card {name} has no {', '.join(missing)}")
        bounds = [scope.evaluate(given[key], origin, key).constant
                  for key in ("lmin", "lmax", "wmin", "wmax")]
        if inside(length * scale, *bounds[:2]) and inside(width * scale, *bounds[2:]):
            holding.append((name, origin, parameters))
    if not holding:
        raise MismatchError(f"{where}: no bin of {model} holds a finger of L {length:g} um x "
                            f"W {width:g} um")
    return holding[-1]


def slopes(device, length, width, process="tt", library=None):
    """Standard deviations of the mismatch terms of one finger of length x width um.

    vth0 and voff are in V, nfactor is absolute and toxe is relative to its nominal value.
    """
    if device not in DEVICES:
        raise MismatchError(f"unknown device {device!r}; the kit's devices here are "
                            f"{', '.join(DEVICES)}")
    for label, value in (("length", length), ("width", width)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{label} {value!r} um is not a positive number")
    return _slopes(device, float(length), float(width), section_name(process),
                   str(library_path(library)))


@lru_cache(maxsize=256)
def _slopes(device, length, width, section, library):
    kit = load_kit(library, section)
    name = f"sky130_fd_pr__{device}"
    subcircuit = kit.subcircuits.get(name)
    if subcircuit is None:
        raise MismatchError(f"{library} section {section} defines no subcircuit {name}")

    # The slopes divide by sqrt(l*w) in um, which holds only under the kit's scale of 1u.
    if kit.scale is None or not math.isclose(kit.scale, MICRON, rel_tol=1e-9):
        raise MismatchError(f"{library} section {section} sets scale {kit.scale}, not 1u, so "
                            f"sizes in um do not reach its models as written")

    # scope of one instance: its L and W over the subcircuit's defaults and parameters
    definitions = dict(subcircuit.defaults)
    for origin, line in subcircuit.lines:
        if line.split(None, 1)[0].lower() == ".param":
            for key, value in assignments(split_tokens(line[6:], origin), origin):
                definitions[key] = (value, origin)
    top = Scope("global", kit.parameters)
    scope = Scope("instance", definitions, parent=top, fixed={"l": length, "w": width})

    # element and bin
    origin, model, parameters = element(subcircuit.lines, subcircuit.where)
    card, card_origin, card_parameters = choose_card(
        model_cards(subcircuit.lines), model, scope, length, width, kit.scale, subcircuit.where)

    # linear forms of every random parameter, by term
    terms = {}
    for level, source, known, where in (("instance", parameters, INSTANCE_TERMS, origin),
                                        ("model", card_parameters, MODEL_TERMS, card_origin)):
        for key, text in source:
            if not scope.random(text):
                continue
            value = scope.evaluate(text, f"{where} ({key})", f"{level}:{key}")

            # Draws of global parameters are shared by every instance, so they are no mismatch.
            draws = {draw: step for draw, step in value.draws
                     if step != 0.0 and not draw.startswith("global:")}
            if not draws:
                continue
            if key not in known:
                raise MismatchError(f"{where}: parameter {key} of {name} varies by instance, "
                                    f"and the prediction does not handle it")
            if key == "toxe":
                if value.constant <= 0:
                    raise MismatchError(f"{where}: toxe has nominal value {value.constant}")
                draws = {draw: step / value.constant for draw, step in draws.items()}
            terms.setdefault(known[key], {}).update(draws)

    # Every term must draw on its own, so that the terms add in quadrature.
    owners = {}
    for term, draws in terms.items():
        for draw in draws:
            if draw in owners:
                raise MismatchError(f"{name}: terms {owners[draw]} and {term} share one draw")
            owners[draw] = term
    sigma = {term: math.sqrt(sum(step * step for step in draws.values()))
             for term, draws in terms.items()}
    return Slopes(device=device, length=length, width=width, card=card,
                  vth0=sigma.get("vth0", 0.0), voff=sigma.get("voff", 0.0),
                  nfactor=sigma.get("nfactor", 0.0), toxe=sigma.get("toxe", 0.0),
                  source=subcircuit.where)


def finger_sigma(device, length, width, point, process="tt", library=None):
    """Predicted sigma of dI/I of one finger at the bias of a gm/ID table point."""
    terms = slopes(device, length, width, process, library)

    # The combined library varies delvto alone, so a card that also varies voff, nfactor or
    # toxe is refused rather than predicted without those terms.
    others = [f"{name} {getattr(terms, name):.3g}" for name in ("voff", "nfactor", "toxe")
              if getattr(terms, name)]
    if others:
        raise MismatchError(f"{device} card {terms.card} also varies {', '.join(others)}, "
                            f"which the prediction does not cover")
    if not (math.isfinite(point.gm_id) and point.gm_id > 0):
        raise MismatchError(f"gm/ID {point.gm_id!r} S/A of the bias point is not positive")
    return point.gm_id * terms.vth0


def pair_sigma(device, length, width, fingers_a, fingers_b, point_a, point_b=None,
               process="tt", library=None):
    """Predicted sigma of the relative current difference of two devices of unit fingers."""
    for fingers in (fingers_a, fingers_b):
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise MismatchError(f"finger count must be a positive integer, not {fingers!r}")
    point_b = point_a if point_b is None else point_b
    sigma_a = finger_sigma(device, length, width, point_a, process, library)
    sigma_b = finger_sigma(device, length, width, point_b, process, library)
    return math.sqrt(sigma_a ** 2 / fingers_a + sigma_b ** 2 / fingers_b)


def mirror_sigma(spec, point, width=5.0):
    """Predicted sigma(dI/I) of a 1:1 pair of devices of `spec` at the same bias point."""
    return pair_sigma(spec["device"], spec["l"], width, spec["fingers"], spec["fingers"], point)


# Monte Carlo check


@dataclass
class Check:
    device: str
    length: float
    fingers: int
    current: float
    samples: int
    seed: int
    gate: float
    gm_id: float
    predicted: float
    measured: float
    ratios: list
    seconds: float
    workdir: Path


def mirror_bias(table, device, length, fingers, current, temp=TEMP):
    """Table point of one diode finger, whose VDS equals its own VGS."""
    vds = SUPPLY / 2
    for _ in range(20):
        point = table.lookup(device, temp, length, vds=vds, vsb=0.0,
                             id_w=current / (fingers * table.width))
        if abs(point.vgs - vds) < 1e-6:
            return point
        vds = point.vgs
    raise MismatchError(f"{device} diode at {current:g} A does not settle on a VGS")


def mirror_deck(device, length, width, fingers, current, samples, seed, library, section,
                temp=TEMP, supply=SUPPLY):
    """One deck of `samples` independent mirror pairs, each kit finger its own instance."""
    area, perimeter = round(0.29 * width, 4), round(2 * (width + 0.29), 4)
    cell = (f"sky130_fd_pr__{device} W={width:g} L={length:g} ad={area:g} as={area:g} "
            f"pd={perimeter:g} ps={perimeter:g}")
    rail = "vdd" if device.startswith("pfet") else "0"
    lines = [
        f"* Mismatch of {samples} {device} mirror pairs, L {length:g} um, {fingers} finger(s) "
        f"a side, {current:g} A",
        "* Written by haytail.design.mismatch. Every kit instance draws its own mismatch.",
        f".lib {library} {section}",
        f".option seed={seed}",
        f".temp {temp:g}",
        f"Vdd vdd 0 {supply:g}",
    ]
    for copy in range(samples):
        # reference into the diode and the output drain held at the diode's gate
        if rail == "vdd":
            lines += [f"I{copy} g{copy} 0 {current:g}",
                      f"E{copy} h{copy} 0 g{copy} 0 1",
                      f"Vsense{copy} d{copy} h{copy} 0"]
        else:
            lines += [f"I{copy} vdd g{copy} {current:g}",
                      f"E{copy} h{copy} 0 g{copy} 0 1",
                      f"Vsense{copy} h{copy} d{copy} 0"]
        for finger in range(fingers):
            lines += [f"XA{copy}_{finger} g{copy} g{copy} {rail} {rail} {cell}",
                      f"XB{copy}_{finger} d{copy} g{copy} {rail} {rail} {cell}"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print i(vsense{copy})" for copy in range(samples)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(log, samples):
    """Output current of every copy from the log, failing on a missing or unread value."""
    found = {}
    for match in re.finditer(r"^i\(vsense(\d+)\)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        copy = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise MismatchError(f"copy {copy}: cannot read current {match[2]!r}") from None
        if copy in found or not math.isfinite(value):
            raise MismatchError(f"copy {copy}: current printed twice or not finite")
        found[copy] = value
    missing = [copy for copy in range(samples) if copy not in found]
    if missing or len(found) != samples:
        raise MismatchError(f"no output current for copies {missing[:10]} in the log")
    return [found[copy] for copy in range(samples)]


def check(device, length, fingers, current, samples=SAMPLES, seed=SEED, process="tt",
          workdir=None, tables=None, library=None):
    """Measured and predicted sigma of dI/I of one mirror pair over fixed-seed Monte Carlo."""
    if samples < 3:
        raise MismatchError(f"{samples} samples give no useful sigma, so use 3 or more")
    if not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed must be a positive integer, not {seed!r}")
    if not current > 0:
        raise MismatchError(f"current {current!r} A is not positive")
    section = section_name(process)
    table = gmid.load(process, root=tables)
    point = mirror_bias(table, device, length, fingers, current)
    predicted = pair_sigma(device, length, table.width, fingers, fingers, point,
                           process=process, library=library)

    # write and run the deck
    name = f"{device}_l{length:g}_f{fingers}_i{current:g}_s{seed}"
    workdir = Path(workdir) if workdir else ROOT / "build" / "mismatch" / name
    deck = mirror_deck(device, length, table.width, fingers, current, samples, seed,
                       library_path(library), section)
    print(f"mismatch: {name}: {samples} pairs of {fingers} finger(s), running ngspice in "
          f"{workdir}", flush=True)
    start = time.monotonic()
    code, log = spice.run_batch(deck, workdir, "mirror.sp", error=MismatchError)
    seconds = time.monotonic() - start
    if code != 0:
        raise MismatchError(f"ngspice failed with code {code}, see {workdir / 'run.log'}")

    # ratios of output to reference, which must all differ
    outputs = read_currents(log, samples)
    ratios = [output / current - 1.0 for output in outputs]
    if len(set(ratios)) != samples:
        raise MismatchError(f"the {samples} copies did not draw independent mismatch, only "
                            f"{len(set(ratios))} currents differ")
    measured = statistics.stdev(ratios)
    result = Check(device, length, fingers, current, samples, seed, point.vgs, point.gm_id,
                   predicted, measured, ratios, seconds, workdir)
    print(f"mismatch: {name}: VGS {point.vgs:.4f} V, gm/ID {point.gm_id:.2f} S/A, sigma "
          f"measured {100 * measured:.2f} %, predicted {100 * predicted:.2f} % "
          f"(ratio {predicted / measured:.3f}), ngspice {seconds:.1f} s", flush=True)
    return result


def tail_sigma(table, devices, amp_fingers, iref, ib, temp=TEMP, width=5.0):
    """Predicted sigma of a tail current over the loop's own pairs, with each term.

    The loop holds Itail/2 = I(diode) + IB(loop) - IB(fold) with the copy's error taken
    over Itail/2 + IB, so with IB = Itail/2 the copy counts twice.
    """
    def term(role, current, fingers_a, fingers_b):
        spec = devices[role]
        point = table.lookup(spec["device"], temp, spec["l"], vds=0.5,
                             id_w=current / fingers_a / table.width)
        return pair_sigma(spec["device"], spec["l"], width, fingers_a, fingers_b, point)

    mirror = devices["mirror"]["fingers"]
    sink = devices["sink"]["fingers"]
    terms = {
        "copy": (iref + ib) / iref * term("mirror", iref + ib, mirror, mirror),
        "sink": ib / iref * term("sink", ib, sink, sink),
        "amplifier": term("amp", iref, amp_fingers, 1),
        "k_iref": term("pullup", iref, amp_fingers, 1),
    }
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def design_checks(design, workdir):
    """The Monte Carlo check of each summing-stage mirror and IB sink that the sizing chose."""
    try:
        fold = design["ht_fold"]
        bias = fold["bias"]
        currents = {"top": bias["i_half"] + bias["ib"], "bottom": bias["i_half"] + bias["ib"],
                    "nsink": bias["ib"], "psink": bias["ib"]}
        specs = {side: fold["devices"][side] for side in currents}
    except KeyError as missing:
        raise MismatchError(f"the sizing record has no {missing} in its fold") from None
    return {side: check(spec["device"], spec["l"], spec["fingers"], currents[side],
                        workdir=Path(workdir) / side)
            for side, spec in specs.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.design.mismatch",
                                     description="mismatch of mirror pairs")
    commands = parser.add_subparsers(dest="command", required=True)
    chosen = commands.add_parser("design", help="Monte Carlo of every mirror the sizing chose")
    chosen.add_argument("--design", default="build/design.json")
    chosen.add_argument("--workdir", default=str(ROOT / "build" / "mismatch"))
    chosen.add_argument("--tolerance", type=float, default=0.25)
    run = commands.add_parser("check", help="Monte Carlo of one mirror pair against the prediction")
    run.add_argument("--device", choices=DEVICES, required=True)
    run.add_argument("--l", type=float, required=True, help="finger length in um")
    run.add_argument("--fingers", type=int, default=1, help="fingers a side")
    run.add_argument("--current", type=float, required=True, help="mirror current in A")
    run.add_argument("--samples", type=int, default=SAMPLES)
    run.add_argument("--seed", type=int, default=SEED)
    run.add_argument("--process", default="tt", choices=PROCESSES)
    run.add_argument("--workdir")
    run.add_argument("--tolerance", type=float, default=0.25,
                     help="largest relative miss of the prediction")
    args = parser.parse_args(argv)

    # every mirror of the sizing record
    if args.command == "design":
        try:
            with open(args.design) as handle:
                results = design_checks(json.load(handle), args.workdir)
        except (ValueError, FileNotFoundError) as error:
            print(f"mismatch: {error}")
            sys.exit(1)
        missed = [side for side, result in results.items()
                  if abs(result.predicted / result.measured - 1.0) > args.tolerance]
        if missed:
            print(f"mismatch: prediction misses the measured sigma by more than "
                  f"{100 * args.tolerance:g} % for {', '.join(missed)}")
            sys.exit(1)
        print(f"mismatch: every prediction within {100 * args.tolerance:g} % of the measured sigma")
        return

    try:
        result = check(args.device, args.l, args.fingers, args.current, args.samples, args.seed,
                       args.process, args.workdir)
    except (ValueError, FileNotFoundError) as error:
        print(f"mismatch: {error}")
        sys.exit(1)
    miss = result.predicted / result.measured - 1.0
    if abs(miss) > args.tolerance:
        print(f"mismatch: prediction misses the measured sigma by {100 * miss:+.1f} %")
        sys.exit(1)
    print(f"mismatch: prediction within {100 * args.tolerance:g} % of the measured sigma "
          f"({100 * miss:+.1f} %)")


if __name__ == "__main__":
    main()
