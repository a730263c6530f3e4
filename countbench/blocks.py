"""Block decks of the model bench, run by batch ngspice."""

import math
import os
import re
import subprocess

from .spice import SpiceError, is_error

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, expected):
    """Return {name: value} for the expected names printed as 'name = number'.

    Fails when a name is missing, printed twice with different values, or not a finite number.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SpiceError("figure %s is not a number: %r" % (name, word)) from None
        if not math.isfinite(value):
            raise SpiceError("figure %s is %s" % (name, word))
        if name in found and found[name] != value:
            raise SpiceError("figure %s printed twice, %g and %g" % (name, found[name], value))
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise SpiceError("the deck printed no %s" % ", ".join(missing))
    return found


def compose(deck, header, cells, extra, parameters):
    """Return the text of a block deck with the sign-off header, cells, extra files and parameters.

    The deck's own title line is kept; its .include lines are dropped, as signoff drops a deck's
    own copies of models and cells.
    """
    with open(deck) as source:
        lines = source.read().splitlines()
    if not lines:
        raise SpiceError("%s is empty" % deck)
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    head = [lines[0], ".include %s" % header, ".include %s" % cells]
    head += [".include %s" % path for path in extra]
    head += [".param %s=%.9g" % item for item in sorted(parameters.items())]
    return "\n".join(head + body) + "\n"


def run(deck, header, cells, workdir, expected, extra=(), parameters=None, report=None):
    """Run one block deck in batch ngspice in workdir and return its expected figures."""
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(workdir, name + ".sp")
    if os.path.abspath(path) == os.path.abspath(deck):
        raise SpiceError("%s would overwrite its own deck; run it from another folder" % name)
    with open(path, "w") as target:
        target.write(compose(deck, header, cells, extra, parameters or {}))
    if report:
        report("%s: running %s" % (name, path))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if is_error(line) or "error" in line.lower()]
    if result.returncode != 0 or bad:
        raise SpiceError("%s failed (status %d): %s" % (name, result.returncode, "; ".join(bad[:3])))
    return read_figures(result.stdout, expected)
