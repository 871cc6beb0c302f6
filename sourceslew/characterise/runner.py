"""ngspice sessions: one process in pipe mode per circuit and slot, its models loaded once, into
which the scripts of every stage are sourced one after another."""

import math
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

# ngspice sets its own OpenMP thread count (two in every run seen), which overrides OMP_NUM_THREADS,
# and its spinning threads stall when workers fill every core
THREADS = "set num_threads=1\n"

STOPS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)

LOADED = "@circuit loaded"
_PROMPT = re.compile(r"^ngspice \d+ -> ")
_POINT_END = re.compile(r"^@point \d+ end$")
_ERROR = re.compile(r"^(Error|ERROR)\b|^Fatal error\b|Simulation interrupted due to error|Too (few|many) parameters|"
                    r"[Uu]nknown subckt|is not a valid .* line, ignored|incomplete or empty netlist")
# ngspice's own closing lines, which say less than the error before them
_GENERIC = re.compile(r"Simulation interrupted due to error|^ERROR: fatal error in ngspice")
# a device that the circuit load accepted and the analysis refuses, such as a T line without z0
_FATAL = re.compile(r"^Fatal error\b")


class RunError(RuntimeError):
    pass


class Interrupted(RuntimeError):
    """The run was stopped by an interrupt after every ngspice process it started had ended."""


@dataclass(frozen=True)
class Circuit:
    """The netlist a session loads once: a filled deck template and the cell's subckt."""
    name: str                # cell name, or the name of a test circuit such as the fanout
    template: str            # deck template it was filled from, for messages
    text: str
    subckt: str


@dataclass
class Script:
    """A control script sourced into the session of (circuit, slot)."""
    circuit: Circuit
    slot: int
    text: str
    expected: dict           # point id -> measure names
    cost: float = 0.0        # expected ngspice time in any unit; the costliest sessions start first

    @property
    def session(self):
        return (self.circuit.name, self.slot)


@dataclass
class ScriptResult:
    text: str                # the log as the parser reads it
    seconds: float           # wall time of the script
    status: int              # 0, or the exit status of a process that ended during the script


@dataclass
class SessionStats:
    loads: int = 0
    load_seconds: list = field(default_factory=list)   # CPU time of each model load
    cpu_seconds: float = 0.0                           # CPU time of every ended process
    peak_rss: int = 0                                  # largest resident set of one process, bytes
    peak_circuit: str = ""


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
    # unbuffered, so that every line reaches the pipe as ngspice writes it
    return [unbuffer, "-o0", "-e0", path, "-p"]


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


def refusal(lines, pattern=_ERROR):
    """ngspice's message in one line: the first error line that says more than ngspice's closing
    lines, and the lines that go on with it; None when no line matches."""
    found = [number for number, line in enumerate(lines) if pattern.search(line)]
    if not found:
        return None
    first = next((number for number in found if not _GENERIC.search(lines[number])), found[0])
    words = lines[first].split()
    for line in lines[first + 1:first + 4]:
        if not line.strip() or _GENERIC.search(line) or _ERROR.search(line):
            break
        words += line.split()
    return " ".join(words)


def cpu_seconds(pid):
    """User and system time of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def clock(seconds):
    return f"{seconds // 60} min {seconds % 60:02d} s"


class Progress:
    """Counts of a whole run for its progress lines, which never count backwards. planned holds every
    point of the stages started so far, simulated or reused, as the corners' reports count them."""

    def __init__(self, corners):
        self.corners = corners
        self.corner = 0
        self.name = ""
        self.planned = 0
        self.done = 0
        self.reused = 0
        self.started = time.monotonic()
        self.stage_points = 0
        self.stage_done = 0
        self.first_end = None

    def next_corner(self, name):
        self.corner += 1
        self.name = name

    def reuse(self, points):
        self.planned += points
        self.reused += points

    def start_stage(self, points):
        """A stage that simulates `points` begins: they are planned, and the stage's rate starts."""
        self.planned += points
        self.stage_points = points
        self.stage_done = self.done
        self.first_end = None

    def point_ended(self):
        self.done += 1
        if self.first_end is None:
            self.first_end = time.monotonic()

    def line(self, stage):
        now = time.monotonic()
        text = (f"{self.name} (corner {self.corner} of {self.corners}) {stage}: {self.done} simulated and "
                f"{self.reused} reused of {self.planned} points, {clock(int(now - self.started))}")
        # the rate runs from the stage's first point, whose time holds the model loads
        ended = self.done - self.stage_done
        if 1 < ended < self.stage_points and now > self.first_end:
            left = (self.stage_points - ended) * (now - self.first_end) / (ended - 1)
            text += f", about {clock(math.ceil(left))} left in {stage}"
        return text


class Session:
    """One ngspice process in pipe mode with one circuit loaded.

    Each script is followed on stdin by an echo of a sentinel, so that the end of the script is seen
    whatever the script itself printed or failed on. A process that ends during a script fails that
    script alone; the next script starts a new process.
    """

    def __init__(self, folder, circuit, init, binary, environment, stats, points):
        self.folder = Path(folder)
        self.circuit = circuit
        self.init = init
        self.binary = binary
        self.environment = environment
        self.stats = stats
        self.points = points             # callable, called once for every point that ends
        self.process = None
        self.scripts = 0
        self.sent = set()

    @property
    def alive(self):
        """Whether the process runs, asked without reaping it, so that close() still takes its figures."""
        if self.process is None:
            return False
        try:
            ended = os.waitid(os.P_PID, self.process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT)
        except ChildProcessError:
            return False
        return ended is None

    def _send(self, *commands):
        self.sent = set(commands)
        self.process.stdin.write("".join(f"{command}\n" for command in commands))
        self.process.stdin.flush()

    def _read(self, sentinel):
        """Lines up to the sentinel's echo, and False when the process ended first."""
        lines = []
        for raw in self.process.stdout:
            line = _PROMPT.sub("", raw.rstrip("\n"))
            if line == sentinel:
                return lines, True
            if _PROMPT.match(raw) and line in self.sent:
                # the prompt and the echo of a command sent on stdin
                continue
            if _POINT_END.match(line):
                self.points()
            lines.append(line)
        return lines, False

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(self.init)
        (self.folder / "cell.spice").write_text(self.circuit.subckt)
        (self.folder / "circuit.sp").write_text(self.circuit.text)
        # a session of its own, so that a Ctrl-C at the terminal reaches this process only, which then
        # stops every run it started
        self.process = subprocess.Popen(self.binary, cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, env=self.environment, text=True,
                                        start_new_session=True)
        self.stats.loads += 1
        self._send("source circuit.sp", "echo @sourced 0")
        lines, alive = self._read("@sourced 0")
        (self.folder / "load.log").write_text("\n".join(lines) + "\n")
        found = refusal(lines)
        if not alive or LOADED not in lines or found:
            found = found or ("ngspice ended" if not alive else "no circuit was loaded")
            self.close(kill=True)
            raise RunError(f"ngspice refused the circuit of deck template {self.circuit.template}: {found} "
                           f"(log: {self.folder / 'load.log'})")
        self.stats.load_seconds.append(cpu_seconds(self.process.pid))

    def run(self, text):
        """Source one script and return its ScriptResult."""
        if not self.alive:
            self.close()
            self.start()
        self.scripts += 1
        number = self.scripts
        path = self.folder / f"script{number}.sp"
        path.write_text(text)
        started = time.monotonic()
        try:
            self._send(f"source {path.name}", f"echo @sourced {number}")
        except (BrokenPipeError, OSError):
            pass
        lines, alive = self._read(f"@sourced {number}")
        seconds = time.monotonic() - started
        log = "\n".join(lines) + ("\n" if lines else "")
        (self.folder / f"script{number}.log").write_text(log)
        fatal = refusal(lines, _FATAL)
        if fatal:
            raise RunError(f"ngspice refused the circuit of deck template {self.circuit.template}: {fatal} "
                           f"(log: {self.folder / f'script{number}.log'})")
        if alive:
            return ScriptResult(log, seconds, 0)
        status = self.close()
        return ScriptResult(log_text(log, status if status else -1), seconds, status if status else -1)

    def close(self, kill=False):
        """End the process and take its CPU time and peak memory; returns its exit status."""
        if self.process is None:
            return 0
        process, self.process = self.process, None
        if kill:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        else:
            try:
                process.stdin.write("quit\n")
                process.stdin.flush()
            except (BrokenPipeError, OSError, ValueError):
                pass
        try:
            process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            process.stdout.read()
        except (OSError, ValueError):
            pass
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except ChildProcessError:
            raise RunError(f"ngspice process {process.pid} of {self.folder} was reaped elsewhere") from None
        process.returncode = os.waitstatus_to_exitcode(status)
        process.stdout.close()
        self.stats.cpu_seconds += usage.ru_utime + usage.ru_stime
        if usage.ru_maxrss * 1024 > self.stats.peak_rss:
            self.stats.peak_rss = usage.ru_maxrss * 1024
            self.stats.peak_circuit = self.circuit.name
        return process.returncode


class Pool:
    """The sessions of one corner, kept across stages, so that a run pays one model load per circuit
    and slot. close() must be called when the corner ends."""

    def __init__(self, folder, init, stream, progress=None):
        self.folder = Path(folder)
        self.init = init
        self.stream = stream
        self.progress = progress
        self.binary = ngspice()
        self.environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.sessions = {}
        self.stats = SessionStats()
        self.lock = threading.Lock()

    def _ended_point(self):
        if self.progress is not None:
            with self.lock:
                self.progress.point_ended()

    def session(self, circuit, slot):
        key = (circuit.name, slot)
        if key not in self.sessions:
            self.sessions[key] = Session(self.folder / circuit.name / f"w{slot}", circuit, self.init, self.binary,
                                         self.environment, self.stats, self._ended_point)
        session = self.sessions[key]
        if session.circuit != circuit:
            raise RunError(f"session {key} holds another circuit")
        return session

    def open(self, name):
        """Slots of a circuit whose process is running."""
        return sum(1 for (circuit, _), session in self.sessions.items() if circuit == name and session.alive)

    def run(self, scripts, workers, label, finished):
        """Run every script, at most `workers` sessions at once, calling finished(index, ScriptResult)
        in this thread as each script ends.

        The scripts of one session run in their order. On an interrupt every process of the pool is
        killed, the scripts that had ended are still passed to finished(), and Interrupted is raised;
        an error raised by finished() stops the run in the same way and is raised again.
        """
        by_session = {}
        for index, script in enumerate(scripts):
            by_session.setdefault(script.session, []).append(index)
        order = sorted(by_session, key=lambda key: -sum(scripts[index].cost for index in by_session[key]))
        results = queue.Queue()
        stopping = threading.Event()
        waiting = list(order)
        guard = threading.Lock()

        def work():
            while not stopping.is_set():
                with guard:
                    if not waiting:
                        return
                    key = waiting.pop(0)
                for index in by_session[key]:
                    if stopping.is_set():
                        return
                    script = scripts[index]
                    try:
                        result = self.session(script.circuit, script.slot).run(script.text)
                    except BaseException as error:
                        results.put((index, error, stopping.is_set()))
                        return
                    results.put((index, result, stopping.is_set()))

        threads = [threading.Thread(target=work, daemon=True) for _ in range(max(1, min(workers, len(order))))]
        remaining = len(scripts)
        try:
            shown = self._show(label, None)
            for thread in threads:
                thread.start()
            while remaining:
                try:
                    index, result, late = results.get(timeout=2.0)
                except queue.Empty:
                    shown = self._show(label, shown)
                    continue
                remaining -= 1
                if isinstance(result, BaseException):
                    raise result
                finished(index, result)
            self._show(label, None)
        except BaseException as error:
            # a second Ctrl-C or kill must not cut the clean-up short
            main = threading.current_thread() is threading.main_thread()
            previous = {number: signal.signal(number, signal.SIG_IGN) for number in STOPS} if main else {}
            try:
                stopping.set()
                with guard:
                    waiting.clear()
                self.kill()
                for thread in threads:
                    if thread.ident is not None:
                        thread.join()
                if isinstance(error, KeyboardInterrupt):
                    while not results.empty():
                        index, result, late = results.get()
                        if not late and isinstance(result, ScriptResult) and result.status == 0:
                            finished(index, result)
            finally:
                for number, handler in previous.items():
                    signal.signal(number, handler)
            if isinstance(error, KeyboardInterrupt):
                raise Interrupted(f"{label}: interrupted") from None
            raise
        for thread in threads:
            thread.join()

    def _show(self, label, shown):
        if self.progress is None:
            return shown
        line = self.progress.line(label)
        if line != shown:
            print(line, file=self.stream, flush=True)
        return line

    def kill(self):
        for session in self.sessions.values():
            if session.process is not None:
                try:
                    os.killpg(session.process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass

    def close(self, kill=False):
        """End every session; a Ctrl-C or kill meanwhile is held off, so that no process is left behind."""
        main = threading.current_thread() is threading.main_thread()
        previous = {number: signal.signal(number, signal.SIG_IGN) for number in STOPS} if main else {}
        try:
            for session in self.sessions.values():
                session.close(kill=kill)
        finally:
            for number, handler in previous.items():
                signal.signal(number, handler)
