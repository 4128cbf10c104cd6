import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from kit_paths import shown

BASE = "sky130_fd_pr__res_xhigh_po"
WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
SUFFIX = "_tc"
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
KIT_WRAPPERS = "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
OUTPUT = Path(__file__).resolve().parents[1] / "build" / "tc" / "res_xhigh_po_tc.spice"
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
NAMED = re.compile(r"\s\w+\s*=")
PROBE = re.compile(r"\b[vi]\s*\(", re.IGNORECASE)
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(Exception):
    pass


# STATEMENTS

def statements(lines):
    """Index lists of the lines making up each statement, comments between continuations left out."""
    found = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1].append(index)
        else:
            found.append([index])
    return found


def joined(lines, statement):
    parts = [lines[statement[0]].strip()]
    parts += [lines[index].strip()[1:].strip() for index in statement[1:]]
    return " ".join(part for part in parts if part)


def keyword(lines, statement):
    words = lines[statement[0]].split()
    return words[0].lower(), (words[1].lower() if len(words) > 1 else "")


def block(lines, name):
    """Statements from .subckt name to its .ends, both included."""
    found = statements(lines)
    for start, statement in enumerate(found):
        if keyword(lines, statement) != (".subckt", name.lower()):
            continue
        depth = 0
        for stop in range(start + 1, len(found)):
            word = keyword(lines, found[stop])[0]
            if word == ".subckt":
                depth += 1
            elif word == ".ends" and depth:
                depth -= 1
            elif word == ".ends":
                return found[start:stop + 1]
        raise ModelError(f".subckt {name} has no .ends")
    raise ModelError(f"no .subckt {name}")


def positional(text):
    """Words ahead of the first name=value, and where the named part begins."""
    match = NAMED.search(" " + text)
    head = match.start() if match else len(text)
    return text[:head].split(), head


def renamed(line, old, new):
    return re.sub(r"(?<!\S)" + re.escape(old) + r"(?!\S)", new, line, flags=re.IGNORECASE)


# TEMPERATURE FACTOR

def term(value):
    value = value.strip()
    if value[0] + value[-1] in ("{}", "''"):
        value = value[1:-1].strip()
    if not value:
        raise ModelError("empty coefficient")
    return value if NUMBER.fullmatch(value) else f"({value})"


def factor(model, text):
    values = {key.lower(): value for key, value in PARAMETER.findall(text)}
    for needed in ("tc1", "tnom"):
        if needed not in values:
            raise ModelError(f".model {model} has no {needed}")
    try:
        offset = f"(temper-{term(values['tnom'])})"
        result = f"1+{term(values['tc1'])}*{offset}"
        if "tc2" in values:
            result += f"+{term(values['tc2'])}*{offset}**2"
    except ModelError as error:
        raise ModelError(f".model {model} has an {error}") from None
    return f"({result})"


def value_span(text, start, name):
    """Opening and closing positions of the braced or quoted value that starts at start."""
    if text[start] == "'":
        stop = text.find("'", start + 1)
        if stop >= 0:
            return start, stop
    else:
        depth = 0
        for position in range(start, len(text)):
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            if depth == 0:
                return start, position
    raise ModelError(f"body {name} has an unclosed r value")


def scale(lines, statement, name, multiplier):
    """Wrap the r value of one resistor statement in parentheses and append the multiplier."""
    places = []
    text = ""
    for number, index in enumerate(statement):
        line = lines[index]
        column = 0 if number == 0 else line.index("+") + 1
        if text:
            text += " "
            places.append(None)
        text += line[column:]
        places.extend((index, column + offset) for offset in range(len(line) - column))

    match = re.compile(r"(?<!\w)r\s*=\s*([{'])", re.IGNORECASE).search(text, positional(text)[1])
    if not match:
        raise ModelError(f"body {name} has no braced r value")
    opening, closing = (places[position] for position in value_span(text, match.start(1), name))
    if None in (opening, closing):
        raise ModelError(f"body {name} has a broken r value")

    # The multiplier goes on a continuation line of its own after the closing parenthesis.
    edited = {index: lines[index] for index in statement}
    line, column = opening
    edited[line] = edited[line][:column + 1] + "(" + edited[line][column + 1:]
    line, column = closing
    column += line == opening[0]
    before, mark, after = edited[line][:column], edited[line][column], edited[line][column + 1:]
    edited[line] = before.rstrip() + ")\n" + f"+ *{multiplier}{mark}{after}".rstrip()
    return edited


# REWRITING

def restore(text, name=BASE):
    lines = text.splitlines()
    statements_in = block(lines, name)
    inner = statements_in[1:-1]

    models = {}
    resistors = []
    for statement in inner:
        logical = joined(lines, statement)
        first = logical.split()[0].lower()
        if first == ".model" and len(logical.split()) > 2 and logical.split()[2].lower() == "r":
            models[logical.split()[1].lower()] = (statement, logical)
        elif first[0] == "r":
            resistors.append((statement, logical))

    bodies = []
    fixed = set()
    for statement, logical in resistors:
        words = positional(logical)[0]
        model = words[3].lower() if len(words) > 3 and words[3][0] not in "{'" else None
        if not PROBE.search(logical):
            fixed.add(model)
            continue
        if model is None:
            raise ModelError(f"body {words[0]} in .subckt {name} names no model")
        if model not in models:
            raise ModelError(f"no .model {model} for body {words[0]} in .subckt {name}")
        bodies.append((statement, words[0], model))
    if not bodies:
        raise ModelError(f"no voltage-dependent resistor body in .subckt {name}")

    edits = {}
    stripped = set()
    for statement, body, model in bodies:
        if model in fixed:
            raise ModelError(f".model {model} in .subckt {name} serves a body and a fixed resistor")
        edits.update(scale(lines, statement, body, factor(model, models[model][1])))
        stripped.add(model)

    # ngspice 45 ignores tc1 and tc2 on these bodies. They are removed from the card so that a
    # simulator which honours them does not apply the coefficient twice.
    for model in sorted(stripped):
        statement, logical = models[model]
        card = re.sub(r"\s+tc[12]\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", "", logical, flags=re.IGNORECASE)
        edits[statement[0]] = card
        edits.update({index: None for index in statement[1:]})

    first, last = statements_in[0][0], statements_in[-1][-1]
    edits[first] = renamed_word(lines[first], 1, name + SUFFIX)
    edits[statements_in[-1][0]] = renamed(lines[statements_in[-1][0]], name, name + SUFFIX)

    output = []
    for index in range(first, last + 1):
        line = edits.get(index, lines[index])
        if line is not None:
            output += line.split("\n")
    return output


def renamed_word(line, position, new):
    words = re.split(r"(\s+)", line.strip())
    words[2 * position] = new
    return line[:len(line) - len(line.lstrip())] + "".join(words)


def wrappers(text, name=BASE):
    lines = text.splitlines()
    output = []
    for width in WIDTHS:
        wrapper = f"{name}_{width}"
        found = block(lines, wrapper)
        instances = [statement for statement in found[1:-1]
                     if lines[statement[0]].strip()[0].lower() == "x"
                     and positional(joined(lines, statement))[0][-1].lower() == name.lower()]
        if not instances:
            raise ModelError(f".subckt {wrapper} does not instantiate {name}")

        edits = {found[0][0]: renamed_word(lines[found[0][0]], 1, wrapper + SUFFIX)}
        edits[found[-1][0]] = renamed(lines[found[-1][0]], wrapper, wrapper + SUFFIX)
        for statement in instances:
            edits[statement[0]] = renamed(lines[statement[0]], name, name + SUFFIX)
        output.append("")
        output += [edits.get(index, lines[index]) for index in range(found[0][0], found[-1][-1] + 1)]
    return output


# OUTPUT

def render(body, widths, sources):
    header = f"* Generated by tools/restore_tc.py from {' and '.join(sources)}; do not edit."
    return "\n".join([header, "", *body, *widths]) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# COMMAND LINE

def fail(message):
    print(f"restore_tc: {message}", file=sys.stderr)
    sys.exit(2)


def kit_file(given, relative):
    if given is not None:
        return given
    if not os.environ.get("PDK_ROOT"):
        fail(f"PDK_ROOT is not set and no file was given for {relative}")
    return Path(os.environ["PDK_ROOT"]) / relative


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write res_xhigh_po with the kit's body tc in the body expression.")
    parser.add_argument("models", nargs="?", type=Path, help=f"resistor models, default $PDK_ROOT/{KIT_MODELS}")
    parser.add_argument("--wrappers", type=Path, help=f"fixed-width subcircuits, default $PDK_ROOT/{KIT_WRAPPERS}")
    parser.add_argument("-o", "--output", type=Path, default=OUTPUT, help="file to write, default build/tc/res_xhigh_po_tc.spice")
    args = parser.parse_args(argv)

    models = kit_file(args.models, KIT_MODELS)
    sources = [models]
    try:
        body = restore(read(models))
    except ModelError as error:
        fail(f"{models}: {error}")

    wrapping = kit_file(args.wrappers, KIT_WRAPPERS)
    if wrapping != models:
        sources.append(wrapping)
    try:
        widths = wrappers(read(wrapping))
    except ModelError as error:
        fail(f"{wrapping}: {error}")

    try:
        write(args.output, render(body, widths, [shown(source) for source in sources]))
    except OSError as error:
        fail(f"cannot write {args.output}: {error.strerror}")


if __name__ == "__main__":
    main()
