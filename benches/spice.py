import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NGSPICE = ("ngspice", "-b")
WATCH_POLL = 0.5            # s between looks at a watched log
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice prints these for a run that must not be trusted
FATAL = re.compile(
    r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
    r"|.*singular matrix|.*could not find a valid modelname|.*unknown subckt"
    r"|.*no such vector|.*measure .* failed)",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


CAUGHT_SIGNAL = re.compile(r"^\s*internal error -- (bus error|segmentation fault)", re.MULTILINE)


class SimulatorCrash(SimulationError):
    """ngspice itself was ended by a signal, which says nothing of the circuit."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    work: Path

    @classmethod
    def from_environment(cls):
        def need(name):
            value = os.environ.get(name, "")
            if not value:
                raise SimulationError(f"{name} is not set: run this bench through signoff")
            return value

        corner = cls(need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD")),
                     float(need("SIGNOFF_TEMP")), Path(need("SIGNOFF_HEADER")),
                     Path(need("SIGNOFF_NETLIST")), Path(need("SIGNOFF_DIR")))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        corner.work.mkdir(parents=True, exist_ok=True)
        return corner


def stdcell_library(names, work):
    """Run-time copy of the few kit standard cells a deck uses, so ngspice
    does not parse the whole library."""
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    source = Path(os.environ["PDK_ROOT"]) / STDCELLS
    if not source.is_file():
        raise SimulationError(f"{source} does not exist")
    wanted = {f"sky130_fd_sc_hd__{name}" for name in names}
    kept, keep = [], False
    for line in source.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            keep = words[1] in wanted
            if keep:
                wanted.discard(words[1])
        if keep:
            kept.append(line)
        if keep and words and words[0].lower() == ".ends":
            keep = False
    if wanted:
        raise SimulationError(f"standard cells not found: {sorted(wanted)}")
    path = Path(work) / "stdcells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def run(deck_text, name, work, watch=None):
    """Run one ngspice deck in batch mode and return (log text, CPU seconds).

    A non-zero exit, a fatal message in the log or a missing 'done' echo from
    the deck's control block is a failed simulation. watch, if given, reads
    the log while ngspice runs and returns an exception that ends the run
    there, or None."""
    work = Path(work)
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(deck_text)
    # wait4 gives this process's own CPU time, so runs can go side by side
    with log.open("w") as out:
        process = subprocess.Popen([*NGSPICE, deck.name], cwd=work, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG if watch else 0)
            if pid:
                break
            if watch(log.read_text(errors="replace")):
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                break
            time.sleep(WATCH_POLL)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    # judged on the whole log, because a run can also end between two looks
    failure = watch(text) if watch else None
    if failure:
        raise type(failure)(f"{deck}: {failure}, see {log}")
    if process.returncode != 0:
        # ngspice catches a bus error itself, says so and exits with 1
        caught = CAUGHT_SIGNAL.search(text)
        crash = SimulatorCrash if process.returncode < 0 or caught else SimulationError
        raise crash(f"{deck}: ngspice exited with {process.returncode}, see {log}")
    fatal = FATAL.search(text)
    if fatal:
        raise SimulationError(f"{deck}: {fatal.group(0).strip()} (see {log})")
    if "deck done" not in text:
        raise SimulationError(f"{deck}: the control block did not finish, see {log}")
    return text, cpu



def side_by_side(jobs, workers):
    """Run independent jobs, each starting its own ngspice process, at most
    workers at once, and return their results in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# ngspice 45 reads freed memory while it reads a large deck under the
# compatibility mode that signoff's init file sets, and dies on a signal or
# not by the layout of its heap (the in-lock deck at ss and ff in one build
# folder, at tt in another). A comment after the title line moves the layout,
# so a crash is run again with a longer one. About half of the paddings tried
# on the ff in-lock deck crashed, hence eight tries more. A long XSPICE bridge
# on continuation lines set it off (benches/loop.py splits its bridges).
CRASH_RETRIES = 8


def run_retried(deck_text, name, work, retries=CRASH_RETRIES):
    """run(), with a crashed simulator tried again on a padded deck. Returns
    (log text, CPU seconds, crashes)."""
    title, _, rest = deck_text.partition("\n")
    crashes = []
    for attempt in range(retries + 1):
        padding = f"* heap padding {'.' * (48 * attempt)}\n" if attempt else ""
        try:
            text, cpu = run(f"{title}\n{padding}{rest}", name, work)
            return text, cpu, crashes
        except SimulatorCrash as crash:
            crashes.append(str(crash))
    raise SimulatorCrash(f"ngspice crashed {len(crashes)} times on {name}: {crashes[-1]}")


# DECK INPUTS

def link_inputs(work, pairs):
    """Links in work under names of the deck's own, so that a deck also runs
    by hand from a folder laid out the same way."""
    for name, source in pairs:
        link = Path(work) / name
        source = Path(source).resolve()
        if link.resolve() == source:
            continue
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(source)


def set_parameters(text, values, deck):
    """The deck's .param values replaced, each of which must stand once."""
    for name, value in values.items():
        text, count = re.subn(rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{deck} has no single parameter {name}")
    return text
