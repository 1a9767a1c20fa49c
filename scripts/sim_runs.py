"""Batches of signoff sim runs"""

import concurrent.futures
import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
LISTED = re.compile(r"\w+=[^,]*(?:, \w+=[^,]*)*")
SEED = re.compile(r"^\.option\b.*\bseed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
ROOT = Path(__file__).resolve().parent.parent


class RunError(Exception):
    """A run folder that is missing or cannot be read."""


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    config: str
    options: list = field(default_factory=list)

    def command(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                *self.options, "--out", str(self.folder / "signoff")]


@dataclass
class Outcome:
    bench: str
    corner: str
    failed: str = ""
    samples: list = field(default_factory=list)
    printed: str = ""
    rows: list = field(default_factory=list)

    @property
    def figures(self):
        """Figures of a run of one sample."""
        return self.samples[0]["figures"] if len(self.samples) == 1 else {}


def changed_files(porcelain):
    """Paths in the output of git status --porcelain, outside build/."""
    return [line[3:] for line in porcelain.splitlines() if len(line) > 3 and not line[3:].startswith("build/")]


def source_state():
    """The commit of the tree, and the files changed since it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.rstrip("\n") if done.returncode == 0 else ""
    # Keep the leading blank of the status lines: it is part of the two-letter code
    changes = changed_files(git("status", "--porcelain"))
    return {"commit": git("rev-parse", "--short=12", "HEAD").strip() or "unknown", "changes": changes}


def fresh_folder(folder):
    """Empty a run folder and record the tree that its runs are made on."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "source.json").write_text(json.dumps(source_state(), indent=1) + "\n")
    return folder


def run_one(run, label):
    """Run one signoff sim into its own folder and keep its output and exit status."""
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "status").unlink(missing_ok=True)
    (run.folder / "command.txt").write_text(" ".join(run.command()) + "\n")
    with open(run.folder / "sim.txt", "w") as output:
        done = subprocess.run(run.command(), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    (run.folder / "status").write_text(f"{done.returncode}\n")
    print(f"{label}: {run.bench} at {run.corner} ended with status {done.returncode}", flush=True)
    return done.returncode


def run_batch(runs, jobs, label):
    """Run every run, at most jobs at a time, in the order given."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for index, run in enumerate(runs, 1):
            futures.append(pool.submit(run_one, run, f"{label} {index} of {len(runs)}"))
        return [future.result() for future in futures]


def read_figures(text):
    """The figures printed as 'name = number', the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def read_run(folder, bench, corner):
    """Read one run folder: its status, its printed summary and the figures of each sample.

    A folder that lacks the run's files, or whose status is not a number, raises RunError.
    A run that signoff reports as failed, or that printed no figure, comes back with
    failed set to the reason.
    """
    folder = Path(folder)
    try:
        status_text = (folder / "status").read_text().strip()
        printed = (folder / "sim.txt").read_text()
    except OSError as error:
        raise RunError(f"{bench} at {corner}: {error.strerror}: {error.filename}") from None
    if not re.fullmatch(r"-?\d+", status_text):
        raise RunError(f"{bench} at {corner}: status {status_text!r} in {folder} is not a number")
    status = int(status_text)
    outcome = Outcome(bench, corner)

    # Take signoff's own lines for the run and its rows
    # A row that misses also ends signoff sim with status 1, but its runs printed figures.
    summary = re.search(rf"^{re.escape(bench)} {re.escape(corner)}(?: mismatch)?: (.*)$", printed, re.MULTILINE)
    outcome.printed = summary[1] if summary else ""
    outcome.rows = re.findall(r"^row (.*)$", printed, re.MULTILINE)
    only_rows = bool(summary) and bool(outcome.rows) and LISTED.fullmatch(summary[1]) is not None
    if status != 0 and not only_rows or not summary:
        last = summary[1] if summary else (printed.strip().splitlines() or ["nothing printed"])[-1]
        outcome.failed = "; ".join([f"signoff sim ended with status {status}: {last}", *outcome.rows])
        return outcome

    # Read the figures of each sample from its logs
    spec = folder / "signoff" / "spec" / bench
    places = sorted(spec.glob(f"{corner}_sample_*"), key=lambda place: int(place.name.rsplit("_", 1)[1]))
    for place in places or [spec / corner]:
        logs = [place / name for name in ("run.log", "post.log") if (place / name).is_file()]
        if not logs:
            raise RunError(f"{bench} at {corner}: no run.log in {place}")
        figures = {}
        for log in logs:
            figures |= read_figures(log.read_text(errors="replace"))
        deck = place / "run.sp"
        seed = SEED.search(deck.read_text()) if deck.is_file() else None
        outcome.samples.append({"folder": str(place), "seed": int(seed[1]) if seed else None, "figures": figures})
    if not any(sample["figures"] for sample in outcome.samples):
        outcome.failed = "the run printed no figure"
    return outcome


def finite(value):
    return value is not None and math.isfinite(value)
