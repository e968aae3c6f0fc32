import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

COMBINED = Path("libs.tech/combined")
MODEL_FILES = (
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    vdd: float = 2.7
    temp: float = 27.0
    res: str = "nom"
    cap: str = "nom"

    def key(self):
        return (self.name, float(self.temp), float(self.vdd))

    def at(self, vdd=None, temp=None):
        return Corner(self.name, self.process, self.vdd if vdd is None else vdd,
                      self.temp if temp is None else temp, self.res, self.cap)


def kit_root():
    try:
        path = kit.path()
    except kit.KitError as error:
        raise SimulationError(str(error)) from None
    if not (path / COMBINED).is_dir():
        raise SimulationError(f"no combined ngspice models under {path / COMBINED}")
    return path


def header(corner, mismatch=False, seed=None):
    # Split corners include the parameter files one by one, because the kit's .lib
    # sections pair every process corner with nominal resistors and capacitors.
    base = kit_root() / COMBINED
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{corner.process}.spice",
        f".include {base}/continuous/parameters_res_{corner.res}.spice",
        f".include {base}/continuous/parameters_cap_{corner.cap}.spice",
    ]
    lines += [f".include {base}/{name}" for name in MODEL_FILES]
    # legacy corners, for sized resistors
    rescap = {"nom": "typical"}
    rescap_name = f"res_{rescap.get(corner.res, corner.res)}__cap_{rescap.get(corner.cap, corner.cap)}"
    lines += [
        f".include {base}/corners/{corner.process}.spice",
        f".include {base}/corners/{corner.process}/specialized_cells.spice",
        f".include {base}/rescap/{rescap_name}.spice",
        f".include {base}/rescap/{rescap_name}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {corner.temp}")
    return "\n".join(lines) + "\n"


# Spectre compatibility reads the kit as HSPICE compatibility does but starts each .dc point from the
# last solution, which halves the string's Newton iterations. signoff/dpp.toml sets the same mode.
SPICEINIT = "set num_threads=1\nset ngbehavior=spe\n"
# printed once SPICEINIT is read
MODE_NOTE = "Compatibility modes selected: spe"


def run(deck, workdir):
    """Run one deck in batch mode in its own folder, with one thread."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "deck.sp").write_text(deck)
    result = subprocess.run([binary, "-b", "deck.sp"], cwd=workdir, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = result.stdout + result.stderr
    (workdir / "run.out").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {workdir}")
    if MODE_NOTE not in text:
        raise SimulationError(f"ngspice did not report the compatibility mode spe in {workdir}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "could not find a valid modelname" in line:
            raise SimulationError(f"ngspice reported '{line.strip()}' in {workdir}")
    return text


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """Every value printed as 'name = number' for the given names, in print order."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unparsed value in '{line.strip()}'") from None
        if value != value:
            raise SimulationError(f"'{match.group(1)}' is not a number")
        found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found


def table(text, tag):
    """Rows printed as 'tag v1 v2 ...' into a list of float tuples."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        try:
            rows.append(tuple(float(part) for part in parts[1:]))
        except ValueError:
            raise SimulationError(f"unparsed row '{line.strip()}'") from None
    if not rows:
        raise SimulationError(f"no '{tag}' rows in the output")
    return rows
