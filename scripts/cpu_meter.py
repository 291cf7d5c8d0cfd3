"""CPU time of the processes that run inside signoff's run folders, sampled from /proc.

`watch` polls every process whose working folder lies under a root and keeps the last user plus system
time seen for each; a process's CPU after the last poll before it ends is not seen (at most one interval).
`table` sums a watch file by bench and condition (the run folder's name less its sample number).
"""

import argparse
import os
import re
import signal
import sys
import time
from pathlib import Path

SAMPLE = re.compile(r"^(?P<condition>.+?)(?:_sample_(?P<sample>\d+))?$")


class MeterError(RuntimeError):
    pass


def read_stat(text):
    """Start time and user plus system CPU, in clock ticks, from one /proc/PID/stat line."""
    close = text.rfind(")")
    fields = text[close + 2:].split() if close > 0 else []
    if len(fields) < 20:
        raise MeterError(f"not a stat line: {text[:60]!r}")
    try:
        return int(fields[19]), int(fields[11]) + int(fields[12])
    except ValueError:
        raise MeterError(f"not a stat line: {text[:60]!r}")


def poll(proc, root, seen, ticks):
    """One pass over proc: record every process working under root as seen[(pid, start)] = (cwd, cpu s)."""
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(os.path.join(entry.path, "cwd"))
            if not (cwd == root or cwd.startswith(root + os.sep)):
                continue
            text = Path(entry.path, "stat").read_text()
        except OSError:
            continue
        start, cpu = read_stat(text)
        seen[(int(entry.name), start)] = (cwd, cpu / ticks)


def write_watch(path, seen, root):
    lines = [f"{pid}\t{start}\t{cpu:.2f}\t{os.path.relpath(cwd, root)}"
             for (pid, start), (cwd, cpu) in sorted(seen.items())]
    Path(path).write_text("".join(line + "\n" for line in lines))


def watch(root, out, interval, proc="/proc"):
    root = os.path.realpath(root)
    ticks = os.sysconf("SC_CLK_TCK")
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    last_write = time.monotonic()
    while not stop:
        poll(proc, root, seen, ticks)
        if time.monotonic() - last_write > 60:
            write_watch(out, seen, root)
            last_write = time.monotonic()
        time.sleep(interval)
    write_watch(out, seen, root)


def parse_watch(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split("\t")
        if len(parts) != 4:
            raise MeterError(f"line {number} is not pid, start, cpu, folder: {line!r}")
        try:
            rows.append((int(parts[0]), int(parts[1]), float(parts[2]), parts[3]))
        except ValueError:
            raise MeterError(f"line {number} is not pid, start, cpu, folder: {line!r}")
    return rows


def summarise(rows):
    """{(bench, condition): (runs, cpu s)} from the rows of a watch file. A run folder is
    CONFIGURATION/GROUP/BENCH/CONDITION[_sample_N], and its bench is the path up to BENCH."""
    folders = {}
    for _, _, cpu, folder in rows:
        parts = Path(folder).parts
        if len(parts) < 2 or ".." in parts:
            raise MeterError(f"folder {folder!r} is not BENCH/CONDITION")
        key = ("/".join(parts[:-1]), parts[-1])
        folders[key] = folders.get(key, 0.0) + cpu
    totals = {}
    for (bench, run), cpu in folders.items():
        condition = SAMPLE.match(run).group("condition")
        runs, total = totals.get((bench, condition), (0, 0.0))
        totals[(bench, condition)] = (runs + 1, total + cpu)
    return totals


def table(totals):
    lines = ["| Bench | Condition | Runs | CPU s | CPU s a run |", "|---|---|---|---|---|"]
    for (bench, condition), (runs, cpu) in sorted(totals.items()):
        lines.append(f"| {bench} | {condition} | {runs} | {cpu:,.0f} | {cpu / runs:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cpu_meter.py", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="verb", required=True)
    watching = sub.add_parser("watch")
    watching.add_argument("root")
    watching.add_argument("out")
    watching.add_argument("--interval", type=float, default=0.1)
    tabling = sub.add_parser("table")
    tabling.add_argument("watch_file")
    args = parser.parse_args(argv)
    try:
        if args.verb == "watch":
            watch(args.root, args.out, args.interval)
        else:
            print(table(summarise(parse_watch(Path(args.watch_file).read_text()))))
        return 0
    except (MeterError, OSError) as problem:
        print(f"cpu_meter: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
