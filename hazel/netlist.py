# ============================================================================
# netlist.py              SPICE text reading for the bench commands
# ============================================================================

import re

from hazel.measure import MeasureError


class NetlistError(MeasureError):
    pass


COMMENT = re.compile(r"\s[$;].*$")


def statements(lines):
    # Logical lines with their first physical index: continuations joined, comments and
    # blank lines dropped, inline '$' and ';' comments cut.
    result = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        text = COMMENT.sub("", " " + stripped).strip()
        if stripped.startswith("+"):
            if not result:
                raise NetlistError(f"line {index + 1}: continuation with nothing to continue")
            first, previous, _ = result[-1]
            result[-1] = (first, f"{previous} {text[1:].strip()}", index)
        elif text:
            result.append((index, text, index))
    return result


def split_instance(text):
    # X line: name, nodes, model, parameters
    tokens = text.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    params = [token for token in tokens[1:] if "=" in token]
    if not positional:
        raise NetlistError(f"'{text}': no model")
    return tokens[0], positional[:-1], positional[-1], params


def subckt_blocks(lines):
    # name -> (ports, .subckt line index, last index of its header, .ends line index),
    # names in lower case
    blocks = {}
    current = None
    for first, text, last in statements(lines):
        tokens = text.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"line {first + 1}: .subckt inside {current[0]}")
            if len(tokens) < 2:
                raise NetlistError(f"line {first + 1}: .subckt with no name")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = (tokens[1].lower(), ports, first, last)
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"line {first + 1}: .ends with no .subckt")
            name, ports, start, header = current
            if name in blocks:
                raise NetlistError(f"subcircuit {name} is defined twice")
            blocks[name] = (ports, start, header, first)
            current = None
    if current:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return blocks


def ports_of(text, name):
    # Port names of the last definition of name, as ngspice takes the kit's duplicates
    found = None
    for first, line, _ in statements(text.splitlines()):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            found = [token.lower() for token in tokens[2:] if "=" not in token]
    if found is None:
        raise NetlistError(f"no subcircuit {name}")
    return found


def instances(lines, start, end):
    # X lines strictly inside the given range, as (first, last, name, nodes, model, params)
    result = []
    for first, text, last in statements(lines):
        if first <= start or first >= end or not text[0] in "xX":
            continue
        name, nodes, model, params = split_instance(text)
        result.append((first, last, name, nodes, model, params))
    return result


def words(lines, start, end):
    # every name-like word of the statements inside the range, comments left out
    found = set()
    for first, text, _ in statements(lines[start:end + 1]):
        found.update(word.lower() for word in re.findall(r"[A-Za-z_][\w.]*", text))
    return found


# ----------------------------------------------------------------------------
# Bench elements
# ----------------------------------------------------------------------------

CONTROL = re.compile(r"^\.control\b", re.IGNORECASE)
ENDC    = re.compile(r"^\.endc\b", re.IGNORECASE)


def circuit_statements(text):
    # Statements outside .control blocks, as (line number, text). The first line is a deck's
    # title and an included file's banner, so it is never read.
    result = []
    inside = False
    for first, line, _ in statements([""] + text.splitlines()[1:]):
        if CONTROL.match(line):
            inside = True
        elif ENDC.match(line):
            inside = False
        elif not inside:
            result.append((first + 1, line))
    if inside:
        raise NetlistError(".control with no .endc")
    return result


def elements(text):
    # Every element of a deck, its own subcircuits included, as (line number, name, nodes,
    # model, parameters); the model of an instance is its subcircuit, of any other element None.
    result = []
    for number, line in circuit_statements(text):
        if line.startswith("."):
            continue
        if line[0] in "xX":
            name, nodes, model, params = split_instance(line)
            values = {}
            for param in params:
                key, _, value = param.partition("=")
                values[key.lower()] = value
            result.append((number, name, nodes, model.lower(), values))
        else:
            tokens = line.split()
            result.append((number, tokens[0], tokens[1:3], None, {}))
    return result


def element(text, name):
    found = [item for item in elements(text) if item[1].lower() == name.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} elements named {name}, expected one")
    return found[0]


def defined_subckts(text):
    names = set()
    for _, line in circuit_statements(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1:
            names.add(tokens[1].lower())
    return names
