"""ngspice runs for the command benches, inside signoff or outside it."""

import argparse
import fcntl
import os
import re
import resource
import subprocess
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
USERINIT = ROOT / "build" / "spiceinit"
EXTRACTED_FRONTEND = ROOT / "build" / "extracted" / "ganfll_frontend.spice"

# process, res/cap corner, vdd, temp of the project's corners
CORNERS = {
    "typ": ("tt", "typ", 1.2, 27.0),
    "slow": ("ss", "wcs", 1.08, -40.0),
    "fast": ("ff", "bcs", 1.32, 125.0),
}

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")

# log markers
# A d_cosim instance whose library does not load only prints an instance message, and ngspice then
# runs the whole transient with no logic and exits 0.
LOAD_FAILURES = ("d_cosim failed to load simulation binary",)
STOPS = ("Timestep too small", "timestep too small", "Transient solution failed")
ERRORS = ("Error", "error:", "failed!", "simulation(s) aborted", "Simulation interrupted")


class SimulationError(RuntimeError):
    pass


def first_marker(text, markers):
    """The first of the markers found in a log, or None."""
    return next((marker for marker in markers if marker in text), None)


def session_problem(output):
    """What failed in a paused run's output, or None. A stop for non-convergence is named ahead of
    the 'simulation(s) aborted' that follows it, so that the run is tried again at another step."""
    return first_marker(output, LOAD_FAILURES + STOPS + ERRORS)


def kit_folder(kind):
    """The kit's ngspice folder of one kind (models, osdi) under PDK_ROOT as it is now."""
    root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / kind
    if not folder.is_dir():
        raise SimulationError(f"no {KIT} {kind} folder {folder}: check PDK_ROOT")
    return folder


def write_userinit():
    """ngspice's start-up file for runs outside signoff, with the kit's osdi models from PDK_ROOT."""
    kit_folder("models")
    osdi = kit_folder("osdi")
    paths = [osdi / name for name in OSDI]
    missing = [path for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"no {missing[0]}: check PDK_ROOT")
    text = "\n".join(["* ngspice start-up for runs outside signoff, from PDK_ROOT by python/ganfll/spice.py",
                      "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                     + [f"osdi {path}" for path in paths]) + "\n"
    path = USERINIT / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return USERINIT
    # Runs side by side can write it at once, so each writes its own file and renames it.
    USERINIT.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=USERINIT, prefix=".spiceinit.", delete=False) as handle:
        handle.write(text)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, path)
    return USERINIT


def userinit_folder():
    """SPICE_USERINIT_DIR of a run: signoff's own, or the one written here from PDK_ROOT."""
    folder = Path(os.environ.get("SPICE_USERINIT_DIR") or USERINIT)
    if folder.resolve() == USERINIT.resolve():
        return write_userinit()
    if not (folder / ".spiceinit").is_file():
        raise SimulationError(f"no .spiceinit in SPICE_USERINIT_DIR {folder}")
    return folder


def corner_header(name, vdd=None, temp=None, mismatch=False):
    """Model header of one of the project's corners, for runs outside signoff."""
    process, passive, corner_vdd, corner_temp = CORNERS[name]
    return point_header(name, process, passive, corner_vdd if vdd is None else vdd,
                        corner_temp if temp is None else temp, mismatch)


def point_header(name, process, passive, vdd, temp, mismatch=False):
    """Model header of any process and passive corner at a supply and temperature."""
    suffix = "_mismatch" if mismatch else ""
    models = kit_folder("models")
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{'typ' if passive == 'typ' else passive}",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def parse_values(text):
    """Every 'name = number' line of an ngspice log, last one wins."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def expand(text, depth=0):
    """Put $ROOT in and inline the project's own includes, as signoff does with a deck."""
    if depth > 8:
        raise SimulationError("includes nest too deep")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            path = Path(words[1])
            if not path.is_file():
                raise SimulationError(f"missing include {path}")
            lines.append(expand(path.read_text(), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


# ngspice runs at once, machine-wide
# signoff starts the benches of every corner together, and each sweep runs its points side by side.
# With three times as many runs as cores, each run's CPU time grew by up to twice. When GANFLL_SLOTS
# names a folder, every run first takes one of GANFLL_SLOT_COUNT lock files there (the core count by
# default) and waits while all are held. A process that holds one keeps it for nested runs.
SLOT_POLL_S = 0.5
_slot = {"pid": None, "file": None, "depth": 0}


def slot_count():
    return max(1, int(os.environ.get("GANFLL_SLOT_COUNT") or os.cpu_count() or 1))


def try_slot(folder, count):
    """An open, locked slot file of the folder, or None if every slot is held."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def take_slot():
    folder = os.environ.get("GANFLL_SLOTS")
    if not folder:
        return
    if _slot["pid"] != os.getpid():
        # a forked worker inherits its parent's state, not its lock
        _slot.update(pid=os.getpid(), file=None, depth=0)
    if _slot["depth"] == 0:
        handle = try_slot(Path(folder), slot_count())
        while handle is None:
            time.sleep(SLOT_POLL_S)
            handle = try_slot(Path(folder), slot_count())
        _slot["file"] = handle
    _slot["depth"] += 1


def give_slot():
    if not os.environ.get("GANFLL_SLOTS") or _slot["pid"] != os.getpid() or _slot["depth"] == 0:
        return
    _slot["depth"] -= 1
    if _slot["depth"] == 0:
        _slot["file"].close()
        _slot["file"] = None


class Context:
    """Where and at which corner a command bench simulates."""

    def __init__(self, header, netlist, workdir, vdd, temp, corner="typ", seed=None):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.corner = corner
        self.seed = seed
        self.cpu_s = 0.0
        self.workdir.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_args(cls, description, argv=None):
        """The context of a bench that takes no arguments but --corner; any other argument is an error."""
        parser = argparse.ArgumentParser(description=description)
        parser.add_argument("--corner", choices=sorted(CORNERS),
                            help="run outside signoff at this corner (default: GANFLL_CORNER or typ)")
        args = parser.parse_args(argv)
        return cls.from_env(args.corner)

    @classmethod
    def from_env(cls, corner=None):
        env = os.environ
        if "SIGNOFF_HEADER" in env:
            return cls(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                       env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], env.get("SIGNOFF_CORNER", "typ"),
                       env.get("SIGNOFF_SEED") or None)
        # Outside signoff: the project's own header, every block in ip/, and the drawn front end as
        # `make extract` leaves it, since its cap sizes are set on the extraction.
        corner = corner or env.get("GANFLL_CORNER", "typ")
        workdir = Path(env.get("GANFLL_RUN_DIR") or tempfile.mkdtemp(prefix=f"ganfll_{corner}_"))
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(corner_header(corner))
        if not EXTRACTED_FRONTEND.is_file():
            raise SimulationError(f"no {EXTRACTED_FRONTEND.relative_to(ROOT)}: run make extract first")
        blocks = [path for path in sorted((ROOT / "ip").glob("ganfll_*.spice"))
                  if path.name not in ("ganfll.spice", "ganfll_frontend.spice")]
        netlist = workdir / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in blocks + [EXTRACTED_FRONTEND]))
        _, _, vdd, temp = CORNERS[corner]
        return cls(header, netlist, workdir, vdd, temp, corner)

    def header_text(self, vdd=None, temp=None):
        """The corner's header, with the supply or temperature of one point of a sweep."""
        lines = []
        for line in self.header.read_text().splitlines():
            words = line.lower().split()
            if temp is not None and words[:1] == [".temp"]:
                line = f".temp {temp}"
            elif vdd is not None and words[:1] == [".param"] and words[1].startswith("vdd="):
                line = f".param vdd={vdd}"
            lines.append(line)
        return "\n".join(lines) + "\n"

    def deck(self, name, body, vdd=None, temp=None):
        header = self.header_text(vdd, temp)
        if vdd is not None and f".param vdd={vdd}" not in header:
            raise SimulationError("the header sets no supply to change")
        if temp is not None and f".temp {temp}" not in header:
            raise SimulationError("the header sets no temperature to change")
        return f"* {name}\n{header}.include {self.netlist}\n" + expand(body).rstrip() + "\n.end\n"

    def run(self, name, body, expect=(), vdd=None, temp=None, timeout_s=3600):
        """Run one deck and return its printed values; any failure raises."""
        path = self.workdir / f"{name}.sp"
        path.write_text(self.deck(name, body, vdd, temp))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(userinit_folder()))
        take_slot()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            proc = subprocess.run(["ngspice", "-b", str(path)], cwd=self.workdir, env=env,
                                  capture_output=True, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice timed out") from error
        finally:
            give_slot()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = proc.stdout + proc.stderr
        (self.workdir / f"{name}.log").write_text(log)
        # A transient that stops for non-convergence can also end ngspice with status 1, and the
        # message must name the stop so that the run is tried again at another step. A logic library
        # that did not load is named ahead of that, since no step can mend it.
        for markers in (LOAD_FAILURES, STOPS):
            marker = first_marker(log, markers)
            if marker:
                raise SimulationError(f"{name}: '{marker}' in the log, see {name}.log")
        if proc.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {proc.returncode}, see {name}.log")
        marker = first_marker(log, ERRORS)
        if marker:
            raise SimulationError(f"{name}: '{marker}' in the log, see {name}.log")
        values = parse_values(proc.stdout)
        missing = [key for key in expect if key not in values]
        if missing:
            raise SimulationError(f"{name}: no value for {', '.join(missing)}")
        for key in expect:
            if values[key] != values[key]:
                raise SimulationError(f"{name}: {key} is not a number")
        return values


class Session:
    """An interactive ngspice run, for runs that stop, change a code and resume."""

    def __init__(self, ctx, name, body, vdd=None, temp=None):
        self.ctx = ctx
        self.name = name
        path = ctx.workdir / f"{name}.sp"
        path.write_text(ctx.deck(name, body, vdd, temp))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(userinit_folder()))
        take_slot()
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.log = open(ctx.workdir / f"{name}.log", "w")
        self.proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(path)], cwd=ctx.workdir, env=env, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.closed = False

    def send(self, *commands):
        """Send commands and wait until ngspice has done them; any error raises."""
        self.count += 1
        marker = f"ganfll_done_{self.count}"
        self.proc.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.proc.stdin.flush()
        text = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        else:
            self.close()
            raise SimulationError(f"{self.name}: ngspice stopped before finishing, see {self.name}.log")
        output = "".join(text)
        problem = session_problem(output)
        if problem:
            self.close()
            raise SimulationError(f"{self.name}: '{problem}' in the log, see {self.name}.log")
        return output

    def close(self):
        if self.closed:
            return
        self.closed = True
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        rest = list(self.proc.stdout or [])
        self.log.writelines(rest)
        self.log.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.ctx.cpu_s += (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)
        give_slot()
        problem = first_marker("".join(rest), LOAD_FAILURES)
        if problem:
            raise SimulationError(f"{self.name}: '{problem}' in the log, see {self.name}.log")
