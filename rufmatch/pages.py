"""Pieces of the generated pages under doc/generated"""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class PageError(RuntimeError):
    """A generated page that cannot name what made it."""


def list_table(title, header, rows, widths=None):
    """A reStructuredText list-table with a header row."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def revision(root=ROOT):
    """Short commit of the checkout, marked where the checkout holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PageError(f"git cannot name the commit: {error}") from None
    return f"{commit} with uncommitted changes" if dirty else commit
