"""Stimulus for the Verilog testbench of the integrating sampler, read from the pattern bench."""

import argparse
import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from habitgrid.benches import BENCHES

PATTERN = BENCHES / "pattern.sp"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])")
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|[^\s(){}']+|[()]")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}

# the clock changes level where its ramp crosses half the supply
THRESHOLD = 0.5


class DeckError(Exception):
    """The bench deck cannot be read."""


@dataclass
class Bench:
    """Parameters, PWL points in s and the stop time of the transient."""

    parameters: dict
    clock: list
    sign: list
    stop: float


def evaluate(text, parameters):
    """A SPICE number or brace expression over the parameters read so far."""
    source = NUMBER.sub(lambda found: repr(float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)),
                        text.strip("{}'"))

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ValueError

    try:
        return value(ast.parse(source, mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise ValueError(f"cannot evaluate {text!r}") from None


def statements(text):
    """Each statement as a list of (line number, token), continuations joined, comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tokens = [(number, token) for token in TOKEN.findall(line.lstrip("+"))]
        if line.startswith("+") and joined:
            joined[-1] += tokens
        else:
            joined.append(tokens)
    return joined


def read(path=PATTERN):
    """The parameters, the clock and sign sources and the stop time of a bench deck."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from None

    parameters, sources, stop = {}, {}, None
    for statement in statements(text):
        number, keyword = statement[0][0], statement[0][1].lower()
        words = [token for _, token in statement]
        try:
            if keyword == ".param":
                for name, value in ASSIGNMENT.findall(" ".join(words[1:])):
                    parameters[name.lower()] = evaluate(value, parameters)
            elif keyword == ".tran":
                if len(words) < 3:
                    raise ValueError(".tran gives no stop time")
                stop = evaluate(words[2], parameters)
            elif keyword in ("vphase", "vsign"):
                sources[keyword] = pwl(path, statement, parameters)
        except ValueError as error:
            raise DeckError(f"{path}:{number}: {error}") from None

    for name in ("vid", "vcm", "tbit"):
        if name not in parameters:
            raise DeckError(f"{path}: no .param {name}")
    for name in ("vphase", "vsign"):
        if name not in sources:
            raise DeckError(f"{path}: no PWL source {name}")
    if stop is None:
        raise DeckError(f"{path}: no .tran")
    return Bench(parameters, sources["vphase"], sources["vsign"], stop)


def pwl(path, statement, parameters):
    """The (time, value) points of a PWL source, each checked against the one before."""
    name = statement[0][1]
    if [token.lower() for _, token in statement[3:5]] != ["pwl", "("] or statement[-1][1] != ")":
        raise ValueError(f"{name} is not a PWL source written as pwl( ... )")
    values = statement[5:-1]
    if len(values) % 2:
        raise ValueError(f"PWL of {name} ends with a time and no value")
    points = []
    for index in range(0, len(values), 2):
        number, time = values[index]
        try:
            point = (evaluate(time, parameters), evaluate(values[index + 1][1], parameters))
            if points and point[0] < points[-1][0]:
                raise ValueError(f"PWL time {time} of {name} lies before the point above")
        except ValueError as error:
            raise DeckError(f"{path}:{number}: {error}") from None
        points.append(point)
    return points


def level(points, time):
    """A PWL's value at a time, held before the first point and after the last."""
    if time <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if time <= end:
            return high if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def edges(points):
    """The time and new level of each clock crossing of the threshold."""
    crossings = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low > THRESHOLD) != (high > THRESHOLD):
            crossings.append((start + (THRESHOLD - low) / (high - low) * (end - start), int(high > THRESHOLD)))
    return crossings


def events(bench):
    """(time in s, CLK, INP, INN) at every clock edge and input breakpoint up to the end of the transient."""
    crossings = edges(bench.clock)
    times = sorted({0.0, bench.stop, *(time for time, _ in crossings), *(time for time, _ in bench.sign)})
    clock, rows = int(level(bench.clock, 0.0) > THRESHOLD), []
    half = bench.parameters["vid"] / 2
    for time in (time for time in times if time <= bench.stop):
        clock = next((new for edge, new in reversed(crossings) if edge <= time), clock)
        sign = level(bench.sign, time)
        row = (time, clock, bench.parameters["vcm"] + sign * half, bench.parameters["vcm"] - sign * half)
        if not rows or row[1:] != rows[-1][1:] or time == bench.stop:
            rows.append(row)
    return rows


def write(deck, stimulus):
    """One line per event, time in ns, CLK as 0 or 1, INP and INN in V."""
    rows = events(read(deck))
    lines = [f"{time * 1e9:.3f} {clock} {inp:.9g} {inn:.9g}" for time, clock, inp, inn in rows]
    stimulus = Path(stimulus)
    stimulus.parent.mkdir(parents=True, exist_ok=True)
    stimulus.write_text("\n".join(lines) + "\n")
    return stimulus


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus", type=Path)
    parser.add_argument("--deck", type=Path, default=PATTERN)
    args = parser.parse_args(argv)
    try:
        print(f"wrote {write(args.deck, args.stimulus)}")
    except DeckError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
