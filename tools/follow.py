#!/usr/bin/env python3
"""Command runner that shows a log as it grows"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

POLL_SECONDS = 1.0


class Follower:
    """Print the lines that a log gains, from its start, across a rewrite of the file."""

    HEAD_BYTES = 256

    def __init__(self, path, stream):
        self.path = Path(path)
        self.stream = stream
        self.head = b""
        self.offset = 0
        self.partial = b""

    def poll(self, final=False):
        try:
            data = self.path.read_bytes()
        except FileNotFoundError:
            return

        # start again on a file that was rewritten or cut short
        if len(data) < self.offset or not data.startswith(self.head):
            self.offset, self.partial = 0, b""
        self.head = data[: self.HEAD_BYTES]
        fresh, self.offset = data[self.offset:], len(data)

        # print whole lines, and the rest once the command has ended
        lines = (self.partial + fresh).split(b"\n")
        self.partial = lines.pop()
        if final and self.partial:
            lines.append(self.partial)
            self.partial = b""
        for line in lines:
            self.stream.write(line.decode(errors="replace") + "\n")
        self.stream.flush()


def run(log, command, stream=sys.stdout, poll_seconds=POLL_SECONDS):
    """Run command, show log's lines while it runs, and return its exit code."""
    log = Path(log)

    # drop an old log, so its lines are not shown as new ones
    log.unlink(missing_ok=True)
    follower = Follower(log, stream)
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        print(f"follow: {command[0]}: {error.strerror}", file=sys.stderr)
        return 127
    while process.poll() is None:
        follower.poll()
        time.sleep(poll_seconds)
    follower.poll(final=True)
    return process.returncode


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run a command and show a log file's lines as they are written.")
    parser.add_argument("log", help="the log that the command writes")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    options = parser.parse_args(arguments)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command given")
    print(f"follow: showing {options.log} while {command[0]} runs", flush=True)
    return run(options.log, command)


if __name__ == "__main__":
    sys.exit(main())
