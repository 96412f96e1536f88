"""CPU ledger of a sign-off run"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^bench: \S+ used ([0-9.]+) s of CPU$", re.MULTILINE)


def run_folders(root):
    """Each bench run's folder under a configuration's spec and faults folders, with its group"""
    for log in sorted(root.glob("*/spec/*/*/command.log")):
        folder = log.parent
        yield folder.parent.name, folder
    for log in sorted(root.glob("*/faults/*/run/spec/*/*/command.log")):
        folder = log.parent
        fault = folder.parents[3].name
        yield f"fault {fault}", folder


def ledger(root):
    """Runs, wall seconds of each run and CPU seconds of each group"""
    groups = defaultdict(lambda: {"runs": 0, "walls": [], "cpu": 0.0, "ngspice": 0})
    for name, folder in run_folders(root):
        log = (folder / "command.log").read_text(errors="replace")
        started = (folder / "command.log.cmd").stat().st_mtime
        ended = (folder / "command.log").stat().st_mtime
        seconds = [float(value) for value in CPU_LINE.findall(log)]
        group = groups[name]
        group["runs"] += 1
        group["walls"].append(ended - started)
        group["cpu"] += sum(seconds)
        group["ngspice"] += len(seconds)
    return groups


def main(arguments):
    root = Path(arguments[0] if arguments else "build/signoff")
    if not root.is_dir():
        print(f"cpu_ledger: no sign-off folder {root}", file=sys.stderr)
        return 1
    groups = ledger(root)
    if not groups:
        print(f"cpu_ledger: no bench run under {root}", file=sys.stderr)
        return 1

    # Print one row a bench, then the total
    print("| Bench | Runs | ngspice runs | Wall time a run (min) | CPU (min) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for name, group in sorted(groups.items(), key=lambda item: -item[1]["cpu"]):
        walls = group["walls"]
        print(f"| {name} | {group['runs']} | {group['ngspice']} | {min(walls) / 60:.1f} to {max(walls) / 60:.1f} "
              f"| {group['cpu'] / 60:.1f} |")
        total += group["cpu"]
    print(f"| all ngspice runs | | {sum(group['ngspice'] for group in groups.values())} | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
