"""One batch run of ngspice, as the benches and the model's block benches make it."""
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error|no such command|unable to open", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class SimulationFailed(RuntimeError):
    pass


def figures(log):
    """The 'name = number' lines of a log; a later line of a name wins."""
    values = {}
    for key, text in VALUE.findall(log):
        try:
            values[key] = float(text)
        except ValueError:
            continue
    return values


def simulate(text, name, folder):
    """Writes NAME.sp in folder, runs it, keeps NAME.log; returns (figures, log).

    Raises SimulationFailed on a non-zero exit or any error line of ngspice.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise SimulationFailed(f"ngspice failed in {folder / name}.log")
    return figures(log), log
