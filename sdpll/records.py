"""Records of runs made outside signoff, kept in doc/records.

A record is one "name = value" line per item: the command, the corner, the bench file's commit,
what was run, the figures, and the CPU and wall minutes.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def version(bench, also=()):
    """Commit of the bench file, marked when it or any path in also differs from that commit."""
    bench = Path(bench).resolve()
    relative = bench.relative_to(ROOT)
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(bench)],
                            cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", str(bench), *map(str, also)], cwd=ROOT)
    if commit.returncode != 0 or not commit.stdout.strip():
        return "unknown (git gave no commit)"
    text = f"{relative} at commit {commit.stdout.strip()}"
    return text + (" with uncommitted changes" if changed.returncode else "")


def write(path, corner, bench, run, figures, cpu_minutes, wall_minutes, log=print):
    """Write the record of one run; bench is the version line of the bench that ran."""
    lines = [f"command = python3 {' '.join(sys.argv)}",
             f"corner = {corner.name}",
             f"bench = {bench}",
             f"run = {run}",
             *(f"{name} = {value}" for name, value in figures.items()),
             f"cpu_minutes = {cpu_minutes:.1f}",
             f"wall_minutes = {wall_minutes:.1f}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    log(f"record written to {path}")
