import re

from .errors import MeasurementError

# a failed operating point turns silently into a transient one, so its traces refuse the run
REFUSED = ("Transient op", "stepping failed", "singular matrix")

TROUBLE = re.compile(r"\s*(error|fatal)\b", re.I)


def check_log(log, name):
    """Refuse an ngspice log that failed or started from anything but a converged operating point."""
    for line in log.split("\n"):
        if any(phrase.lower() in line.lower() for phrase in REFUSED):
            raise MeasurementError(f"ngspice run {name} did not converge to an operating point: {line.strip()}")
        if TROUBLE.match(line) or "aborted" in line or "Timestep too small" in line:
            raise MeasurementError(f"ngspice run {name} failed: {line.strip()}")
