"""ngspice runs of one corner and mismatch draw, side by side, one thread each."""

import fcntl
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .records import RecordError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "simulation aborted")


def deck(template, header, netlist, replacements=None):
    """A runnable deck: the bench's title, the corner's header and cells, then the bench.

    Each replacement changes one line that must appear exactly once in the template.
    """
    lines = Path(template).read_text().splitlines()
    body = "\n".join(lines[1:])
    for old, new in (replacements or {}).items():
        count = sum(1 for line in body.splitlines() if line == old)
        if count != 1:
            raise RecordError(f"{template}: expected one line {old!r}, found {count}")
        body = "\n".join(new if line == old else line for line in body.splitlines())
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise RecordError(f"{osdi / name}: no such model library")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def log_failure(text):
    """The first line of an ngspice log that shows a failed or cut-short run, else None."""
    for line in text.splitlines():
        lower = line.lower()
        if line.startswith("Error") or any(mark in lower for mark in FAILURE_MARKS):
            return line.strip()
    return None


def acquire(slots, parallel):
    """Hold one of `parallel` slot files under a lock, so that several commands share the limit."""
    Path(slots).mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(parallel):
            handle = open(Path(slots) / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(2)


def run_one(name, text, folder, environment, init, slots, parallel):
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    (run / ".spiceinit").write_text(init)
    slot = acquire(slots, parallel) if slots else None
    try:
        with open(run / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        if slot:
            slot.close()
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_decks(decks, folder, root, pdk_root, parallel=3, slots=None, note=None):
    """Run every deck (name to text) in its own folder, at most `parallel` at once.

    With `slots`, a folder of lock files, the limit holds across every command that
    shares it. Returns the CPU seconds and the exit status of each run.
    """
    environment = dict(os.environ, ROOT=str(root))
    init = spiceinit(pdk_root)
    cpu, statuses = {}, {}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {pool.submit(run_one, name, text, folder, environment, init, slots, parallel): name
                   for name, text in decks.items()}
        for future in as_completed(futures):
            name = futures[future]
            statuses[name], cpu[name] = future.result()
            if note:
                minutes = (time.monotonic() - started) / 60
                print(f"{note}: {name} done, {cpu[name] / 60:.1f} CPU-minutes, {len(cpu)} of {len(decks)} "
                      f"after {minutes:.0f} minutes", file=sys.stderr, flush=True)
    return cpu, statuses


def check_runs(folder, statuses, failure=log_failure):
    """Refuse any run that exited non-zero or whose log shows a failure, whatever its status."""
    failed = []
    for name, status in statuses.items():
        text = (Path(folder) / name / "run.log").read_text()
        reason = failure(text)
        if status != 0:
            failed.append(f"{name} (exit status {status})")
        elif reason:
            failed.append(f"{name} ({reason})")
    if failed:
        raise RecordError(f"ngspice failed: {', '.join(sorted(failed))}")
