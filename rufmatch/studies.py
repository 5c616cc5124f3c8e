"""Runs of the studies outside CI"""
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def simulate(name, command, log, env, say, watch=None):
    """One signoff sim, its output echoed and kept in its log; returns its exit status.

    watch(done, start), where given, runs beside it in a thread until the event done is set."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    say(f"{name}: {' '.join(command)}")
    start, done = time.monotonic(), threading.Event()
    watcher = threading.Thread(target=watch, args=(done, start), daemon=True) if watch else None
    if watcher:
        watcher.start()
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            handle.write(line)
            print(f"  {name}: {line.rstrip()}", flush=True)
        status = process.wait()
    done.set()
    if watcher:
        watcher.join()
    say(f"{name}: exit {status} after {time.monotonic() - start:.0f} s")
    return status


def conclude(problems, statuses, say, study, fine):
    """Print every problem and every failed run, and exit non-zero if there is one."""
    problems = list(problems) + [f"run {name} exited {status}" for name, status in statuses.items() if status]
    for problem in problems:
        say(f"FAIL {problem}")
    if problems:
        sys.exit(f"{study}: {len(problems)} problems")
    say(fine)
