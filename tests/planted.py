import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def copy_with(patch, folder):
    """A copy of the luatap package with one planted patch applied."""
    folder = Path(folder)
    shutil.copytree(ROOT / "luatap", folder / "luatap", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["git", "apply", "--unsafe-paths", str(FAULTS / patch)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {done.stderr}")
    return folder


def run_copy(folder, script):
    """Run a script against the copied package and return what it prints as JSON."""
    env = {**os.environ, "PYTHONPATH": str(folder)}
    done = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True, env=env)
    if done.returncode != 0:
        raise RuntimeError(f"the planted copy failed:\n{done.stderr}")
    return json.loads(done.stdout)


BENCH_SCRIPT = """
import json, sys
import numpy as np
from luatap import bulk, ngspice, stringbench
from luatap.cells import SwitchSize, UnitSize
if not stringbench.__file__.startswith(sys.argv[1]):
    sys.exit("imported " + stringbench.__file__)
given = json.loads(sys.argv[2])
figures = stringbench.run(bulk.b_string(4, 4), SwitchSize(**given["wiper"]), SwitchSize(**given["shunt"]),
                          UnitSize(**given["unit"]), ngspice.Corner(**given["corner"]), sys.argv[3])
np.savez(sys.argv[4], **{name: getattr(figures, name) for name in ("rhl", "rw", "rwl", "rhw")})
"""


def bench_with(patch, folder, wiper, shunt, unit, corner):
    """The b44 string bench of a patched copy, its R figures as a NumPy archive."""
    folder = copy_with(patch, folder)
    template = Path("luatap") / "templates" / "stringbench.sp.j2"
    if (folder / template).read_text() == (ROOT / template).read_text():
        raise AssertionError(f"{patch} left the bench unchanged")
    given = json.dumps({"wiper": wiper.as_dict(), "shunt": shunt.as_dict(), "unit": unit.as_dict(),
                        "corner": corner.__dict__})
    result = folder / "figures.npz"
    env = {**os.environ, "PYTHONPATH": str(folder)}
    subprocess.run([sys.executable, "-c", BENCH_SCRIPT, str(folder), given, str(folder / "bench"), str(result)],
                   cwd=folder, env=env, check=True)
    import numpy as np

    return dict(np.load(result))
