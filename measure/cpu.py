"""CPU time that each bench run printed, summed over a sign-off run's folders."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")


class CpuError(ValueError):
    pass


def run_cpu(log_text):
    """The cpu_s figure of one run's log, or None when the run printed none."""
    found = []
    for line in log_text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(1))
            except ValueError as error:
                raise CpuError(f"unreadable cpu_s line: {line.strip()}") from error
            if value < 0:
                raise CpuError(f"negative cpu_s: {line.strip()}")
            found.append(value)
    if len(found) > 1:
        raise CpuError("more than one cpu_s line in one run")
    return found[0] if found else None


def collect(root):
    """{run folder relative to root: cpu_s or None} for every command.log below root."""
    root = Path(root)
    logs = sorted(root.rglob("command.log"))
    if not logs:
        raise CpuError(f"no command.log below {root}")
    return {str(log.parent.relative_to(root)): run_cpu(log.read_text(errors="replace")) for log in logs}


def by_bench(runs):
    """{bench: (summed cpu_s, runs, runs without a figure)}; the bench is the first folder."""
    benches = {}
    for folder, cpu in runs.items():
        bench = folder.split("/")[0]
        total, count, missing = benches.get(bench, (0.0, 0, 0))
        benches[bench] = (total + (cpu or 0.0), count + 1, missing + (cpu is None))
    return benches


def main():
    parser = argparse.ArgumentParser(description="sum the CPU time that the bench runs printed")
    parser.add_argument("root", help="the sign-off run's spec folder, e.g. build/signoff/altinject/spec")
    args = parser.parse_args()
    try:
        runs = collect(args.root)
    except (CpuError, OSError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    for folder, cpu in runs.items():
        print(f"{folder:40s} {'no cpu_s printed' if cpu is None else f'{cpu:8.0f} s'}")
    total = 0.0
    for bench, (seconds, count, missing) in sorted(by_bench(runs).items()):
        total += seconds
        note = f", {missing} without a figure" if missing else ""
        print(f"bench {bench}: {seconds:.0f} CPU s over {count} runs{note}")
    print(f"cpu_total_s = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
