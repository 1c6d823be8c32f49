"""Running ngspice decks for the project's command benches."""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no asked value."""


def setting(name):
    """A setting that signoff passes in the environment; missing is an error."""
    value = os.environ.get(name)
    if value is None or value == "":
        raise SimulationError(f"${name} is not set; run this bench through signoff")
    return value


def compose(deck, params, header, netlist):
    """A deck's text with the corner's header and cells included and its .param defaults replaced."""
    deck = pathlib.Path(deck).resolve()
    lines = deck.read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)", lambda match: match[1] + str(deck.parent / match[2]), body)
    for name, value in params.items():
        pattern = rf"(?im)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)"
        body, count = re.subn(pattern, lambda match: match[1] + str(value), body, count=1)
        if count != 1:
            raise SimulationError(f"{deck} has no .param {name} to set")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body])


def failures(log, expected=()):
    """Error lines of an ngspice log, less those that match one of the expected patterns."""
    bad = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "simulation(s) aborted" in line]
    return [line for line in bad if not any(re.search(pattern, line) for pattern in expected)]


def run(text, folder, name, expected=()):
    """Runs one deck in a folder and returns its log; raises on an ngspice error not expected."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failures(log, expected)
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: " + "; ".join(bad[:3] or [f"exit {done.returncode}"]))
    return log


def value(log, name):
    """The number that a deck printed as 'name = number'; a missing one is an error."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})", log)
    if not found:
        raise SimulationError(f"the run printed no value for {name}")
    return float(found[-1])


def cpu_minutes():
    """CPU time of the calling script and the simulations it ran."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60
