"""ngspice runs at one corner"""

import argparse
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sdpll.mismatch import joined_lines

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LIMITS = ROOT / "signoff" / "sdpll.limits.toml"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

LEAVES = ["refbuf", "pfd", "cp1", "cp2", "storage_cell", "ring", "bias",
          "div23", "divext", "outbuf"]
PARENTS = ["storage_array", "divider", "sdpll"]

# Lines in an ngspice log that void a run
LOG_FAILURES = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|"
    r"simulation\(s\) aborted|no such vector|fatal|"
    r"could not find|unknown subckt|unknown model|measure .* failed)",
    re.IGNORECASE | re.MULTILINE)


# Time of a running transient, as interactive ngspice prints it
REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    header: Path
    netlist: Path
    workdir: Path

    def with_temp(self, temp, tag=None):
        """The same corner at another temperature, with a header of its own."""
        tag = tag or f"t{temp:+g}".replace("+", "p").replace("-", "m")
        header = self.workdir / f"header_{tag}.spice"
        text = self.header.read_text()
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
        header.write_text(text)
        return Corner(self.name, self.process, self.vdd, temp, self.rscale,
                      self.cscale, header, self.netlist, self.workdir)


def wire_file():
    """Wire loads at their stated value, or doubled for the doubled-wire-load run."""
    if os.environ.get("SDPLL_WIRES", "") == "double":
        return CIRCUITS / "wire_scale_double.sp"
    return CIRCUITS / "wire_scale.sp"


def corner_table():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def write_dev_files(name, workdir, corner=None):
    """Header and leaf netlist as signoff writes them, for runs outside signoff.

    corner, a corner table entry, may move the named corner to a crossing."""
    table = corner_table()
    if name not in table:
        raise SystemExit(f"unknown corner {name}; known: {', '.join(table)}")
    corner = corner or table[name]
    model = {"tt": "TT", "ss": "SS", "ff": "FF"}[corner["process"]]
    params = corner.get("params", {})
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(
        f"* {name}\n"
        f".include {OSDI.parent.parent}/ngspice/7nm_{model}.pm\n"
        f".option seed=1\n"
        f".temp {corner['temp']}\n"
        f".param vdd={corner['vdd']}\n"
        + "".join(f".param {k}={v}\n" for k, v in params.items()))
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((CIRCUITS / f"{leaf}.sp").read_text() + "\n"
                               for leaf in LEAVES if (CIRCUITS / f"{leaf}.sp").exists()))
    return header, netlist


CROSSING_OPTIONS = ("temp", "vdd", "rscale", "cscale")


def corner_from_environment(bench, argv=None):
    """Corner given by signoff, or by --corner for a run outside it.

    Outside signoff, --temp, --vdd, --rscale and --cscale move the named corner to a range
    crossing (for example the ss models at -40 C); the run folder then names the crossing.
    """
    parser = argparse.ArgumentParser(prog=bench)
    parser.add_argument("--corner", help="corner name, for a run outside signoff")
    parser.add_argument("--workdir", help="run folder, for a run outside signoff")
    for option in CROSSING_OPTIONS:
        parser.add_argument(f"--{option}", type=float, help=f"{option} of a crossing run outside signoff")
    args, _ = parser.parse_known_args(argv)
    moved = {option: getattr(args, option) for option in CROSSING_OPTIONS if getattr(args, option) is not None}
    if "SIGNOFF_HEADER" in os.environ and not args.corner:
        if moved:
            raise SystemExit(f"{bench}: {', '.join('--' + k for k in moved)} only outside signoff, with --corner")
        env = os.environ
        return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"],
                      float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                      float(env.get("SIGNOFF_RSCALE", "1")),
                      float(env.get("SIGNOFF_CSCALE", "1")),
                      Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                      Path(env["SIGNOFF_DIR"]))
    if not args.corner:
        raise SystemExit(f"{bench}: no SIGNOFF_HEADER and no --corner given")
    for option, value in moved.items():
        if not (value > 0 or option == "temp") or not np.isfinite(value):
            raise SystemExit(f"{bench}: --{option} {value} is not a usable value")
    tag = "".join(f"_{option}{value:g}" for option, value in moved.items())
    workdir = Path(args.workdir or ROOT / "build" / "dev" / bench / (args.corner + tag)).resolve()
    table = corner_table()
    if args.corner not in table:
        raise SystemExit(f"unknown corner {args.corner}; known: {', '.join(table)}")
    entry = dict(table[args.corner])
    params = dict(entry.get("params", {}))
    entry["temp"] = moved.get("temp", entry["temp"])
    entry["vdd"] = moved.get("vdd", entry["vdd"])
    params.update({k: moved[k] for k in ("rscale", "cscale") if k in moved})
    entry["params"] = params
    header, netlist = write_dev_files(args.corner, workdir, entry)
    return Corner(args.corner, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  float(params.get("rscale", 1)), float(params.get("cscale", 1)),
                  header, netlist, workdir)


def deck(corner, title, body, parents=(), netlist=None):
    """A deck at the corner: models, leaf cells, the named parents and the wire scale."""
    lines = [title,
             f".include {corner.header}",
             f".include {netlist or corner.netlist}",
             f".include {wire_file()}"]
    lines += [f".include {CIRCUITS / (p + '.sp')}" for p in parents]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def control(*commands):
    """A control block that loads the device models on one thread."""
    return "\n".join([".control", f"pre_osdi {OSDI}", "set num_threads=1",
                      *commands, "quit", ".endc"])


def run(deck_text, stem, workdir, expect=(), report=None):
    """Run one deck; a log error, a missing output or an abort fails.

    With report given, the transient's time is passed to it as the run goes on (see watch).
    A deck whose operating point fails is run again with the bias hint cut back, first to the
    bias core and then to nothing (see hint_variants); a solved operating point is the same
    circuit's, whatever the guess.
    """
    variants = [deck_text] + hint_variants(deck_text)
    for number, text in enumerate(variants):
        try:
            return run_once(text, stem, workdir, expect, report)
        except OperatingPointError:
            if number == len(variants) - 1:
                raise
            log_path = Path(workdir) / f"{stem}.log"
            log_path.rename(log_path.with_name(f"{stem}.op{number}.log"))


class OperatingPointError(SimulationError):
    pass


# Lines of an ngspice log that show a failed operating point
OPERATING_POINT_FAILURE = re.compile(
    r"(operating point could not be simulated|Transient op failed|DC solution failed|OP:  Timestep too small)",
    re.IGNORECASE)

# Nodes of the bias core, which a cut-back hint keeps
HINT_CORE = ("xbias.b", "xbias.a", "xbias.g", "xbias.m", "xbias.mf")


def hint_variants(deck_text):
    """The deck with its bias hint cut back to the core, and without it; none if it has no bias hint.

    The hint is a .nodeset line whose first node is inside the bias. Which of its nodes help the
    solver changes from deck to deck at the fast corner (note on the bias's operating points).
    """
    lines = deck_text.splitlines()
    hinted = [index for index, line in enumerate(lines)
              if line.lower().startswith(".nodeset v(xbias.") or line.lower().startswith(".nodeset v(xdut.xbias.")]
    if not hinted:
        return []
    variants = []
    for keep in (HINT_CORE, ()):
        cut = list(lines)
        for index in hinted:
            pairs = re.findall(r"v\(([^)]+)\)=(\S+)", lines[index])
            kept = [f"v({node})={value}" for node, value in pairs if node.split(".", 1)[-1] in
                    {name.split(".", 1)[-1] for name in keep} and node.startswith(("xbias.", "xdut.xbias."))]
            cut[index] = ".nodeset " + " ".join(kept) if kept else "* bias hint left out"
        variants.append("\n".join(cut) + "\n")
    return variants


def run_once(deck_text, stem, workdir, expect=(), report=None):
    """One ngspice run of a deck; an operating point that fails raises OperatingPointError.

    A batch run is taken from the run cache where the same deck has already run (see cached_run).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if report is None and cache_folder() is not None:
        return cached_run(deck_text, stem, workdir, expect)
    return run_ngspice(deck_text, stem, workdir, expect, report)


def run_ngspice(deck_text, stem, workdir, expect=(), report=None):
    """One ngspice run of a deck in workdir, checked as run_once says."""
    deck_path = workdir / f"{stem}.sp"
    log_path = workdir / f"{stem}.log"
    deck_path.write_text(deck_text)
    for name in expect:
        (workdir / name).unlink(missing_ok=True)
    if report is None:
        result = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                                cwd=workdir, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        returncode = result.returncode
    else:
        returncode = watch(["ngspice", deck_path.name], workdir, log_path, report)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exit {returncode}\n{log[-2000:]}")
    bad = LOG_FAILURES.search(log)
    if bad:
        start = max(0, bad.start() - 300)
        kind = OperatingPointError if OPERATING_POINT_FAILURE.search(log) else SimulationError
        raise kind(f"{deck_path}: {bad.group(0)!r} in log\n{log[start:bad.end() + 300]}")
    for name in expect:
        if not (workdir / name).exists() or (workdir / name).stat().st_size == 0:
            raise SimulationError(f"{deck_path}: no output {name}\n{log[-2000:]}")
    return log


# Run cache: the model and loop benches fit the same blocks with the same decks at a corner, and
# ngspice gives the same output for the same deck, so the second bench takes the first's files.
CACHE_ENV = "SDPLL_SPICE_CACHE"
INCLUDE_LINE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)
OSDI_LINE = re.compile(r"^\s*pre_osdi\s+(\S+)", re.IGNORECASE | re.MULTILINE)
CACHE_COUNTS = {"reused": 0, "stored": 0}
CACHE_COUNTS_LOCK = threading.Lock()
SUBCKT_START = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
SUBCKT_END = re.compile(r"^\.ends\b", re.IGNORECASE)
_PARTS = {}


def cache_folder():
    """The run cache's folder: SDPLL_SPICE_CACHE, or build/spice_cache; none where it is 'off'."""
    setting = os.environ.get(CACHE_ENV, "")
    if setting.lower() == "off":
        return None
    return Path(setting) if setting else ROOT / "build" / "spice_cache"


def instance_subckt(line):
    """Lower-case name of the subcircuit that an X line instantiates, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    names = [word for word in words[1:] if "=" not in word and not word.endswith(":")]
    return names[-1].lower() if names else None


class CacheKeyError(SimulationError):
    """A deck whose key the cache cannot make; it runs outside the cache."""


def netlist_parts(text):
    """A netlist's lines outside subcircuits, and each subcircuit's lines and the subcircuits it instantiates.

    Comment lines and blank ones are left out: signoff heads each bench's copy of the cells with
    the bench's name. A definition or an include inside a subcircuit has no key here, since the key could not follow it.
    """
    outside, subckts, current = [], {}, None
    for line in joined_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        opened = SUBCKT_START.match(stripped)
        if opened:
            if current is not None:
                raise CacheKeyError(f"subcircuit {opened.group(1)} is defined inside {current}")
            current = opened.group(1).lower()
            subckts.setdefault(current, ([], set()))[0].append(line)
        elif current is not None:
            if INCLUDE_LINE.match(stripped):
                raise CacheKeyError(f"subcircuit {current} includes a file")
            subckts[current][0].append(line)
            if SUBCKT_END.match(stripped):
                current = None
            elif instance_subckt(stripped):
                subckts[current][1].add(instance_subckt(stripped))
        else:
            outside.append(line)
    if current is not None:
        raise CacheKeyError(f"subcircuit {current} has no .ends")
    return outside, subckts


def file_parts(path, seen=()):
    """The parts of an included file (see netlist_parts), with its own includes taken in.

    Each included file's lines outside subcircuits are kept in order, and a device library
    (OSDI) by its digest. A missing file fails.
    """
    path = Path(path).resolve()
    if path in seen:
        raise CacheKeyError(f"{path} includes itself")
    try:
        stat = path.stat()
    except OSError:
        raise CacheKeyError(f"included file {path} is missing") from None
    known = _PARTS.get(path)
    if known and known[0] == (stat.st_mtime_ns, stat.st_size):
        return known[1]
    if path.suffix.lower() == ".osdi":
        parts = ([f"osdi {hashlib.sha256(path.read_bytes()).hexdigest()}"], {})
    else:
        parts = text_parts(path.read_text(errors="replace"), (*seen, path))
    _PARTS[path] = ((stat.st_mtime_ns, stat.st_size), parts)
    return parts


def text_parts(text, seen=()):
    """netlist_parts of a deck or file, where each include line stands for the parts of the file it names.

    An include must name its file by its whole path.
    """
    outside, subckts = [], {}
    own_outside, own_subckts = netlist_parts(text)
    for line in own_outside:
        found = INCLUDE_LINE.match(line) or OSDI_LINE.match(line)
        if not found:
            outside.append(line)
            continue
        if not Path(found.group(1)).is_absolute():
            raise CacheKeyError(f"include {found.group(1)} is relative, so ngspice's source path decides it")
        included_outside, included_subckts = file_parts(found.group(1), seen)
        outside += [f"include {found.group(1).rsplit('/', 1)[-1]}"] + included_outside
        for name, (lines, children) in included_subckts.items():
            merged = subckts.setdefault(name, ([], set()))
            merged[0].extend(lines)
            merged[1].update(children)
    for name, (lines, children) in own_subckts.items():
        merged = subckts.setdefault(name, ([], set()))
        merged[0].extend(lines)
        merged[1].update(children)
    return outside, subckts


def ngspice_identity():
    """The ngspice program that runs: its path, size and time, so that another build misses."""
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    stat = Path(program).resolve().stat()
    return f"{Path(program).resolve()} {stat.st_size} {stat.st_mtime_ns}"


SOURCE_PATH_LINE = re.compile(r"^\s*setcs\s+sourcepath\b", re.IGNORECASE)


def init_files(workdir):
    """The text of each start-up file that ngspice may read for a run in workdir.

    signoff gives its own through SPICE_USERINIT_DIR, and it sets more printed digits than
    ngspice's default, so a run outside signoff and one under it differ in their logs. The
    line that sets ngspice's source path is left out: it names the project's folder, which a
    planted fault's copy moves, and it only says where a relative include is looked for, which
    the key does not take (see text_parts).
    """
    places = [os.environ.get("SPICE_USERINIT_DIR"), os.environ.get("HOME"), str(workdir)]
    texts = []
    for place in places:
        path = Path(place) / ".spiceinit" if place else None
        text = path.read_text(errors="replace") if path and path.is_file() else ""
        texts.append([line for line in text.splitlines() if line.strip() and not SOURCE_PATH_LINE.match(line)])
    return texts


def cache_key(deck_text, workdir, expect):
    """Key of a batch run: the deck and what it reads, with only the subcircuits that it instantiates.

    Every line outside subcircuits, in the deck and in each file that it includes, counts in order; of the subcircuits, only
    those that the deck instantiates, directly or through another, count, so that a run whose
    circuit a changed cell is not part of keeps its key. The expected outputs, ngspice's start-up
    files and the ngspice program count too.
    """
    outside, subckts = text_parts(deck_text)
    digest = hashlib.sha256(ngspice_identity().encode())
    digest.update(json.dumps([sorted(expect), init_files(workdir)]).encode())
    for line in outside:
        digest.update(line.encode() + b"\n")
    used, waiting = set(), [name for name in map(instance_subckt, (l.strip() for l in outside)) if name]
    while waiting:
        name = waiting.pop()
        if name in used:
            continue
        used.add(name)
        waiting += sorted(subckts.get(name, ([], set()))[1])
    for name in sorted(used):
        lines = subckts.get(name, ([f"missing subcircuit {name}"], set()))[0]
        digest.update(("\n".join(lines) + "\n").encode())
    return digest.hexdigest()


OUTPUT_LINE = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_outputs(deck_text, expect):
    """The files that a deck writes by its wrdata and write commands, and the expected outputs."""
    return sorted(set(OUTPUT_LINE.findall(deck_text)) | set(expect))


def file_states(workdir, names):
    states = {}
    for name in names:
        path = Path(workdir) / name
        if path.is_file():
            states[name] = (path.stat().st_mtime_ns, path.stat().st_size)
    return states


def cached_run(deck_text, stem, workdir, expect):
    """run_ngspice through the cache: a deck that has run with the same key gets that run's files.

    One process runs a key at a time under a lock, so a second bench waits for the first rather
    than run the deck again. Only a run that passed every check of run_ngspice is stored: its log
    and each file that its own wrdata or write commands name and that the run wrote or changed.
    Other files of workdir are left alone, since another run may be writing them there at the
    same time. A reused run writes its deck and those files into workdir, and a note,
    STEM.cached, that names the key.
    """
    folder = cache_folder()
    try:
        key = cache_key(deck_text, workdir, expect)
    except CacheKeyError:
        return run_ngspice(deck_text, stem, workdir, expect)
    (folder / "locks").mkdir(parents=True, exist_ok=True)
    entry = folder / key[:2] / key
    with open(folder / "locks" / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        names = stored_files(entry)
        if names is not None:
            (workdir / f"{stem}.sp").write_text(deck_text)
            for name in names:
                shutil.copyfile(entry / name, workdir / (f"{stem}.log" if name == "ngspice.log" else name))
            (workdir / f"{stem}.cached").write_text(f"taken from the run cache, key {key}\n")
            with CACHE_COUNTS_LOCK:
                CACHE_COUNTS["reused"] += 1
            return (workdir / f"{stem}.log").read_text(errors="replace")
        outputs = [name for name in deck_outputs(deck_text, expect) if name not in (f"{stem}.sp", f"{stem}.log")]
        before = file_states(workdir, outputs)
        log = run_ngspice(deck_text, stem, workdir, expect)
        after = file_states(workdir, outputs)
        written = sorted(name for name, state in after.items() if before.get(name) != state)
        staging = Path(tempfile.mkdtemp(prefix="store_", dir=folder))
        shutil.copyfile(workdir / f"{stem}.log", staging / "ngspice.log")
        for name in written:
            shutil.copyfile(workdir / name, staging / name)
        (staging / "manifest.json").write_text(json.dumps({"files": ["ngspice.log", *written]}))
        entry.parent.mkdir(parents=True, exist_ok=True)
        if entry.exists():
            shutil.rmtree(entry)
        staging.rename(entry)
        with CACHE_COUNTS_LOCK:
            CACHE_COUNTS["stored"] += 1
        return log


def stored_files(entry):
    """The files of a stored run, or None where the entry is missing or lacks any of them.

    A copy of the project may hold a part of the cache (signoff's copy for a planted fault
    takes only the small files of a large project), and such an entry counts as none.
    """
    try:
        names = json.loads((entry / "manifest.json").read_text())["files"]
    except (OSError, ValueError, KeyError, TypeError):
        return None
    if not isinstance(names, list) or not all(isinstance(name, str) and (entry / name).is_file() for name in names):
        return None
    return names


def cache_summary():
    """One line on the run cache for a bench's log."""
    if cache_folder() is None:
        return f"run cache off ({CACHE_ENV}=off)"
    return (f"run cache: {CACHE_COUNTS['reused']} batch runs taken from it, "
            f"{CACHE_COUNTS['stored']} run and stored")


def watch(command, workdir, log_path, report):
    """Run ngspice in its interactive form, which prints the transient's time as it goes.

    Batch mode prints nothing while a transient runs, and a paused and resumed transient
    stopped on 'Timestep too small' in the settling run. The time lines are passed to report
    and left out of the log; everything else is written to it.
    """
    kept = []
    with subprocess.Popen(command, cwd=workdir, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        pending = b""
        while True:
            chunk = process.stdout.read1(65536)
            if not chunk:
                break
            pending += chunk
            *pieces, pending = re.split(rb"[\r\n]", pending)
            for piece in pieces:
                text = piece.decode(errors="replace")
                found = REFERENCE_VALUE.fullmatch(text.strip())
                if found:
                    report(float(found.group(1)))
                else:
                    kept.append(text)
        kept.append(pending.decode(errors="replace"))
        returncode = process.wait()
    log_path.write_text("\n".join(kept) + "\n")
    return returncode


def read_wrdata(path, names):
    """Columns written by wrdata: one time column, then one per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 2 * index + 1]
    return out


def read_raw(path):
    """Vectors of an ASCII raw file that write made with filetype=ascii, by name, with real values only."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no raw file")
    head, marker, values = path.read_text(errors="replace").partition("\nValues:\n")
    flags = re.search(r"^Flags:\s*(.*)$", head, flags=re.MULTILINE)
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, flags=re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, flags=re.MULTILINE)
    if not (marker and flags and variables and points):
        raise SimulationError(f"{path}: not an ASCII raw file")
    if "complex" in flags.group(1):
        raise SimulationError(f"{path}: complex values are not read")
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+", head.partition("\nVariables:\n")[2], flags=re.MULTILINE)
    count, length = int(variables.group(1)), int(points.group(1))
    if [int(index) for index, _ in names] != list(range(count)):
        raise SimulationError(f"{path}: {len(names)} variables listed for {count}")

    # Each point is its index, then one value a variable
    words = values.split()
    if length == 0 or len(words) != length * (count + 1):
        raise SimulationError(f"{path}: {len(words)} numbers for {length} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(length, count + 1)
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(length)):
        raise SimulationError(f"{path}: points are not numbered in order")
    return {name: table[:, index + 1] for index, (_, name) in enumerate(names)}


def printed(log, names):
    """Values of 'name = number' lines that .meas or print wrote."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log,
                           flags=re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"no value of {name} in log")
        values[name] = float(found[-1])
    return values


def check_end(wave, tstop, max_step):
    """ngspice can stop early with exit 0, so the run must end within one time step of tstop."""
    if max_step <= 0:
        raise ValueError(f"max_step must be positive, not {max_step}")
    if wave["time"].size == 0 or wave["time"][-1] < tstop - max_step:
        end = wave["time"][-1] if wave["time"].size else float("nan")
        raise SimulationError(f"run ended at {end:.6g} s of {tstop:.6g} s")
