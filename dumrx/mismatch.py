"""Threshold mismatch from named seeds"""

import ast
import hashlib
import math
import operator
import re
from dataclasses import dataclass, field
from statistics import NormalDist

# threshold sigma of a one-fin device, in volts
SINGLE_FIN_SIGMA = 12e-3

MODELS = {f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("slvt", "lvt", "rvt", "sram")}

# element letters that pass through a copy unchanged, with their least token count
PASSIVE_TOKENS = {"r": 4, "c": 4, "l": 4, "k": 4, "v": 3, "i": 3, "e": 5, "g": 5, "f": 4, "h": 4, "b": 4, "d": 4}

DOT_CARDS = {".subckt", ".ends", ".param", ".global", ".model", ".include"}


class MismatchError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    heading: str
    lines: list = field(default_factory=list)


@dataclass
class Sample:
    seed: int
    text: str
    cells: dict
    shifts: dict


def shift(seed, path, nfin):
    """Threshold shift of one device in volts, from the seed and the device's hierarchical name only.

    The normal deviate comes from a hash of the two, so that adding or moving an unrelated line
    leaves every other device's value as it was.
    """
    digest = hashlib.sha256(f"{int(seed)}/{path.lower()}".encode()).digest()
    uniform = (int.from_bytes(digest[:8], "big") >> 11) + 0.5
    deviate = NormalDist().inv_cdf(uniform / 2 ** 53)
    return deviate * SINGLE_FIN_SIGMA / math.sqrt(nfin)


def logical_lines(text, source):
    """(line number, text) of each logical line: continuations joined, comments and blank lines dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s(\$|;).*$", "", raw).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MismatchError(f"{source}:{number}: a continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {stripped[1:].strip()}")
            continue
        joined.append((number, stripped))
    return joined


def tokens_of(line, where):
    """Whitespace-separated tokens with `key = value` closed up, braces and quotes checked."""
    if line.count("{") != line.count("}") or line.count("(") != line.count(")") or line.count("'") % 2:
        raise MismatchError(f"{where}: unbalanced braces, brackets or quotes: {line}")
    return re.sub(r"\s*=\s*", "=", line).split()


def device_fins(words, where, values=None):
    """Fin count of a transistor line, checking its nodes, model and parameters.

    A fin count written as a brace expression is evaluated with the subcircuit's parameter values;
    without values it is only checked for its form.
    """
    if len(words) < 6:
        raise MismatchError(f"{where}: a transistor needs four nodes and a model: {' '.join(words)}")
    if any("=" in word for word in words[1:6]):
        raise MismatchError(f"{where}: a transistor needs four nodes and a model: {' '.join(words)}")
    model = words[5].lower()
    if model not in MODELS:
        raise MismatchError(f"{where}: unknown device model {words[5]}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MismatchError(f"{where}: parameter {word} is not key=value")
        parameters[key.lower()] = value
    if "delvtrand" in parameters:
        raise MismatchError(f"{where}: {words[0]} already carries delvtrand")
    if "nfin" not in parameters:
        raise MismatchError(f"{where}: {words[0]} has no nfin")
    written = parameters["nfin"]
    if re.fullmatch(r"\{[^{}]+\}", written):
        if values is None:
            return None
        count = evaluate(written[1:-1], values, f"{where}: {words[0]} nfin")
    elif re.fullmatch(r"[0-9]+", written):
        count = int(written)
    else:
        raise MismatchError(f"{where}: {words[0]} has nfin={written}, not a whole number of fins")
    if count != int(count) or count < 1:
        raise MismatchError(f"{where}: {words[0]} has nfin={written} = {count:g}, not a whole number of fins")
    return int(count)


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, values, where):
    """Value of an arithmetic parameter expression (numbers, names, + - * / and brackets)."""
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise MismatchError(f"{where}: unreadable expression {{{expression}}}") from None

    def value_of(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in values:
                raise MismatchError(f"{where}: {{{expression}}} names {node.id}, which has no value here")
            return values[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value_of(node.left), value_of(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value_of(node.operand))
        raise MismatchError(f"{where}: unsupported expression {{{expression}}}")

    return value_of(tree.body)


def parameter_values(words, where, inherited=None):
    """Numeric key=value parameters of a heading or an instance, expressions evaluated with `inherited`."""
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        written = value[1:-1] if value.startswith("{") and value.endswith("}") else value
        try:
            values[key.lower()] = float(written)
        except ValueError:
            values[key.lower()] = evaluate(written, inherited or {}, where)
    return values


def instance_parts(words, where):
    """Nodes, subcircuit name and parameters of an X line."""
    keyed = [index for index, word in enumerate(words) if "=" in word]
    split = keyed[0] if keyed else len(words)
    positional, parameters = words[1:split], words[split:]
    if len(positional) < 2 or any("=" not in word for word in parameters):
        raise MismatchError(f"{where}: an instance needs nodes and then its subcircuit: {' '.join(words)}")
    return positional[:-1], positional[-1], parameters


class Netlist:
    """Subcircuit definitions of a SPICE netlist, parsed strictly."""

    def __init__(self, text, source="netlist"):
        self.subcircuits = {}
        self.add(text, source)

    def add(self, text, source):
        """Read the subcircuits of one more file, such as the levels above the cells."""
        current = None
        for number, line in logical_lines(text, source):
            where = f"{source}:{number}"
            words = tokens_of(line, where)
            card = words[0].lower()
            if card.startswith("."):
                if card not in DOT_CARDS:
                    raise MismatchError(f"{where}: unexpected control card {words[0]}")
                if card == ".subckt":
                    if current is not None:
                        raise MismatchError(f"{where}: .subckt inside subcircuit {current.name}")
                    if len(words) < 2:
                        raise MismatchError(f"{where}: .subckt without a name")
                    name = words[1].lower()
                    if name in self.subcircuits:
                        raise MismatchError(f"{where}: subcircuit {words[1]} is defined twice")
                    current = Subcircuit(name, line)
                    self.subcircuits[name] = current
                elif card == ".ends":
                    if current is None:
                        raise MismatchError(f"{where}: .ends outside a subcircuit")
                    if len(words) > 1 and words[1].lower() != current.name:
                        raise MismatchError(f"{where}: .ends {words[1]} closes subcircuit {current.name}")
                    current = None
                elif current is not None:
                    current.lines.append((where, words))
                continue
            if current is None:
                raise MismatchError(f"{where}: element {words[0]} outside a subcircuit")
            letter = card[0]
            if letter in "mn":
                device_fins(words, where)
            elif letter == "x":
                instance_parts(words, where)
            elif letter not in PASSIVE_TOKENS:
                raise MismatchError(f"{where}: unreadable line: {line}")
            elif len(words) < PASSIVE_TOKENS[letter]:
                raise MismatchError(f"{where}: element {words[0]} has too few fields: {line}")
            current.lines.append((where, words))
        if current is not None:
            raise MismatchError(f"{source}: subcircuit {current.name} has no .ends")
        for subcircuit in self.subcircuits.values():
            names = [words[0].lower() for _, words in subcircuit.lines if not words[0].startswith(".")]
            if len(names) != len(set(names)):
                repeated = sorted({name for name in names if names.count(name) > 1})
                raise MismatchError(f"{source}: subcircuit {subcircuit.name} names {', '.join(repeated)} twice")

    def defaults(self, cell):
        """Parameter defaults written on a subcircuit's heading (key=value after its ports)."""
        heading = self.subcircuits[cell].heading
        words = [word for word in tokens_of(heading, cell)[2:] if "=" in word and word.lower() != "params:"]
        return parameter_values(words, f"subcircuit {cell}")

    def sample(self, seed, instances, under=None):
        """Copies of the subcircuits below each named top instance, one copy per instance path, with
        every transistor's delvtrand drawn for the seed.

        `instances` maps a top-level instance name (as the deck writes it, e.g. xafe) to its cell, or
        to a pair of the cell and the instance's parameters (e.g. the error slicer's trimpair), which
        size its devices' draws as in the deck. With `under` (a hierarchical path such as xafe.xch1)
        only the devices below that path are drawn, with the same values as in the whole sample, and
        every other device stays nominal.
        """
        copies, cells, shifts = [], {}, {}
        under = under.lower() if under else None
        for instance, cell in instances.items():
            cell, given = (cell, {}) if isinstance(cell, str) else cell
            given = {key.lower(): float(value) for key, value in given.items()}
            cells[instance.lower()] = self._copy(cell.lower(), instance.lower(), seed, copies, shifts, (), given,
                                                 under)
        if under and not shifts:
            raise MismatchError(f"no device lies below {under}")
        return Sample(seed, "\n".join(copies) + "\n", cells, shifts)

    def _copy(self, cell, path, seed, copies, shifts, above, given, under=None):
        if cell not in self.subcircuits:
            raise MismatchError(f"{path}: subcircuit {cell} is instantiated but not defined")
        values = {**self.defaults(cell), **given}
        if cell in above:
            raise MismatchError(f"{path}: subcircuit {cell} instantiates itself")
        subcircuit = self.subcircuits[cell]
        name = f"{cell}__{path.replace('.', '_')}"
        if name in self.subcircuits:
            raise MismatchError(f"{path}: the copy's name {name} is taken")
        heading = subcircuit.heading.split(None, 2)
        body = [" ".join([heading[0], name] + heading[2:])]
        for where, words in subcircuit.lines:
            letter = words[0][0].lower()
            if letter in "mn":
                nfin = device_fins(words, where, values)
                device = f"{path}.{words[0].lower()}"
                if under and not device.startswith(under + "."):
                    body.append(" ".join(words))
                    continue
                shifts[device] = shift(seed, device, nfin)
                body.append(" ".join(words + [f"delvtrand={shifts[device]:.6e}"]))
            elif letter == "x":
                nodes, child, parameters = instance_parts(words, where)
                below = self._copy(child.lower(), f"{path}.{words[0].lower()}", seed, copies, shifts, above + (cell,),
                                   parameter_values(parameters, where, values), under)
                body.append(" ".join([words[0]] + nodes + [below] + parameters))
            else:
                body.append(" ".join(words))
        body.append(f".ends {name}")
        copies.append("\n".join(body))
        return name
