# Simulation jobs
import fcntl
import hashlib
import json
import os
import queue
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import rawfile, waveform

RAW_NAME = "out.raw"
LOG_TAIL_LINES = 30
MEASUREMENT_SOURCES = ("rawfile.py", "waveform.py", "measure.py", "rules.py")
CPU_FILE = "cpu.csv"


class BuildBusyError(Exception):
    """Another run holds the build folder, whose run folders it would share."""


class SimulationError(Exception):
    """ngspice failed or wrote no raw file; the log tail is kept."""

    def __init__(self, message, log_tail="", cpu_seconds=0.0):
        super().__init__(message)
        self.log_tail = log_tail
        self.cpu_seconds = cpu_seconds


def ngspice_command():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on the path")
    return path


def simulate(deck_text, folder, kit=None, name="deck"):
    """Run one deck in its own folder; return its raw file and the CPU seconds it took."""
    kit = kit or kitmod.load_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Place the kit's own .spiceinit beside the deck
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    deck_path = folder / f"{name}.sp"
    raw_path = folder / RAW_NAME
    log_path = folder / f"{name}.log"
    if raw_path.exists():
        raw_path.unlink()
    deck_path.write_text(deck_text)

    with open(log_path, "w") as log:
        process = subprocess.Popen(
            [ngspice_command(), "-b", deck_path.name],
            cwd=folder, env=kit.environment(), stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
        _, wait_status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(wait_status)
    status = process.returncode
    cpu_seconds = usage.ru_utime + usage.ru_stime

    log_text = log_path.read_text(errors="replace")
    tail = "\n".join(log_text.splitlines()[-LOG_TAIL_LINES:])

    # ngspice can exit 0 after a failed analysis, so the log is read too
    failed = status != 0 or not raw_path.is_file()
    for marker in ("Error:", "error:", "simulation(s) aborted", "Timestep too small", "doAnalyses:"):
        if marker in log_text:
            failed = True
    if failed:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {status})", tail, cpu_seconds)
    return raw_path, cpu_seconds


def run_deck(deck_text, folder, kit=None, name="deck"):
    """Run one deck in its own folder and return the path of its raw file."""
    return simulate(deck_text, folder, kit, name)[0]


# Groups of the CPU file, first match of the title wins
CPU_GROUPS = (
    ("calibration", "calibration"),
    ("constraint survey", "surveys"),
    ("delay tables", "delay tables"),
    ("pin capacitance", "pin capacitance"),
    ("long-skew trials", "long-skew trials"),
    ("unseen constraint points", "unseen constraint points"),
    ("constraints", "constraint searches"),
    ("monte carlo", "Monte Carlo"),
    ("nominal check", "Monte Carlo"),
    ("tail check of", "tail points"),
    ("tail gradient", "tail points"),
    ("tail points", "tail points"),
    ("tail check", "tail check"),
    ("grid survey", "surveys"),
    ("push-out spread", "surveys"),
    ("second", "surveys"),
)


def cpu_group(title):
    """The group of a run's title in the CPU file; "other" where no marker matches."""
    lowered = title.lower()
    return next((group for marker, group in CPU_GROUPS if marker in lowered), "other")


def _file_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).name.encode())
        try:
            digest.update(Path(path).read_bytes())
        except FileNotFoundError:
            raise SimulationError(f"a file the deck includes is missing: {path}") from None
    return digest.hexdigest()


_KIT_DIGESTS = {}


def kit_digest(kit):
    """Digest of the model, netlist and start-up files that every deck reads."""
    if kit.root not in _KIT_DIGESTS:
        models = sorted(kit.models.glob("*moslv*.lib")) + [kit.corner_lib]
        _KIT_DIGESTS[kit.root] = _file_digest(models + [kit.netlist, kit.spiceinit])
    return _KIT_DIGESTS[kit.root]


def code_digest():
    here = Path(__file__).parent
    return _file_digest([here / name for name in MEASUREMENT_SOURCES if (here / name).exists()])


@dataclass
class Job:
    """One deck and the measurement that turns its raw file into figures."""
    name: str
    deck: str
    measure: object
    args: dict = field(default_factory=dict)
    # Files the deck includes besides the kit's, such as the rewritten models in build/kit
    includes: tuple = ()
    # Inputs stored beside the figures, such as the z of an explicit sample; the deck already holds them
    stored: dict = field(default_factory=dict)

    def key(self, kit):
        digest = hashlib.sha256()
        parts = [self.deck, kit_digest(kit), code_digest(), f"{self.measure.__module__}.{self.measure.__qualname__}",
                 json.dumps(self.args, sort_keys=True)]
        # Read at every key, so that a changed copy never reuses an old result
        if self.includes:
            parts.append(_file_digest(self.includes))
        for part in parts:
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()[:24]


def write_atomic(path, text):
    """Write a file in one rename, so that a reader never sees it half written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def read_result(path):
    """A stored result, or None when it is missing or torn."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(data, dict) or "status" not in data or "figures" not in data:
        return None
    return data


class Pool:
    """Thin worker pool: one run folder and one ngspice thread per worker."""

    def __init__(self, build, workers=None, kit=None, keep_raw=False, stream=sys.stdout):
        self.build = Path(build)
        self.workers = max(1, int(workers or os.cpu_count() or 1))
        self.kit = kit or kitmod.load_kit()
        self.keep_raw = keep_raw
        self.stream = stream
        self.results = self.build / "results"
        self.results.mkdir(parents=True, exist_ok=True)

        # Hold the build folder, because two runs in it would overwrite each other's raw files
        self._lock = open(self.build / "runs.lock", "w")
        try:
            fcntl.flock(self._lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self._lock.close()
            raise BuildBusyError(f"another fivmin run is using {self.build}; give this one its own --build") from None

    def _run_one(self, job, key, folders):
        folder = folders.get()
        try:
            cpu_seconds = 0.0
            try:
                raw, cpu_seconds = simulate(job.deck, folder, self.kit, name="deck")
                figures = job.measure(raw, **job.args)
                result = {"status": "ok", "figures": figures, "cpu_s": cpu_seconds}
            except SimulationError as error:
                result = {"status": "error", "figures": None, "message": str(error), "log_tail": error.log_tail,
                          "cpu_s": error.cpu_seconds}
            except (rawfile.RawError, waveform.MeasureError) as error:
                result = {"status": "error", "figures": None, "message": f"measurement failed: {error}",
                          "cpu_s": cpu_seconds}
            finally:
                raw_path = Path(folder) / RAW_NAME
                if raw_path.exists() and not self.keep_raw:
                    raw_path.unlink()
                elif raw_path.exists():
                    shutil.copyfile(raw_path, self.results / f"{key}.raw")
        finally:
            folders.put(folder)
        result["name"] = job.name
        if job.stored:
            result["stored"] = job.stored
        write_atomic(self.results / f"{key}.json", json.dumps(result, indent=1, sort_keys=True))
        return result

    def run(self, jobs, title="simulations", quiet=False):
        """Run every job not already stored and return results in job order; quiet prints errors only."""
        keys = [job.key(self.kit) for job in jobs]
        done = {}
        for index, key in enumerate(keys):
            stored = read_result(self.results / f"{key}.json")
            if stored is not None:
                done[index] = stored
        todo = [index for index in range(len(jobs)) if index not in done]
        if not quiet:
            self._print(f"{title}: {len(jobs)} simulations, {len(done)} stored, {len(todo)} to run on {self.workers} workers")

        folders = queue.Queue()
        for worker in range(self.workers):
            folder = self.build / "runs" / f"w{worker}"
            folder.mkdir(parents=True, exist_ok=True)
            folders.put(folder)

        finished, cpu_seconds = 0, 0.0
        step = max(1, len(todo) // 20)
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            futures = {executor.submit(self._run_one, jobs[index], keys[index], folders): index for index in todo}
            for future in as_completed(futures):
                index = futures[future]
                done[index] = future.result()
                finished += 1
                cpu_seconds += done[index].get("cpu_s", 0.0)
                if done[index]["status"] != "ok":
                    self._print(f"  error in {jobs[index].name}: {done[index]['message']}")
                if not quiet and (finished % step == 0 or finished == len(todo)):
                    self._print(f"  {title}: {finished}/{len(todo)} run, {cpu_seconds:.0f} ngspice CPU s")
        if todo:
            self._record(title, len(todo), cpu_seconds)
        return [done[index] for index in range(len(jobs))]

    def _record(self, title, count, cpu_seconds):
        """Add the runs of one call to the build folder's CPU file, which every command of the build appends to."""
        path = self.build / CPU_FILE
        new = not path.exists()
        with open(path, "a") as handle:
            if new:
                handle.write("group,title,runs,cpu_s\n")
            handle.write(f"{cpu_group(title)},{title.replace(',', ' ')},{count},{cpu_seconds:.3f}\n")

    def say(self, text):
        self._print(text)

    def _print(self, text):
        if self.stream is not None:
            print(text, file=self.stream, flush=True)
