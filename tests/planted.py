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
