"""Decks and simulator runs of the model bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def defined_cells(text):
    return {name.lower() for name in SUBCKT.findall(text)}


STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def rebuild(text, header, netlist, root=ROOT, environment=None, buffers=False, folder=None):
    """A bench deck made whole for one corner: its title, then the header and the netlist, then its own lines.

    Relative includes are taken from benches/, $VARIABLE from the environment and $ROOT as the project.
    An include of a file that defines a cell of the netlist is dropped, as signoff drops a deck's own
    copy of a cell. buffers adds the kit's standard cells, whose sg13g2_buf_2 the system harness uses.

    ngspice lowercases the strings of a deck, so a quoted "$ROOT/..." file (the controller image of a
    d_cosim) is copied into folder, where the deck runs, under a lowercase name."""
    environment = dict(os.environ if environment is None else environment)
    environment["ROOT"] = str(root)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("a deck must begin with a title line")
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    cells = defined_cells(netlist.read_text())

    def expand(word):
        def variable(match):
            name = match.group(1)
            if name not in environment:
                raise ValueError(f"${name} is not set")
            return environment[name]
        return re.sub(r"\$(\w+)", variable, word)

    body = [f".include {expand(STDCELL)}"] if buffers else []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = Path(expand(match.group(2)))
            if not path.is_absolute():
                path = (Path(root) / "benches" / path).resolve()
            if not path.is_file():
                raise ValueError(f"the deck includes {path}, which is missing")
            if defined_cells(path.read_text()) & cells:
                body.append(f"* {path.name} dropped: the netlist defines its cells")
                continue
            line = f"{match.group(1)}{path}"
        elif QUOTED_ROOT.search(line):
            line = QUOTED_ROOT.sub(lambda found: f'"./{local_copy(Path(root) / found.group(1), folder)}"', line)
        elif "$ROOT" in line:
            line = line.replace("$ROOT", str(root))
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


QUOTED_ROOT = re.compile(r'"\$ROOT/([^"]+)"')


def local_copy(path, folder):
    """Copy a file into folder under its name in lowercase, and return that name."""
    if folder is None:
        raise ValueError(f"{path} is quoted in the deck, and needs the deck's folder for a copy")
    if not path.is_file():
        raise ValueError(f"the deck names {path}, which is missing")
    name = path.name.lower()
    shutil.copyfile(path, Path(folder) / name)
    return name


def write_deck(name, source, folder, header, netlist, buffers=False):
    """Write source rebuilt into folder/name and return its path."""
    text = rebuild(Path(source).read_text(), header, netlist, buffers=buffers, folder=folder)
    path = Path(folder) / name
    path.write_text(text)
    return path


def cpu_seconds(usage):
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name, cpu=None):
    """Run command in folder with its output in log_name; add its CPU seconds to cpu[key] when cpu is a list."""
    folder = Path(folder)
    log_path = folder / log_name
    print(f"model_bench: running {' '.join(str(word) for word in command)} in {folder}", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(word) for word in command], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = cpu_seconds(usage)
    if cpu is not None:
        cpu.append(seconds)
    if process.returncode != 0:
        raise RunError(f"{command[0]} exited with {process.returncode}; see {log_path}")
    return log_path.read_text(), seconds


def run_ngspice(deck, log_name=None, cpu=None):
    """Run a deck in batch mode in its own folder; any error in its log fails the run."""
    deck = Path(deck)
    log_name = log_name or deck.stem + ".log"
    text, seconds = run(["ngspice", "-b", deck.name], deck.parent, log_name, cpu)
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error" in lowered and "errors: 0" not in lowered \
                or "simulation interrupted" in lowered or "aborted" in lowered:
            raise RunError(f"{deck.name}: {line.strip()} (see {deck.parent / log_name})")
    return text, seconds
