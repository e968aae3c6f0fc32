import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from luatap import bulk, characterise, netlist, ngspice, stringbench
from luatap.cells import SwitchSize, UnitSize
from luatap.linearity import WIPER_CURRENT

# None leaves ngbehavior unset, which selects no compatibility mode
MODES = {"hs": "hs", "hsa": "hsa", "spe": "spe", "none": None}
REFERENCE = "hs"

WIPER = SwitchSize(n_width=24.0, n_fingers=4, p_width=72.0, p_fingers=4)
SHUNT = SwitchSize(n_width=24.0, n_fingers=21, p_width=72.0, p_fingers=21)
UNIT = UnitSize(width=5.73, length=5.59, parallel=2)

SWITCH_CORNERS = [
    ngspice.Corner("tt", "tt", 2.7, 27.0),
    ngspice.Corner("ss", "ss", 2.7, 85.0),
    ngspice.Corner("ff", "ff", 5.5, -40.0),
    ngspice.Corner("sf", "sf", 5.5, 85.0),
]
RESISTOR_CORNERS = [ngspice.Corner("tt", "tt", 2.7, 27.0),
                    ngspice.Corner("res_high", "tt", 2.7, 27.0, res="high", cap="high")]
RESISTOR_TEMPS = (-40.0, 27.0, 85.0)
STRING_CORNER = ngspice.Corner("tt", "tt", 2.7, 27.0)

# The bench's own tolerances leave R_on, a 0.4 mV difference of two node voltages, to where each
# Newton run stops. A tight sweep takes that out, so what is left would be the models. The 5.5 V
# corners do not converge at the tightest reltol, so each corner has its own.
TIGHT = ".options reltol={reltol:g} vntol={vntol:g} abstol=1e-15 itl2=1000"
TIGHT_RELTOL = {"tt": 1e-9, "ss": 1e-9, "ff": 1e-7, "sf": 1e-8}
# run 1 of the string again at a tighter reltol, where its states no longer depend on the sweep
STRING_RELTOL = 1e-6

SEED = 1234
INSTANCES = 4
# instances of the small devices for the statistics of the sample
SAMPLES = 1000
# mismatch devices: name, kit device, width, length (um)
DEVICES = [
    ("n24", "sky130_fd_pr__nfet_g5v0d10v5", 24.0, 0.5),
    ("n1", "sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5),
    ("p72", "sky130_fd_pr__pfet_g5v0d10v5", 72.0, 0.5),
    ("p1", "sky130_fd_pr__pfet_g5v0d10v5", 1.0, 0.5),
]


def run(deck, workdir, mode):
    """luatap.ngspice.run with the compatibility mode of the start-up file chosen."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise ngspice.SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = "set num_threads=1\n" + (f"set ngbehavior={mode}\n" if mode else "")
    (workdir / ".spiceinit").write_text(init)
    (workdir / "deck.sp").write_text(deck)
    start = time.monotonic()
    result = subprocess.run([binary, "-b", "deck.sp"], cwd=workdir, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    (workdir / "run.out").write_text(text)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"ngspice exited {result.returncode} in {workdir}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "could not find a valid modelname" in line:
            raise ngspice.SimulationError(f"ngspice reported '{line.strip()}' in {workdir}")
    return text, seconds


def selected(text):
    match = re.search(r"Note: (Compatibility modes selected:.*|No compatibility mode selected!)", text)
    return match.group(1).strip() if match else "no compatibility note"


def warnings(text):
    """Warning lines with numbers and instance names blurred, so that runs can be compared."""
    found = set()
    for line in text.splitlines():
        if "warning" in line.lower():
            found.add(re.sub(r"\d+(\.\d+)?(e[-+]?\d+)?", "#", line.strip(), flags=re.IGNORECASE))
    return found


def values(text, prefixes):
    """The last value of every 'name = number' line whose name starts with one of the prefixes."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1).startswith(prefixes):
            found[match.group(1)] = float(match.group(2))
    return found


# switch bench

def switch_job(corner, tight):
    deck = characterise.bench_deck(netlist.render("dpp_switch", size=WIPER), corner)
    if tight:
        reltol = TIGHT_RELTOL[corner.name]
        options = TIGHT.format(reltol=reltol, vntol=reltol * 1e-3)
        deck = deck.replace("\n.control\n", f"\n{options}\n.control\n", 1)
    label = f"switch_{corner.name}_t{corner.temp:g}_v{corner.vdd:g}" + ("_tight" if tight else "")
    return label, deck


def switch_figures(text, folder):
    found = ngspice.figures(text, ["ron_max_ohm", "ioff_max_a", "ivcc_max_a"])
    curve = np.loadtxt(folder / characterise.CURVE, ndmin=2)
    return {"ron": np.abs(curve[:, 3]), "ron_max": found["ron_max_ohm"][-1],
            "ioff_max": found["ioff_max_a"][-1], "ivcc_max": found["ivcc_max_a"][-1]}


# unit resistor

def resistor_job(corner, temp):
    corner = corner.at(temp=temp)
    deck = "\n".join([
        "dpp_unit resistance",
        ngspice.header(corner),
        netlist.render("dpp_unit", size=UNIT),
        "xunit p 0 0 dpp_unit",
        "vp p 0 dc 1",
        ".control",
        "set numdgt=12",
        "op",
        "let r_unit = -1 / i(vp)",
        "print r_unit",
        ".endc",
        ".end",
    ]) + "\n"
    return f"unit_{corner.name}_t{temp:g}", deck


# mismatch sample

def mismatch_deck(devices, count):
    lines = ["kit device figures, one mismatch sample",
             ngspice.header(ngspice.Corner("tt", "tt", 2.7, 27.0), mismatch=True, seed=SEED),
             "vdd vdd 0 dc 2.7", "vgn gn 0 dc 2.7", "vdn dn 0 dc 0.1", "vgp gp 0 dc 0", "vdp dp 0 dc 2.6",
             "vr r 0 dc 1"]
    names = []
    for name, device, width, length in devices:
        n = device.startswith("sky130_fd_pr__nfet")
        for k in range(count):
            tag = f"{name}_{k}"
            if n:
                lines += [f"v{tag} dn d{tag} dc 0", f"x{tag} d{tag} gn 0 0 {device} w={width} l={length}"]
            else:
                lines += [f"v{tag} d{tag} dp dc 0", f"x{tag} d{tag} gp vdd vdd {device} w={width} l={length}"]
            names.append(tag)
    for k in range(count):
        lines += [f"vres_{k} r rr{k} dc 0", f"xres_{k} rr{k} 0 0 sky130_fd_pr__res_high_po_5p73 l={UNIT.length}"]

    # strong drive in the linear region, then near threshold in saturation
    control = [".control", "set numdgt=12"]
    for bias, settings in (("on", []), ("weak", ["alter vgn dc = 1.0", "alter vdn dc = 2.7",
                                                 "alter vgp dc = 1.7", "alter vdp dc = 0"])):
        control += settings + ["op"]
        for tag in names:
            control += [f"let id_{bias}_{tag} = abs(i(v{tag}))", f"print id_{bias}_{tag}"]
    for k in range(count):
        control += [f"let r_res_{k} = 1 / i(vres_{k})", f"print r_res_{k}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def statistics(sample):
    """Mean and sigma over the instances of each device and bias."""
    groups = {}
    for name, value in sample.items():
        groups.setdefault(name.rsplit("_", 1)[0], []).append(value)
    found = {}
    for group, members in groups.items():
        found[f"mean_{group}"] = float(np.mean(members))
        found[f"sigma_{group}"] = float(np.std(members, ddof=1))
    return found


# b44 string sweep

def string_deck(options=None):
    deck = stringbench.deck(bulk.b_string(4, 4), WIPER, SHUNT, UNIT, STRING_CORNER, options)
    lines, count = [], 0
    for line in deck.splitlines():
        lines.append(line)
        if line.startswith("dc vcode "):
            lines += [f"echo sweep {count}", "rusage totiter", "rusage totalcputime"]
            count += 1
    return "\n".join(lines) + "\n", count


def sweeps(text):
    """Newton iterations and seconds of each sweep, from the marks after each one."""
    results, last_time, last_iterations, pending = [], 0.0, 0, False
    for line in text.splitlines():
        if re.match(r"sweep \d+$", line.strip()):
            pending = True
        match = re.match(r"\s*Total iterations = (\d+)", line)
        if match and pending:
            iterations = int(match.group(1))
        match = re.match(r"\s*Total elapsed time \(seconds\) = (\S+)", line)
        if match:
            now = float(match.group(1))
            if pending:
                results.append((iterations - last_iterations, now - last_time))
                last_iterations, pending = iterations, False
            last_time = now
    return results


def total_iterations(text):
    return int(re.findall(r"Total iterations = (\d+)", text)[-1])


def string_figures(folder, tight=False):
    string = bulk.b_string(4, 4)
    run1 = stringbench.read_run1(folder / stringbench.RUN1, string.codes)
    run2 = stringbench.read_run2(folder / stringbench.RUN2, string.codes)
    result = stringbench.figures(run1, run2, string=string)
    span = result.vh - result.vl
    if tight:
        # only run 1 is compared, run 2 gives the sum of the parts
        residue = np.abs(result.rwl + result.rhw - result.rhl) / result.rhl
        return {"vw": run1["vw"] / span, "rw": (run1["vw_load"] - run1["vtap_load"]) / WIPER_CURRENT,
                "total": total_iterations((folder / "run.out").read_text()), "residue": float(residue.max())}
    return {"vw": result.vw / span, "rw": result.rw, "rhl": result.rhl,
            "rwl": result.rwl / result.rhl, "rhw": result.rhw / result.rhl}


# comparison

def largest(value, reference, scaled=False):
    """Largest relative difference; scaled figures are already fractions of full scale."""
    value, reference = np.atleast_1d(value), np.atleast_1d(reference)
    if value.shape != reference.shape:
        return float("nan")
    if scaled:
        return float(np.max(np.abs(value - reference)))
    return float(np.max(np.abs(value - reference) / np.maximum(np.abs(reference), 1e-300)))


def simulate(jobs, outdir, workers):
    """Each (mode, label, deck) run, as (text, seconds) or the error."""
    def one(job):
        mode, label, deck = job
        try:
            return job[:2], run(deck, outdir / mode / label, MODES[mode])
        except ngspice.SimulationError as error:
            return job[:2], error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


def main(outdir):
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    decks = [switch_job(corner, tight) for corner in SWITCH_CORNERS for tight in (False, True)]
    decks += [resistor_job(corner, temp) for corner in RESISTOR_CORNERS for temp in RESISTOR_TEMPS]
    decks.append(("mismatch", mismatch_deck(DEVICES, INSTANCES)))
    decks.append(("statistics", mismatch_deck([device for device in DEVICES if device[2] == 1.0], SAMPLES)))
    decks.append(("string_tight", string_deck({"reltol": STRING_RELTOL})[0]))
    done = simulate([(mode, label, deck) for mode in MODES for label, deck in decks], outdir, 2)

    # the string one run at a time, so that its times are not shared with another run
    string, count = string_deck()
    done.update(simulate([(mode, "string", string) for mode in MODES], outdir, 1))

    failures, notes, figures = [], {}, {}
    for (mode, label), outcome in done.items():
        if isinstance(outcome, Exception):
            failures.append(f"{mode} {label}: {outcome}")
            continue
        text, seconds = outcome
        notes.setdefault(mode, set()).add(selected(text))
        folder = outdir / mode / label
        try:
            if label.startswith("switch"):
                figures[mode, label] = switch_figures(text, folder)
            elif label.startswith("unit"):
                figures[mode, label] = {"r_unit": ngspice.figures(text, ["r_unit"])["r_unit"][-1]}
            elif label == "mismatch":
                figures[mode, label] = values(text, ("id_", "r_res_"))
            elif label == "statistics":
                figures[mode, label] = statistics(values(text, ("id_", "r_res_")))
            elif label == "string_tight":
                figures[mode, label] = string_figures(folder, tight=True)
            else:
                figures[mode, label] = {**string_figures(folder), "sweeps": sweeps(text), "seconds": seconds,
                                        "total": total_iterations(text)}
        except (ngspice.SimulationError, OSError, ValueError) as error:
            failures.append(f"{mode} {label}: {error}")

    # tempco of each resistor corner from its three temperatures
    for mode in MODES:
        for corner in RESISTOR_CORNERS:
            keys = [(mode, f"unit_{corner.name}_t{temp:g}") for temp in RESISTOR_TEMPS]
            if all(key in figures for key in keys):
                low, mid, high = (figures[key]["r_unit"] for key in keys)
                figures[mode, f"tempco_{corner.name}"] = {
                    "tc": (high - low) / (mid * (RESISTOR_TEMPS[-1] - RESISTOR_TEMPS[0]))}

    def switch(tight):
        return lambda label: label.startswith("switch_") and label.endswith("_tight") == tight

    rows = [
        ("switch R_on curve", switch(False), ["ron"], False),
        ("switch R_on max", switch(False), ["ron_max"], False),
        ("switch off leakage max", switch(False), ["ioff_max"], False),
        ("switch VCC current max", switch(False), ["ivcc_max"], False),
        ("switch R_on curve, tight", switch(True), ["ron"], False),
        ("switch R_on max, tight", switch(True), ["ron_max"], False),
        ("switch off leakage max, tight", switch(True), ["ioff_max"], False),
        ("switch VCC current max, tight", switch(True), ["ivcc_max"], False),
        ("unit resistance", lambda label: label.startswith("unit_"), ["r_unit"], False),
        ("unit tempco", lambda label: label.startswith("tempco_"), ["tc"], False),
        ("mismatch sample Id", lambda label: label == "mismatch", ["id_"], False),
        ("mismatch sample res_high_po", lambda label: label == "mismatch", ["r_res_"], False),
        (f"mismatch mean of {SAMPLES}", lambda label: label == "statistics", ["mean_"], False),
        (f"mismatch sigma of {SAMPLES}", lambda label: label == "statistics", ["sigma_"], False),
        ("string V(W)", lambda label: label == "string", ["vw"], True),
        ("string R_W", lambda label: label == "string", ["rw"], False),
        ("string R_HL", lambda label: label == "string", ["rhl"], False),
        ("string R_WL, R_HW", lambda label: label == "string", ["rwl", "rhw"], True),
        (f"string V(W), reltol {STRING_RELTOL:g}", lambda label: label == "string_tight", ["vw"], True),
        (f"string R_W, reltol {STRING_RELTOL:g}", lambda label: label == "string_tight", ["rw"], False),
    ]
    labels = sorted({label for _, label in figures} | {label for _, label in done})
    others = [mode for mode in MODES if mode != REFERENCE]
    table = []
    for title, chosen, fields, scaled in rows:
        row = [title]
        for mode in others:
            worst = 0.0
            for label in filter(chosen, labels):
                if (mode, label) not in figures or (REFERENCE, label) not in figures:
                    worst = float("nan")
                    break
                ours, theirs = figures[mode, label], figures[REFERENCE, label]
                # a field ending in _ stands for every figure named with it
                names = [name for name in theirs for field in fields
                         if name == field or (field.endswith("_") and name.startswith(field))]
                for name in names:
                    worst = max(worst, largest(ours[name], theirs[name], scaled) if name in ours else float("nan"))
            row.append(worst)
        table.append(row)

    # the sample must hold mismatch at all, or equal figures prove nothing
    spread = {}
    sample = figures.get((REFERENCE, "mismatch"), {})
    for name in [device[0] for device in DEVICES] + ["res"]:
        group = [value for key, value in sample.items() if key.startswith((f"id_on_{name}_", f"r_{name}_"))]
        if group:
            spread[name] = float(np.std(group) / np.mean(group))

    sweep_rows = []
    for mode in MODES:
        key = (mode, "string")
        if key not in figures:
            sweep_rows.append([mode, float("nan"), float("nan"), float("nan")])
            continue
        first = figures[key]["sweeps"][0] if figures[key]["sweeps"] else (float("nan"), float("nan"))
        sweep_rows.append([mode, first[0] / 256, first[1], figures[key]["seconds"]])

    print(f"largest difference against ngbehavior={REFERENCE} (V(W) as a fraction of V(H) - V(L), "
          "R_WL and R_HW of R_HL, the rest relative)")
    print(f"{'figure':38s}" + "".join(f"{mode:>12s}" for mode in others))
    for row in table:
        print(f"{row[0]:38s}" + "".join(f"{value:12.3g}" for value in row[1:]))
    print("\nb44 string at tt 2.7 V 27 C, first sweep of 256 codes")
    print(f"{'mode':8s}{'iterations a code':>20s}{'sweep s':>10s}{'whole run s':>14s}")
    for mode, per_code, seconds, whole in sweep_rows:
        print(f"{mode:8s}{per_code:20.2f}{seconds:10.2f}{whole:14.1f}")
    for mode in MODES:
        normal, tight = figures.get((mode, "string"), {}), figures.get((mode, "string_tight"), {})
        if normal and tight:
            print(f"{mode}: {normal['total']} iterations over the four sweeps, {tight['total']} at reltol "
                  f"{STRING_RELTOL:g}, where the worst (R_WL + R_HW - R_HL)/R_HL is {tight['residue']:.2e}")
    print("\nmismatch spread of the sample under hs (sigma over mean): "
          + ", ".join(f"{name} {value:.2%}" for name, value in spread.items()))
    sample = figures.get((REFERENCE, "statistics"), {})
    errors = [f"{name[6:]} mean {sample[name] / sample['mean_' + name[6:]] / np.sqrt(SAMPLES):.2%}"
              for name in sorted(sample) if name.startswith("sigma_")]
    print(f"standard error of {SAMPLES} samples under hs: sigma {1 / np.sqrt(2 * (SAMPLES - 1)):.2%}, "
          + ", ".join(errors))
    for mode in MODES:
        print(f"{mode}: {', '.join(sorted(notes.get(mode, {'no run'})))}")

    # warnings that one mode prints and hs does not
    for (mode, label), outcome in sorted(done.items()):
        reference = done.get((REFERENCE, label))
        if mode == REFERENCE or isinstance(outcome, Exception) or isinstance(reference, Exception):
            continue
        extra = warnings(outcome[0]) ^ warnings(reference[0])
        for line in sorted(extra)[:5]:
            print(f"warning differs, {mode} {label}: {line}")
    for line in failures:
        print(f"failed: {line}")

    with open(outdir / "differences.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure"] + others)
        writer.writerows([[row[0]] + [f"{value:.3g}" for value in row[1:]] for row in table])
    with open(outdir / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "iterations_per_code", "sweep_s", "run_s"])
        writer.writerows([[mode, f"{a:.2f}", f"{b:.2f}", f"{c:.1f}"] for mode, a, b, c in sweep_rows])
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/studies/ngbehavior"))
