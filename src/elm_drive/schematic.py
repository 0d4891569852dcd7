"""Reads the hand-written schematics in cells/: device sizes and ports of one subcircuit.

The schematic is the circuit's specification, so the PCells take their sizes from it through
device_sizes() rather than from numbers of their own. Anything this reader does not understand
raises SchematicError with the file and line: a size is never guessed and a line never skipped.

Sizes come back in um. SPICE values are in metres: "20u", "0.45u", "450n" and "2e-05" all read;
a bare number over a millimetre (a finger's, for a width) is taken for a missing unit and refused.
"""
from __future__ import annotations

import ast
import operator
import re
from pathlib import Path


class SchematicError(ValueError):
    """A schematic that is missing or that this reader cannot read."""


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)", re.I)
_NAME = re.compile(r"[a-z_][a-z0-9_]*", re.I)

# Element letters whose lines carry w and l: a MOS as M, or a kit device (sg13_*, rppd ...) as X.
_SIZED = ("m", "x", "r")


def spice_number(text: str) -> float:
    """One SPICE number with its scale factor ("0.45u", "2e-05", "1.5meg"); ValueError otherwise."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(m.group(1))
    if m.group(2):
        value *= _SCALE[m.group(2).lower()]
    return value


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg, ast.UAdd: operator.pos}


def _evaluate(text: str, params: dict[str, float]) -> float:
    """A value: a number, a .param name, or {expression} of numbers, names, + - * / and brackets."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return spice_number(text)
    except ValueError:
        pass
    # Numbers with scale factors become plain numbers before Python reads the expression.
    plain = re.sub(r"(?<![a-z_0-9.])(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?[a-z]*",
                   lambda m: repr(spice_number(m.group(0))), text, flags=re.I)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise ValueError(f"{node.id} is no .param")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.operand))
        raise ValueError(f"{text!r} is not a number, a .param or an expression of them")

    try:
        return walk(ast.parse(plain, mode="eval"))
    except SyntaxError:
        raise ValueError(f"{text!r} is not a number, a .param or an expression of them") from None


def _lines(path: Path) -> list[tuple[int, str]]:
    """(line number, text) of each card, continuation lines (+) joined, comments removed."""
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    cards: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()  # inline comments
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise SchematicError(f"{path}:{number}: a continuation line (+) with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            cards.append((number, line.strip()))
    return cards


def _words(card: str) -> list[str]:
    """Words of a card with 'name = value' closed up to 'name=value'."""
    return re.sub(r"\s*=\s*", "=", card).split()


def _assignments(words: list[str], where: str, params: dict[str, float],
                 overrides: dict[str, float] | None = None) -> dict[str, float]:
    found = {}
    for word in words:
        key, eq, value = word.partition("=")
        if not eq or not _NAME.fullmatch(key) or not value:
            raise SchematicError(f"{where}: {word!r} is not name=value")
        try:
            found[key.lower()] = _evaluate(value, {**params, **found})
        except ValueError as e:
            raise SchematicError(f"{where}: {key}={value}: {e}") from None
        if overrides and key.lower() in overrides:
            found[key.lower()] = overrides[key.lower()]
    return found


def _subckt(path: Path, subckt: str, overrides: dict[str, float] | None = None
            ) -> tuple[list[str], list[tuple[int, str]], dict[str, float], set[str]]:
    """Ports, body cards and parameters (file level, then the .subckt line's) of one subcircuit,
    and the names of every subcircuit defined in the file. A name in overrides keeps its given
    value wherever the file assigns it."""
    overrides = {k.lower(): v for k, v in (overrides or {}).items()}
    cards = _lines(path)
    file_params: dict[str, float] = {}
    assigned: set[str] = set()

    def keep(found: dict[str, float]) -> dict[str, float]:
        assigned.update(found)
        return found

    defined = {w[1].lower() for _, c in cards if (w := c.split()) and w[0].lower() == ".subckt" and len(w) > 1}
    inside, ports, body, params = False, None, [], {}
    for number, card in cards:
        words = _words(card)
        head = words[0].lower()
        where = f"{path}:{number}"
        if not inside:
            if head == ".param":
                file_params.update(keep(_assignments(words[1:], where, file_params, overrides)))
            elif head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
                inside, start = True, number
                names = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                ports = names
                params = dict(file_params)
                params.update(keep(_assignments([w for w in words[2:] if "=" in w], where, params, overrides)))
            continue
        if head == ".ends":
            unknown = sorted(set(overrides) - assigned)
            if unknown:
                raise SchematicError(f"{path}: .subckt {subckt} has no .param {', '.join(unknown)}")
            return ports, body, params, defined
        if head == ".param":
            params.update(keep(_assignments(words[1:], where, params, overrides)))
        elif head.startswith("."):
            raise SchematicError(f"{where}: {words[0]} inside .subckt {subckt} is not read here")
        else:
            body.append((number, card))
    if inside:
        raise SchematicError(f"{path}:{start}: .subckt {subckt} has no .ends")
    raise SchematicError(f"{path}: no .subckt {subckt}")


def ports(path: str | Path, subckt: str) -> list[str]:
    """The ports of a subcircuit, in the schematic's order."""
    return _subckt(Path(path), subckt)[0]


def parameters(path: str | Path, subckt: str) -> dict[str, float]:
    """The .param values that a subcircuit sees (the file's, then its own), by lower-case name, in SPICE units."""
    return dict(_subckt(Path(path), subckt)[2])


def _elements(path: Path, subckt: str, overrides: dict[str, float] | None = None):
    port_list, body, params, defined = _subckt(path, subckt, overrides)
    seen = set()
    for number, card in body:
        where = f"{path}:{number}"
        words = _words(card)
        name = words[0]
        if name.lower() in seen:
            raise SchematicError(f"{where}: {name} appears twice in .subckt {subckt}")
        seen.add(name.lower())
        rest = words[1:]
        first = next((i for i, w in enumerate(rest) if "=" in w), len(rest))
        positional, keyed = rest[:first], rest[first:]
        if any("=" not in w for w in keyed):
            raise SchematicError(f"{where}: {name}: every name=value must follow the nodes and model")
        if name[0].lower() not in _SIZED or len(positional) < 2:
            raise SchematicError(f"{where}: {card!r} is no device line this reader knows (M, X or R with "
                                 "nodes, a model and its sizes)")
        values = _assignments(keyed, where, params)
        yield where, name, positional[:-1], positional[-1], values, defined


def _is_cell(model: str, defined: set[str]) -> bool:
    return model.lower().startswith("elm_") or model.lower() in defined


def _um(value: float, key: str, where: str, name: str, fingers: int = 1) -> float:
    """A length in um. Over a millimetre a finger, it is taken for a number without its unit."""
    if value <= 0:
        raise SchematicError(f"{where}: {name}: {key}={value:g} must be positive")
    if value / fingers > 1e-3 + 1e-12:
        each = f" ({value / fingers:g} m a finger)" if fingers > 1 else ""
        raise SchematicError(f"{where}: {name}: {key}={value:g} m{each} is over a millimetre: give the unit (u)")
    return round(value * 1e6, 6)


def _count(values: dict[str, float], key: str, where: str, name: str) -> int:
    v = values.get(key, 1.0)
    if v != int(v) or v < 1:
        raise SchematicError(f"{where}: {name}: {key}={v:g} must be a whole number of 1 or more")
    return int(v)


def device_sizes(path: str | Path, subckt: str, params: dict[str, float] | None = None) -> dict[str, dict]:
    """Each device of a subcircuit by instance name: model, w and l in um, ng and m as counts, and
    its nodes, for example {"XQP1": {"model": "sg13_hv_pmos", "w": 20.0, "l": 0.45, "ng": 4, "m": 1,
    "nodes": ["NWB", "PAD", "VDDIO", "NWB"]}}. Instances of other cells have no sizes of their own
    and are left out. params sets .param values (in SPICE units, metres for a width) in place of the
    file's; each must be a .param of the file or the subcircuit."""
    found = {}
    for where, name, nodes, model, values, defined in _elements(Path(path), subckt, params):
        if _is_cell(model, defined):
            continue
        missing = [k for k in ("w", "l") if k not in values]
        if missing:
            raise SchematicError(f"{where}: {name} ({model}) has no {' or '.join(missing)}")
        fingers = _count(values, "ng", where, name)
        found[name] = {
            "model": model,
            "w": _um(values["w"], "w", where, name, fingers),
            "l": _um(values["l"], "l", where, name),
            "ng": fingers,
            "m": _count(values, "m", where, name),
            "nodes": nodes,
        }
    return found
