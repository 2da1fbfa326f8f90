"""Running the model's block decks in ngspice and reading their figures.

A deck template in model/decks/ has @NAME@ fields; fill() replaces each
(every field must be given, and every given field must be used). run()
writes the deck in the work folder, runs ngspice in batch mode on one
thread and returns the figures that the deck printed as "name = number".
Anything that is not a clean run raises SimulationError: ngspice's exit
status, an error line in its output, a figure that is not a finite number,
or a figure that the caller needs and the deck did not print.
"""
import math
import os
import re
import subprocess

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_FIELD = re.compile(r"@([A-Z0-9_]+)@")
_ERRORS = ("error", "model_error", "fatal", "aborted", "timestep too small",
           "no such vector", "not found", "failed")


class SimulationError(RuntimeError):
    """A block run that did not give its figures."""


def fill(template_text, fields):
    """Put each field's value in place of @NAME@; all must match exactly."""
    used = set(_FIELD.findall(template_text))
    missing = used - set(fields)
    extra = set(fields) - used
    if missing:
        raise SimulationError("deck fields not given: " + ", ".join(sorted(missing)))
    if extra:
        raise SimulationError("fields given that the deck lacks: " + ", ".join(sorted(extra)))
    return _FIELD.sub(lambda m: str(fields[m.group(1)]), template_text)


def parse_figures(text, need=()):
    """The "name = number" lines of an ngspice log, as a dict of floats.

    A name printed twice keeps its last value. Lines that say an error
    raise. A needed name that is missing or not finite raises."""
    figures = {}
    for line in text.splitlines():
        low = line.strip().lower()
        if any(low.startswith(e) for e in _ERRORS) or "model_error" in low:
            raise SimulationError("ngspice: " + line.strip())
        m = _FIGURE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            continue
        figures[m.group(1)] = value
    for name in need:
        if name not in figures:
            raise SimulationError("figure not printed: " + name)
        if not math.isfinite(figures[name]):
            raise SimulationError("figure not finite: %s = %r" % (name, figures[name]))
    return figures


def run(name, template, fields, workdir, need=(), timeout=3600):
    """Fill model/decks/TEMPLATE, run it in WORKDIR, return its figures."""
    with open(os.path.join(DECKS, template)) as f:
        deck = fill(f.read(), fields)
    path = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError("%s: ngspice did not finish in %d s" % (name, timeout))
    text = proc.stdout + "\n" + proc.stderr
    with open(log, "w") as f:
        f.write(text)
    if proc.returncode != 0:
        raise SimulationError("%s: ngspice exit status %d (log %s)" % (name, proc.returncode, log))
    return parse_figures(text, need)
