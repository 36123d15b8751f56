"""ngspice runs, one process per deck, behind a cache keyed on everything that sets the result."""

import hashlib
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from pincouple.spice.raw import RawError, read_raw

RAW_NAME = "out.raw"
DECK_NAME = "deck.sp"
LOG_NAME = "run.txt"
MARKER = "complete"
CPU_NAME = "cpu.txt"
MAX_INSTANCES = 32
SEED = 1

# A hung ngspice is a failure. The limit is far above any deck we write (about 10 s).
PROCESS_LIMIT_S = 900

ERROR_LINE = re.compile(
    r"^.*(\berror\b|timestep too small|singular matrix|no such vector|could not find|unknown (model|subckt|parameter)"
    r"|aborted|fatal|gmin stepping failed|source stepping failed).*$",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    """A rendered deck, the project-built files it includes by name, the model library its .lib
    line loads (None for a deck without one), and the vectors we read."""

    deck: str
    vectors: tuple[str, ...]
    includes: tuple[Path, ...] = ()
    label: str = ""
    instances: int = 1
    models: Path | None = None

    def __post_init__(self):
        if self.instances > MAX_INSTANCES:
            raise SimulationError(f"{self.label}: {self.instances} instances in one deck, the limit is {MAX_INSTANCES}")
        names = [path.name for path in self.includes]
        if len(set(names)) != len(names):
            raise SimulationError(f"{self.label}: two included files share a name: {names}")

        # The key hashes job.models, so the deck must load exactly that file, by its absolute path
        # or by its bare name. A bare name makes the runner copy the file into the run folder, which
        # keeps the deck text, and so the key, the same in a copy of the project at another path.
        loaded = {Path(library) for _, library in INCLUDE_LINE.findall(self.deck) if library}
        named = {Path(self.models)} if self.models is not None else set()
        if self.models is not None and loaded == {Path(Path(self.models).name)}:
            named = loaded
        if loaded != named:
            raise SimulationError(
                f"{self.label}: the deck loads {sorted(map(str, loaded)) or 'no model library'}, "
                f"the job names {sorted(map(str, named)) or 'none'}"
            )
        if self.models is not None and not Path(self.models).is_absolute():
            raise SimulationError(f"{self.label}: model library {self.models} must be given as an absolute path")


@dataclass
class Result:
    key: str
    vectors: dict[str, np.ndarray]
    raw_bytes: int
    cached: bool
    entry: Path = field(repr=False)
    cpu_s: float | None = None   # ngspice's own CPU time when the entry was made, kept with it


def _sha256_file(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


# ".include FILE" and ".lib FILE SECTION"; a ".lib SECTION" line opens a section and names no file
INCLUDE_LINE = re.compile(
    r"^[ \t]*\.(?:include|inc)[ \t]+\"?([^\"\s]+)\"?|^[ \t]*\.lib[ \t]+\"?([^\"\s]+)\"?[ \t]+\S+",
    re.IGNORECASE | re.MULTILINE,
)


def included_files(top: Path) -> list[Path]:
    """Every file that a model library reaches through .include and .lib lines, the top one first.
    The kit's corner files reach outside libs.tech/combined (the special FET models in libs.ref)."""
    seen = []
    waiting = [Path(top).resolve()]
    while waiting:
        path = waiting.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise SimulationError(f"model file {path} is missing")
        seen.append(path)
        for include, library in INCLUDE_LINE.findall(path.read_text(errors="replace")):
            waiting.append((path.parent / (include or library)).resolve())
    return seen


_MODEL_FILES: dict[Path, tuple[tuple, list[Path], str]] = {}


def _signature(files: list[Path]) -> tuple:
    return tuple((path, path.stat().st_mtime_ns, path.stat().st_size) for path in files)


def _model_files(top: Path) -> tuple[list[Path], str]:
    """The files a library reaches and their hash, kept while none of them changes size or time, so
    that a build of a thousand decks reads the library once, and a rebuilt subset is seen at once."""
    top = Path(top).resolve()
    known = _MODEL_FILES.get(top)
    if known is not None:
        try:
            if _signature(known[1]) == known[0]:
                return known[1], known[2]
        except OSError:
            pass
    files = included_files(top)
    signature = _signature(files)
    digest = hashlib.sha256()
    for path in sorted(files):
        try:
            name = path.relative_to(top.parent)
        except ValueError:
            name = path
        digest.update(str(name).encode())
        digest.update(_sha256_file(path).encode())
    _MODEL_FILES[top] = (signature, files, digest.hexdigest())
    return files, digest.hexdigest()


def model_identity(top: Path) -> str:
    """Hash of every model file a library reaches, by path below the library's folder, so that an
    edit of any of them changes the key."""
    return _model_files(top)[1]


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip().strip("*").strip()
    raise SimulationError(f"ngspice -v printed no version line: {output!r}")


def cache_key(job: Job) -> str:
    digest = hashlib.sha256()
    digest.update(job.deck.encode())
    for path in job.includes:
        if not path.is_file():
            raise SimulationError(f"{job.label}: included file {path} is missing")
        digest.update(f"\0include {path.name} {_sha256_file(path)}".encode())
    digest.update(f"\0models {model_identity(job.models) if job.models is not None else 'none'}".encode())
    digest.update(f"\0ngspice {ngspice_version()}".encode())
    return digest.hexdigest()


def _check_log(log: str, label: str, log_path: Path) -> None:
    match = ERROR_LINE.search(log)
    if match:
        raise SimulationError(f"{label}: ngspice log {log_path} has an error line: {match.group(0).strip()}")


def _read_vectors(raw_path: Path, vectors: tuple[str, ...], label: str) -> dict[str, np.ndarray]:
    try:
        plots = read_raw(raw_path)
    except RawError as error:
        raise SimulationError(f"{label}: {error}") from error
    if len(plots) != 1:
        raise SimulationError(f"{label}: {raw_path} holds {len(plots)} plots, one was expected")
    plot = plots[0]
    found = {}
    for name in ("time",) + tuple(vectors):
        try:
            found[name] = plot.vector(name)
        except RawError as error:
            raise SimulationError(f"{label}: vector {name} is missing from {raw_path}") from error
    return found


def count_cpu(tally: dict, result: Result) -> None:
    """Add a deck's recorded ngspice CPU time to a tally, or count it as a deck without a record."""
    if result.cpu_s is None:
        tally["decks_without_cpu"] = tally.get("decks_without_cpu", 0) + 1
    else:
        tally["ngspice_cpu_s"] = round(tally.get("ngspice_cpu_s", 0.0) + result.cpu_s, 3)


def deck_models_name(models: Path) -> str:
    """How a deck names its model library: a file that reaches no other is copied into the run
    folder and named bare; a library of many files, such as the kit's own, by its absolute path."""
    models = Path(models).resolve()
    return models.name if len(_model_files(models)[0]) == 1 else str(models)


def _loads_by_path(job: Job) -> bool:
    return any(Path(library) == Path(job.models) for _, library in INCLUDE_LINE.findall(job.deck) if library)


def _recorded_cpu(entry: Path) -> float | None:
    """CPU seconds that the entry's ngspice run took; None for an entry made before they were kept."""
    try:
        return float((entry / CPU_NAME).read_text())
    except (OSError, ValueError):
        return None


def run(job: Job, cache_dir: Path) -> Result:
    cache_dir = Path(cache_dir)
    key = cache_key(job)
    entry = cache_dir / key[:2] / key

    # cached entry
    if (entry / MARKER).is_file():
        vectors = _read_vectors(entry / RAW_NAME, job.vectors, job.label)
        return Result(key, vectors, (entry / RAW_NAME).stat().st_size, True, entry, _recorded_cpu(entry))
    if entry.exists():
        shutil.rmtree(entry)

    # fresh run in a folder of this worker's own
    work = cache_dir / "runs" / f"{key}.{os.getpid()}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / DECK_NAME).write_text(job.deck)
    copied = list(job.includes)
    if job.models is not None and not _loads_by_path(job):
        if len(_model_files(Path(job.models))[0]) != 1:
            raise SimulationError(f"{job.label}: model library {job.models} reaches other files, so the deck must name it by its path")
        if Path(job.models).name in {path.name for path in job.includes}:
            raise SimulationError(f"{job.label}: the model library and an included file share the name {Path(job.models).name}")
        copied.append(Path(job.models))
    for path in copied:
        shutil.copyfile(path, work / path.name)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(work))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.run(
            ["ngspice", "-b", DECK_NAME],
            cwd=work,
            env=environment,
            capture_output=True,
            text=True,
            timeout=PROCESS_LIMIT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{job.label}: ngspice did not finish within {PROCESS_LIMIT_S} s in {work}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = process.stdout + process.stderr
    (work / LOG_NAME).write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{job.label}: ngspice exited with {process.returncode}, log in {work / LOG_NAME}")
    _check_log(log, job.label, work / LOG_NAME)
    raw_path = work / RAW_NAME
    if not raw_path.is_file():
        raise SimulationError(f"{job.label}: ngspice wrote no raw file in {work}")
    vectors = _read_vectors(raw_path, job.vectors, job.label)
    raw_bytes = raw_path.stat().st_size

    # publish: drop the copied includes, write the marker last, then move into place
    for path in copied:
        (work / path.name).unlink()
    (work / CPU_NAME).write_text(f"{cpu_s:.3f}\n")
    (work / MARKER).write_text(key + "\n")
    entry.parent.mkdir(parents=True, exist_ok=True)
    try:
        work.rename(entry)
    except OSError:
        if not (entry / MARKER).is_file():
            raise
        shutil.rmtree(work)
    return Result(key, vectors, raw_bytes, False, entry, cpu_s)


def _run_one(arguments):
    job, cache_dir = arguments
    return run(job, cache_dir)


def worker_count(workers: int | None = None) -> int:
    """The cores this process may use, so a run held by taskset does not start more workers."""
    if workers is None:
        workers = int(os.environ.get("PINCOUPLE_JOBS", len(os.sched_getaffinity(0))))
    return workers


# a pool that the threads of one step share while shared_pool is open
_SHARED: ProcessPoolExecutor | None = None


@contextmanager
def shared_pool(workers: int | None = None):
    """Let every run_all of this process, from any thread, run its decks in one pool of workers, so
    that several arcs of a cell keep the cores busy together. The workers are spawned, not forked,
    because forking a process whose other threads may hold locks can hang the child."""
    global _SHARED
    if _SHARED is not None:
        raise SimulationError("a shared pool is open already")
    workers = worker_count(workers)
    if workers <= 1:
        yield
        return
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn")) as pool:
        _SHARED = pool
        try:
            yield
        finally:
            _SHARED = None


def run_all(jobs: list[Job], cache_dir: Path, workers: int | None = None) -> list[Result]:
    """Run every job in a process pool, the shared one where it is open; the first failure is raised
    after every job of the call has ended."""
    if _SHARED is not None:
        futures = [_SHARED.submit(_run_one, (job, cache_dir)) for job in jobs]
        wait(futures)
        return [future.result() for future in futures]
    workers = worker_count(workers)
    if workers <= 1 or len(jobs) <= 1:
        return [run(job, cache_dir) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(_run_one, [(job, cache_dir) for job in jobs]))
