# ----------------------------------------------------------------------
# mismatch.py   Fixed-seed threshold mismatch on cell copies
# ----------------------------------------------------------------------
"""Copies of leaf subcircuits with a threshold offset on every transistor.

The kit has no mismatch models, so each transistor of a copy gets its own
delvtrand, drawn with sigma = 30 mV / sqrt(fins), fins being nfin times m.
The draws are made here rather than with agauss in the deck, because
ngspice draws agauss again on every reset and alterparam, and a trim
search must keep one sample's mismatch from step to step.

A copy's draws depend only on the seed and the copy's name, so adding a
copy to a bench leaves every other copy's offsets as they were.
"""

import dataclasses
import re
import zlib

import numpy as np

SIGMA_V_FIN = 0.030
MODELS = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)


class MismatchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Draw:
    copy: str
    device: str
    fins: float
    delvt: float


def subcircuits(text):
    """Lines of each subcircuit in a netlist, .subckt and .ends included."""
    cells, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if name is not None:
                raise MismatchError(f"subcircuit {words[1]} starts inside {name}")
            name, body = words[1], [line]
        elif head == ".ends":
            if name is None:
                raise MismatchError(".ends without .subckt")
            body.append(line)
            cells[name] = body
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return cells


def joined(lines):
    """Lines with SPICE continuations ('+') folded into their device line."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise MismatchError(f"not a plain number: {word}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def transistor(line):
    """(fins, words) of a transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "n" or len(words) < 6 or not MODELS.match(words[5]):
        return None
    values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if "delvtrand" in values:
        raise MismatchError(f"device already carries a mismatch: {line}")
    if "nfin" not in values:
        raise MismatchError(f"transistor without nfin: {line}")
    fins = number(values["nfin"]) * number(values.get("m", "1"))
    if fins <= 0:
        raise MismatchError(f"transistor with no fins: {line}")
    return fins, words


def draw_copy(lines, copy, seed):
    """A renamed subcircuit with a delvtrand on each transistor, and its draws."""
    rng = np.random.default_rng([int(seed), zlib.crc32(copy.encode())])
    out, draws = [], []
    for line in joined(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([words[0], copy] + words[2:]))
            continue
        if words and words[0].lower() == ".ends":
            out.append(f".ends {copy}")
            continue
        if words and words[0][0].lower() == "x":
            raise MismatchError(f"{copy} calls a subcircuit, whose transistors would get no mismatch: {line}")
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        fins, words = device
        delvt = float(rng.normal(0.0, SIGMA_V_FIN / np.sqrt(fins)))
        draws.append(Draw(copy, words[0], fins, delvt))
        out.append(f"{line} delvtrand={delvt:.6e}")
    return out, draws


def mismatched(netlist_text, copies, seed):
    """Netlist text with mismatched copies appended, and every draw.

    copies maps each new subcircuit name to the leaf it copies, for
    example {"strongarm_up": "strongarm"}. The leaves themselves stay as
    they are, so parts of a bench without mismatch can still use them.
    """
    cells = subcircuits(netlist_text)
    lines, draws = [netlist_text.rstrip("\n"), ""], []
    for copy, leaf in copies.items():
        if leaf not in cells:
            raise MismatchError(f"the netlist has no subcircuit {leaf}")
        if copy in cells:
            raise MismatchError(f"the copy {copy} would replace a subcircuit of that name")
        body, drawn = draw_copy(cells[leaf], copy, seed)
        if not drawn:
            raise MismatchError(f"subcircuit {leaf} has no transistor to mismatch")
        lines += [f"* {copy}: {leaf} with threshold mismatch, seed {seed}"] + body + [""]
        draws += drawn
    return "\n".join(lines) + "\n", draws


def copied(netlist_text, copies):
    """Netlist text with plain copies appended: each copy its leaf renamed, with no mismatch.

    Decks written for a seed's mismatched copies run on the nominal cells
    with these.
    """
    cells = subcircuits(netlist_text)
    lines = [netlist_text.rstrip("\n"), ""]
    for copy, leaf in copies.items():
        if leaf not in cells:
            raise MismatchError(f"the netlist has no subcircuit {leaf}")
        if copy in cells:
            raise MismatchError(f"the copy {copy} would replace a subcircuit of that name")
        lines.append(f"* {copy}: {leaf} without mismatch")
        for line in joined(cells[leaf]):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                line = " ".join([words[0], copy] + words[2:])
            elif words and words[0].lower() == ".ends":
                line = f".ends {copy}"
            lines.append(line)
        lines.append("")
    return "\n".join(lines) + "\n"
