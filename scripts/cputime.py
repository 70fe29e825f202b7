#!/usr/bin/env python3
import argparse
import collections
import csv
import dataclasses
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import time
from pathlib import Path

INTERVAL = 0.05                   # seconds between /proc snapshots
TICK = os.sysconf("SC_CLK_TCK")
FIELDS = ["pid", "ppid", "comm", "user_s", "sys_s", "first_s", "last_s", "cwd", "args"]
TOTALS = ("wall_s", "user_s", "sys_s", "interval_s")
RUN_FOLDER = re.compile(r"(?P<project>.*)/build/signoff/(?P<config>[^/]+)(?:/faults/(?P<fault>[^/]+)/run)?"
                        r"/spec/(?P<bench>[^/]+)"
                        r"/(?P<place>[^/]+)(?:/.*)?")
SAMPLE = re.compile(r"_sample_(\d+)(?=_|$)")
DECK = re.compile(r"(?<!\S)\S+\.sp(?!\S)")

Stat = collections.namedtuple("Stat", "pid comm ppid user_ticks sys_ticks start")
Process = collections.namedtuple("Process", FIELDS)
Run = collections.namedtuple("Run", "copy config bench corner sample folder")
Group = collections.namedtuple("Group", "label is_run runs samples processes user sys")


class CputimeError(Exception):
    pass


# /PROC SNAPSHOTS

def parse_stat(text):
    """The fields of /proc/PID/stat the record keeps; comm may hold spaces and parentheses."""
    head, _, rest = text.rpartition(")")
    pid, _, comm = head.partition(" (")
    fields = rest.split()
    if not pid.strip().isdigit() or len(fields) < 20:
        raise ValueError(f"no /proc stat line: {text[:80]!r}")
    return Stat(int(pid), comm, int(fields[1]), int(fields[11]), int(fields[12]), int(fields[19]))


def snapshot():
    """{pid: Stat} of every process that could be read."""
    stats = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat", "rb") as handle:
                text = handle.read().decode(errors="replace")
        except OSError:
            continue
        stat = parse_stat(text)
        stats[stat.pid] = stat
    return stats


def descendants(stats, top):
    """pids in stats whose ppid chain reaches top, top included."""
    inside = {top: top in stats}
    for pid in stats:
        chain = []
        while pid not in inside:
            chain.append(pid)
            stat = stats.get(pid)
            # A snapshot is not taken at one instant, so a reused pid can close a loop.
            if stat is None or stat.ppid in chain:
                inside[pid] = False
                break
            pid = stat.ppid
        for member in chain:
            inside[member] = inside[pid]
    return {pid for pid, found in inside.items() if found and pid in stats}


def details(pid):
    """(cwd, args) of a live process; OSError when it is gone or not ours to read."""
    # A cwd removed while the process runs reads back with this suffix.
    cwd = os.readlink(f"/proc/{pid}/cwd").removesuffix(" (deleted)")
    with open(f"/proc/{pid}/cmdline", "rb") as handle:
        args = handle.read().rstrip(b"\0").replace(b"\0", b" ").decode(errors="replace")
    return cwd, args


@dataclasses.dataclass
class Seen:
    pid: int
    ppid: int
    comm: str
    user_ticks: int
    sys_ticks: int
    first: float
    last: float
    cwd: str
    args: str
    sightings: int = 1


def update(processes, stats, tree, now):
    for pid in tree:
        stat = stats[pid]
        key = (pid, stat.start)
        seen = processes.get(key)

        # new process
        if seen is None:
            try:
                cwd, args = details(pid)
            except OSError:
                continue
            processes[key] = Seen(pid, stat.ppid, stat.comm, stat.user_ticks, stat.sys_ticks, now, now, cwd, args)
            continue

        # A fork is often first seen before its exec, and an exec of the same program (python3
        # running python3) keeps the comm, so the second sighting reads the details again too.
        if stat.comm != seen.comm or seen.sightings == 1:
            try:
                seen.cwd, seen.args = details(pid)
            except OSError:
                pass
        seen.ppid, seen.comm = stat.ppid, stat.comm
        seen.user_ticks, seen.sys_ticks = stat.user_ticks, stat.sys_ticks
        seen.last = now
        seen.sightings += 1


# RECORD

def exited(pid):
    """True once the child has ended; it stays a zombie, so its last times can still be read."""
    return os.waitid(os.P_PID, pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None


def record(out, command):
    """Runs command, writes out and returns the child's exit status."""
    if not command:
        raise CputimeError("no command to record after --")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # A wrapper passes on every descriptor, a make jobserver's too.
    start = time.monotonic()
    try:
        child = subprocess.Popen(command, close_fds=False)
    except OSError as error:
        raise CputimeError(f"cannot start {command[0]}: {error.strerror}") from None

    # A Ctrl-C reaches the child from the terminal, and the record waits for it to end. Popen's
    # own send_signal would reap the child before wait4 could.
    interrupt = signal.signal(signal.SIGINT, signal.SIG_IGN)
    terminate = signal.signal(signal.SIGTERM, lambda number, frame: os.kill(child.pid, number))

    # polling
    processes = {}
    while True:
        ended = exited(child.pid)
        stats = snapshot()
        update(processes, stats, descendants(stats, child.pid), time.monotonic() - start)
        if ended:
            break
        time.sleep(INTERVAL)
    _, status, usage = os.wait4(child.pid, 0)
    wall = time.monotonic() - start
    child.returncode = os.waitstatus_to_exitcode(status)   # so that Popen does not wait for it again
    signal.signal(signal.SIGINT, interrupt)
    signal.signal(signal.SIGTERM, terminate)

    write_csv(out, command, wall, usage, processes.values())
    code = child.returncode
    return 128 - code if code < 0 else code


def write_csv(out, command, wall, usage, processes):
    temporary = out.with_name(out.name + ".tmp")
    with open(temporary, "w", newline="", encoding="utf-8") as handle:
        handle.write(f"# command: {shlex.join(command)}".replace("\n", " ") + "\n")
        handle.write(f"# wall_s: {wall:.3f}\n")
        handle.write(f"# user_s: {usage.ru_utime:.6f}\n")
        handle.write(f"# sys_s: {usage.ru_stime:.6f}\n")
        handle.write(f"# interval_s: {INTERVAL}\n")
        handle.write(f"# processes: {len(processes)}\n")
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for seen in sorted(processes, key=lambda seen: (seen.first, seen.pid)):
            writer.writerow([seen.pid, seen.ppid, seen.comm, f"{seen.user_ticks / TICK:.3f}",
                             f"{seen.sys_ticks / TICK:.3f}", f"{seen.first:.3f}", f"{seen.last:.3f}",
                             seen.cwd, seen.args])
    os.replace(temporary, out)


# CSV OF A RECORD

def seconds(word, what, where):
    try:
        value = float(word)
    except ValueError:
        raise CputimeError(f"{where}: {what} {word!r} is no number") from None
    if not math.isfinite(value) or value < 0:
        raise CputimeError(f"{where}: {what} {word!r} is no time")
    return value


def read_csv(path):
    """({total: seconds}, [Process]) of a record's CSV; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise CputimeError(f"{path}: no such record")
    totals, header, number = {}, None, 0
    with open(path, newline="", encoding="utf-8") as handle:
        lines = iter(handle)

        # totals
        for header in lines:
            number += 1
            if not header.startswith("#"):
                break
            name, _, word = header[1:].partition(":")
            totals[name.strip()] = word.strip()
        missing = [f"# {name}:" for name in TOTALS + ("processes",) if name not in totals]
        if missing:
            raise CputimeError(f"{path}: no {', '.join(missing)} line")
        count = totals["processes"]
        totals = {name: seconds(totals[name], name, path) for name in TOTALS}

        # rows
        if header is None or next(csv.reader([header]), None) != FIELDS:
            raise CputimeError(f"{path}:{number}: no header {','.join(FIELDS)}")
        reader = csv.reader(lines)
        rows = []
        for fields in reader:
            where = f"{path}:{number + reader.line_num}"
            if len(fields) != len(FIELDS):
                raise CputimeError(f"{where}: expected {len(FIELDS)} fields, got {len(fields)}")
            row = dict(zip(FIELDS, fields))
            for name in ("pid", "ppid"):
                if not row[name].isdigit():
                    raise CputimeError(f"{where}: {name} {row[name]!r} is no process id")
                row[name] = int(row[name])
            for name in ("user_s", "sys_s", "first_s", "last_s"):
                row[name] = seconds(row[name], name, where)
            rows.append(Process(**row))
    if not count.isdigit() or int(count) != len(rows):
        raise CputimeError(f"{path}: {len(rows)} rows, but the record names {count!r} processes")
    return totals, rows


# GROUPS

def under(path, root):
    return path == root or path.startswith(root.rstrip("/") + "/")


def run_key(cwd, root):
    """The Run of a cwd inside a simulation run folder, or None."""
    match = RUN_FOLDER.fullmatch(cwd)
    if match is None:
        return None
    place = match["place"]
    samples = SAMPLE.findall(place)
    # A planted fault's runs land in the configuration's faults folder, or in a copy of the project.
    copy = match["fault"] or ("" if under(cwd, str(root)) else Path(match["project"]).name)
    folder = cwd[:match.end("place")]
    return Run(copy, match["config"], match["bench"], SAMPLE.sub("", place),
               int(samples[-1]) if samples else None, folder)


def relative(cwd, root):
    root = str(root)
    if not under(cwd, root):
        return cwd
    return os.path.relpath(cwd, root)


def group_of(process, root, by="corner"):
    """(label, Run or None) of the group a process counts in."""
    run = run_key(process.cwd, root)
    if run is None:
        return f"{process.comm} in {relative(process.cwd, root)}", None
    label = f"{run.config}/{run.bench}" + (f"/{run.corner}" if by == "corner" else "")
    if run.copy:
        label = f"fault {run.copy}: {label}"
    return label, run


def summarise(rows, root, by="corner"):
    """[Group], largest user time first."""
    found = {}
    for process in rows:
        label, run = group_of(process, root, by)
        entry = found.setdefault(label, {"run": run is not None, "folders": set(), "samples": set(),
                                         "processes": 0, "user": 0.0, "sys": 0.0})
        if run is not None:
            entry["folders"].add(run.folder)
            if run.sample is not None:
                entry["samples"].add(run.folder)
        entry["processes"] += 1
        entry["user"] += process.user_s
        entry["sys"] += process.sys_s
    groups = [Group(label, entry["run"], len(entry["folders"]), len(entry["samples"]), entry["processes"],
                    entry["user"], entry["sys"]) for label, entry in found.items()]
    return sorted(groups, key=lambda group: (-group.user, -group.sys, group.label))


def deck_of(process):
    if process.comm != "ngspice":
        return "other"
    decks = DECK.findall(process.args)
    return os.path.basename(decks[0]) if decks else "other"


def deck_times(rows, root):
    """[(run folder, deck, user seconds)], folders and their decks largest first."""
    folders = {}
    for process in rows:
        run = run_key(process.cwd, root)
        if run is None:
            continue
        name = f"{run.config}/{run.bench}/{os.path.basename(run.folder)}"
        if run.copy:
            name = f"fault {run.copy}: {name}"
        decks = folders.setdefault(name, collections.Counter())
        decks[deck_of(process)] += process.user_s
    order = sorted(folders, key=lambda name: (-sum(folders[name].values()), name))
    return [(name, deck, user) for name in order
            for deck, user in sorted(folders[name].items(), key=lambda item: (-item[1], item[0]))]


# OUTPUT

def table(totals, rows, root, by="corner", decks=False):
    groups = summarise(rows, root, by)
    attributed = sum(process.user_s for process in rows)
    attributed_sys = sum(process.sys_s for process in rows)
    width = max([len("group")] + [len(group.label) for group in groups])

    lines = [f"{'group':<{width}}  {'runs':>5} {'samples':>7} {'processes':>9} {'user_s':>10} {'sys_s':>9}"
             f" {'share':>7}"]
    for group in groups:
        runs, samples = (f"{group.runs}", f"{group.samples}") if group.is_run else ("-", "-")
        share = 100 * group.user / attributed if attributed else 0.0
        lines.append(f"{group.label:<{width}}  {runs:>5} {samples:>7} {group.processes:>9} {group.user:>10.2f}"
                     f" {group.sys:>9.2f} {share:>6.1f}%")

    # totals
    missed = totals["user_s"] - attributed
    percent = f" ({100 * missed / totals['user_s']:.1f} %)" if totals["user_s"] else ""
    lines += ["",
              f"user time of the rows     {attributed:10.2f} s",
              f"user time of wait4        {totals['user_s']:10.2f} s",
              f"not attributed            {missed:10.2f} s{percent}",
              f"sys time of the rows      {attributed_sys:10.2f} s",
              f"sys time of wait4         {totals['sys_s']:10.2f} s",
              f"wall time                 {totals['wall_s']:10.2f} s",
              f"interval                  {totals['interval_s']:10.3f} s"]

    # decks
    if decks:
        found = deck_times(rows, root)
        width = max([len("run folder")] + [len(name) for name, _, _ in found])
        lines += ["", f"{'run folder':<{width}}  {'deck':<20} {'user_s':>10}"]
        lines += [f"{name:<{width}}  {deck:<20} {user:>10.2f}" for name, deck, user in found]
        if not found:
            lines.append("no simulation run folders")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    command = []
    if "--" in argv:
        split = argv.index("--")
        argv, command = argv[:split], argv[split + 1:]

    parser = argparse.ArgumentParser(description="CPU time of a command's processes, by simulation run folder")
    commands = parser.add_subparsers(dest="action", required=True)
    recording = commands.add_parser("record", help="run a command and record its processes",
                                    usage="%(prog)s OUT.csv -- COMMAND [ARG...]")
    recording.add_argument("out", type=Path, help="CSV of the processes")
    showing = commands.add_parser("table", help="table of a record's CPU time by group")
    showing.add_argument("record", type=Path, help="CSV written by record")
    showing.add_argument("--root", type=Path, default=Path.cwd(), help="project folder (default: the current one)")
    showing.add_argument("--decks", action="store_true", help="also the user time of each deck of each run folder")
    showing.add_argument("--group-by", choices=("corner", "bench"), default="corner", help="default: corner")
    arguments = parser.parse_args(argv)

    if arguments.action == "record":
        return record(arguments.out, command)
    if command:
        parser.error("table takes no command")
    totals, rows = read_csv(arguments.record)
    print(table(totals, rows, arguments.root.resolve(), arguments.group_by, arguments.decks), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CputimeError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        sys.exit(1)
