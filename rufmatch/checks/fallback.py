"""Operating points from ngspice's transient fallback"""
import re
from pathlib import Path

# ngspice's notes when a transient stands in for the operating point
FALLBACK = re.compile(r"transient op started|ramptime enabled", re.IGNORECASE)

# the line ngspice prints once it has read a circuit
CIRCUIT = re.compile(r"^Circuit: ", re.MULTILINE)

# characters that no ngspice log holds
GARBLE = re.compile(r"[\x00-\x08\x0e-\x1f\ufffd]")


class FallbackError(RuntimeError):
    """A run whose operating point came from the fallback, or a log that cannot show it did not."""


def check_log(text, where="the run"):
    """Refuse a log that shows the transient fallback or that is not an ngspice log."""
    if text is None or not text.strip():
        raise FallbackError(f"{where}: the log is empty")
    if GARBLE.search(text):
        raise FallbackError(f"{where}: the log holds characters that ngspice never prints")
    if not CIRCUIT.search(text):
        raise FallbackError(f"{where}: the log shows no circuit read by ngspice")
    match = FALLBACK.search(text)
    if match:
        raise FallbackError(f"{where}: the operating point is a transient snapshot ('{match.group(0)}')")


def check_file(path):
    """check_log on a log file, which must exist and be text."""
    path = Path(path)
    if not path.is_file():
        raise FallbackError(f"{path}: the log is missing")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise FallbackError(f"{path}: the log is not text") from None
    check_log(text, str(path))
