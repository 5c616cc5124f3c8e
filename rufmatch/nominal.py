"""Nominal runs shared by the samples of a corner"""
import fcntl
import hashlib
import json
import os
import re
import sys
import tempfile
import time
from pathlib import Path

MISMATCH = re.compile(r"^(\s*\.lib\s+\S+\s+\w+)_mismatch(\s*)$", re.IGNORECASE)
SEED = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)


class CacheError(RuntimeError):
    """A cached record that cannot be read as the record it should be."""


def note(text):
    print(text, file=sys.stderr, flush=True)


def nominal_header(text):
    """The header with every mismatch section replaced by its plain one."""
    return "\n".join(MISMATCH.sub(r"\1\2", line) for line in text.splitlines()) + "\n"


def has_mismatch(text):
    return any(MISMATCH.match(line) for line in text.splitlines())


def plain_header(text):
    """The nominal header without comment lines and without the seed, which differ by sample."""
    lines = []
    for line in nominal_header(text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if re.fullmatch(r"\.options?", words[0], re.IGNORECASE):
            words = SEED.sub("", " ".join(words)).split()
            if len(words) == 1:
                continue
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def plain_netlist(text):
    """The netlist without comment lines; signoff names the bench in the first one."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")) + "\n"


def key(*parts):
    """Hash of the given texts, each length-prefixed so that no two splits of one text collide."""
    digest = hashlib.sha256()
    for part in parts:
        data = part.encode()
        digest.update(f"{len(data)}:".encode() + data)
    return digest.hexdigest()


def read_record(path, name, check):
    """A cached record; refuse a garbled file, a foreign key and a record that check refuses."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CacheError(f"cache {path} cannot be read: {error}") from None
    if not isinstance(record, dict):
        raise CacheError(f"cache {path} holds no record")
    if record.get("key") != name:
        raise CacheError(f"cache {path} holds key {record.get('key')!r}, not its own")
    problem = check(record)
    if problem:
        raise CacheError(f"cache {path} {problem}")
    return record


def write_record(path, record):
    """Write a record to a temporary file beside the cache, then rename it into place."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=1)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def cached(folder, name, compute, check):
    """The record filed under a key; the first run computes it under an exclusive lock, the others wait and read.
    A missing file is computed, an unreadable one fails. The run's log says how long it waited on the lock."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "a") as lock:
        asked = time.monotonic()
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = f"after waiting {time.monotonic() - asked:.1f} s on its lock"
        if path.exists():
            note(f"  nominal {name[:12]} read from the cache {waited}")
            return read_record(path, name, check)
        note(f"  nominal {name[:12]} not cached {waited}, computing it")
        record = {"key": name, **compute()}
        write_record(path, record)
        return read_record(path, name, check)
