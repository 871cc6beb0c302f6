"""Batch runner: one ngspice process per deck, one run folder per worker, one thread per run."""

import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

# ngspice sets its own OpenMP thread count (two in every run seen), which overrides OMP_NUM_THREADS,
# and its spinning threads stall when workers fill every core
THREADS = "set num_threads=1\n"

STOPS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


class RunError(RuntimeError):
    pass


class Interrupted(RuntimeError):
    """The run was stopped by an interrupt after every ngspice process it started had ended."""


@dataclass
class Job:
    deck: object             # deck.Deck
    folder: Path
    subckt_text: str
    cost: float = 0.0        # expected ngspice time, in any unit; the costliest jobs start first

    @property
    def log_path(self):
        return self.folder / "run.log"


def spiceinit(kit_text):
    """The run folder's .spiceinit: the kit's own ngspice initialisation, then one thread."""
    text = kit_text if kit_text.endswith("\n") else kit_text + "\n"
    return text + THREADS


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise RunError("ngspice is not on PATH")
    unbuffer = shutil.which("stdbuf")
    if unbuffer is None:
        raise RunError("stdbuf (coreutils) is not on PATH")
    # unbuffered, so that an error on stderr lands in the log inside the block of its point
    return [unbuffer, "-o0", "-e0", path]


def _points_done(path):
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        return 0
    return sum(1 for line in text.splitlines() if line.startswith("@point ") and line.endswith(" end"))


def log_text(text, status):
    """The log as the parser reads it: a non-zero exit status is appended as a line '@exit N'.

    ngspice's echo writes a line a word at a time to the unbuffered output, so a process killed part
    way can leave its last line cut short ('@point 22' of '@point 22 begin'). A last line without
    its newline is therefore dropped.
    """
    if status == 0:
        return text
    if not text.endswith("\n"):
        text = text[:text.rfind("\n") + 1]
    return text + f"@exit {status}\n"


def run(jobs, workers, init, label="", stream=sys.stderr, finished=None):
    """Run every job, at most `workers` at once, and return {job index: (log text, wall seconds)}.

    init is the text of each run folder's .spiceinit. finished(index, text, seconds, complete) is
    called in this thread as each job ends. Jobs start in order of falling cost, the order given
    where costs tie, so that a long job does not start last. On an interrupt every ngspice process of the run is
    killed, finished() is called with complete=False for each job that had started, and
    Interrupted is raised.
    """
    binary = ngspice()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    planned = sum(len(job.deck.expected) for job in jobs)
    logs = {}
    processes = {}
    stopping = threading.Event()
    guard = threading.Lock()
    done_reporting = threading.Event()

    def one(index):
        job = jobs[index]
        job.folder.mkdir(parents=True, exist_ok=True)
        (job.folder / ".spiceinit").write_text(init)
        (job.folder / "cell.spice").write_text(job.subckt_text)
        (job.folder / "deck.sp").write_text(job.deck.text)
        started = time.monotonic()
        with open(job.log_path, "w") as log:
            with guard:
                if stopping.is_set():
                    return None
                # a session of its own, so that a Ctrl-C at the terminal reaches this process only,
                # which then stops every run it started
                process = subprocess.Popen(binary + ["-b", "deck.sp"], cwd=job.folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=environment, start_new_session=True)
                processes[index] = process
            status = process.wait()
        seconds = time.monotonic() - started
        return log_text(job.log_path.read_text(errors="replace"), status), seconds

    def report():
        last = None
        while not done_reporting.wait(2.0):
            done = sum(_points_done(job.log_path) for job in jobs)
            if done != last:
                print(f"{label}: {done}/{planned} points", file=stream, flush=True)
                last = done

    monitor = threading.Thread(target=report, daemon=True)
    monitor.start()
    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index].cost)
    futures = {pool.submit(one, index): index for index in order}
    pending = set(futures)
    try:
        while pending:
            ended, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in ended:
                index = futures[future]
                logs[index] = future.result()
                if finished is not None:
                    finished(index, *logs[index], True)
    except BaseException as error:
        # a second Ctrl-C or kill must not cut the clean-up short
        main = threading.current_thread() is threading.main_thread()
        previous = {number: signal.signal(number, signal.SIG_IGN) for number in STOPS} if main else {}
        try:
            with guard:
                stopping.set()
                for process in processes.values():
                    if process.poll() is None:
                        process.kill()
            pool.shutdown(wait=True, cancel_futures=True)
            if isinstance(error, KeyboardInterrupt) and finished is not None:
                for future, index in futures.items():
                    if index in logs or future.cancelled() or future.exception() is not None:
                        continue
                    if future.result() is not None:
                        finished(index, *future.result(), False)
        finally:
            for number, handler in previous.items():
                signal.signal(number, handler)
        if isinstance(error, KeyboardInterrupt):
            raise Interrupted(f"{label}: interrupted") from None
        raise
    finally:
        done_reporting.set()
        pool.shutdown(wait=True)
        monitor.join()
    done = sum(_points_done(job.log_path) for job in jobs)
    print(f"{label}: {done}/{planned} points", file=stream, flush=True)
    return logs
