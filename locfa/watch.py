"""Run a command and echo the progress lines that its simulator writes to a log."""

import argparse
import subprocess
import sys
import time
from pathlib import Path


def new_lines(path, seen, prefix):
    """Lines of path that start with prefix and were not printed yet."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        return [], seen
    found = [line for line in lines if line.startswith(prefix)]
    return found[seen:], len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a command and echo progress lines from its logs.")
    parser.add_argument("--log", action="append", required=True, help="log to follow, may be given again")
    parser.add_argument("--prefix", default="progress:", help="start of the lines to echo")
    parser.add_argument("--every", type=float, default=5.0, help="seconds between looks at the logs")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command")
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")

    for log in arguments.log:
        Path(log).unlink(missing_ok=True)
    seen = {log: 0 for log in arguments.log}
    process = subprocess.Popen(command)
    while True:
        finished = process.poll() is not None
        for log in arguments.log:
            lines, seen[log] = new_lines(log, seen[log], arguments.prefix)
            for line in lines:
                print(line, flush=True)
        if finished:
            return process.returncode
        time.sleep(arguments.every)


if __name__ == "__main__":
    sys.exit(main())
