"""Reading SPICE netlists."""

import re
from dataclasses import dataclass, field

# a word may hold quoted or braced expressions with spaces, as in ad='W/nf * 0.29'
WORD = re.compile(r"""(?:[^\s'"{]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")


@dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: dict[str, Instance] = field(default_factory=dict)


def logical_lines(text: str) -> list[str]:
    """Lines with '+' continuations joined and comments removed."""
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def split_words(line: str) -> list[str]:
    words = WORD.findall(line)
    if "".join("".join(words).split()) != "".join(line.split()):
        raise ValueError(f"unbalanced quote or brace: {line!r}")
    return words


def parse_instance(line: str) -> Instance:
    words = split_words(line)
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(positional) < 2:
        raise ValueError(f"instance without nodes and model: {line!r}")
    return Instance(words[0], positional[:-1], positional[-1], params)


def read_subckts(text: str) -> dict[str, Subckt]:
    """Every .subckt of a netlist, keyed by name; X lines only."""
    cells: dict[str, Subckt] = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} inside .subckt {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None and keyword.startswith("x"):
            instance = parse_instance(line)
            if instance.name in current.instances:
                raise ValueError(f"{instance.name} appears twice in {current.name}")
            current.instances[instance.name] = instance
    if current is not None:
        raise ValueError(f".subckt {current.name} has no .ends")
    return cells
