#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import math
import pathlib
import re
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = 8
MODEL_CODES = 32
FIRST_DEG = 5.625
STEP_DEG = 11.25
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SEARCH_LINE = re.compile(
    rf"^trim search: step (\d+) code (\d+) Re\(Zin\) ({NUMBER}) ohm Im\(Zin\) ({NUMBER}) ohm "
    rf"G ({NUMBER}) mS B ({NUMBER}) mS threshold ({NUMBER}) mS compare ([01])\s*$",
    re.MULTILINE)


class TableError(Exception):
    pass


def wrap_deg(angle):
    wrapped = math.fmod(angle, 360.0)
    if wrapped > 180.0:
        wrapped -= 360.0
    elif wrapped <= -180.0:
        wrapped += 360.0
    return wrapped


def relative_phases(phases):
    x = sum(math.cos(math.radians(phase)) for phase in phases)
    y = sum(math.sin(math.radians(phase)) for phase in phases)
    if math.hypot(x, y) < 1e-9 * len(phases):
        raise TableError("the phases have no mean direction")
    mean = math.degrees(math.atan2(y, x))
    return [wrap_deg(phase - mean) for phase in phases]


def ideal_phases(count):
    return [FIRST_DEG + STEP_DEG * code for code in range(count)]


def read_values(text, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise TableError(f"{where}: no line '{name} = number'")
        try:
            value = float(found[-1])
        except ValueError:
            raise TableError(f"{where}: {name} = '{found[-1]}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: {name} = {found[-1]}")
        values[name] = value
    return values


# eight transistor codes of one phase run
def read_phase_codes(text, where):
    names = [f"phase_code{code}_deg" for code in range(CODES)] + [f"amp_code{code}_db" for code in range(CODES)]
    values = read_values(text, names, where)
    phases = [values[f"phase_code{code}_deg"] for code in range(CODES)]
    wanted = relative_phases(ideal_phases(CODES))
    return {
        "phase_deg": phases,
        "error_deg": [wrap_deg(phase - ideal) for phase, ideal in zip(phases, wanted)],
        "amp_db": [values[f"amp_code{code}_db"] for code in range(CODES)],
    }


# steps of the trim search, in the order they ran
def read_trim_search(text, where):
    steps = []
    for match in SEARCH_LINE.finditer(text):
        step, code, real, imaginary, conductance, susceptance, threshold, compare = match.groups()
        steps.append({"step": int(step), "code": int(code), "re_ohm": float(real),
                      "im_ohm": float(imaginary), "g_ms": float(conductance),
                      "b_ms": float(susceptance), "threshold_ms": float(threshold),
                      "compare": int(compare)})
    garbled = [line for line in text.splitlines()
               if line.startswith("trim search:") and not SEARCH_LINE.match(line)]
    if garbled:
        raise TableError(f"{where}: garbled line '{garbled[0]}'")
    if [step["step"] for step in steps] != [1, 2, 3]:
        raise TableError(f"{where}: {len(steps)} trim search steps, not steps 1 to 3")
    return steps


# phasors of the model's 32 codes, as vvp prints them
def read_model_output(text, where):
    codes = {}
    for line in text.splitlines():
        if line.startswith("FATAL") or "ERROR" in line:
            raise TableError(f"{where}: {line}")
        if not line.startswith("model_code "):
            continue
        fields = line.split()
        try:
            code = int(fields[1])
            phase, magnitude = float(fields[4]), float(fields[5])
        except (IndexError, ValueError):
            raise TableError(f"{where}: garbled line '{line}'") from None
        if (len(fields) != 6 or not 0 <= code < MODEL_CODES or not math.isfinite(phase)
                or not math.isfinite(magnitude) or magnitude <= 0.0):
            raise TableError(f"{where}: garbled line '{line}'")
        codes[code] = (phase, magnitude)
    if len(codes) != MODEL_CODES:
        raise TableError(f"{where}: the model printed {len(codes)} phase codes, not {MODEL_CODES}")
    return [codes[code] for code in range(MODEL_CODES)]


# model errors about their mean, as the model rows take them
def model_errors(codes):
    errors = [wrap_deg(phase - ideal) for (phase, _), ideal in zip(codes, ideal_phases(len(codes)))]
    levels = [20.0 * math.log10(magnitude) for _, magnitude in codes]
    mean = sum(levels) / len(levels)
    return {"error_deg": relative_phases(errors), "amp_db": [level - mean for level in levels]}


# nominal corners of one bench, locked corners first
def corner_folders(run, bench):
    folder = run / "spec" / bench
    if not folder.is_dir():
        return {}
    names = [path.name for path in folder.iterdir() if path.is_dir() and "sample" not in path.name]
    names.sort(key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
    return {name: folder / name for name in names}


def read_log(folder):
    path = folder / "command.log"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return path.read_text(errors="replace"), str(path)


def run_model(folder, corner):
    parameters = folder / f"beam_model_{corner}.txt"
    binary = folder / "beam_model.vvp"
    if not binary.is_file():
        raise TableError(f"{folder} has {parameters.name} but no beam_model.vvp")
    result = subprocess.run(["vvp", "-n", binary.name, f"+params={parameters.name}"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"vvp failed on {parameters}: {result.stdout}{result.stderr}")
    return read_model_output(result.stdout, str(parameters))


def collect(run):
    phase_folders = corner_folders(run, "phase")
    if not phase_folders:
        raise TableError(f"{run / 'spec' / 'phase'} holds no corner of the phase bench")

    # transistor codes and model
    transistors = {}
    model = {}
    for corner, folder in phase_folders.items():
        text, where = read_log(folder)
        transistors[corner] = read_phase_codes(text, where)
        print(f"plot_datasheet: {where}: eight codes")
        if (folder / f"beam_model_{corner}.txt").is_file():
            model[corner] = model_errors(run_model(folder, corner))
            print(f"plot_datasheet: {folder}: model of {MODEL_CODES} codes")
        else:
            print(f"plot_datasheet: {folder}: no model parameter file, so no model curve at {corner}")

    # trim search from the match bench, else from the phase bench
    search_bench = "match" if corner_folders(run, "match") else "phase"
    print(f"plot_datasheet: trim search steps from the {search_bench} bench")
    searches = {}
    for corner, folder in corner_folders(run, search_bench).items():
        text, where = read_log(folder)
        searches[corner] = read_trim_search(text, where)
    return transistors, model, searches, search_bench


def plot_all(run, target, transistors, model, searches, search_bench):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    metadata = {"Software": "doc/plot_datasheet.py", "Source": str(run)}
    written = []

    def save(figure, name, legend=False):
        path = target / name
        if legend:
            handles, labels = figure.axes[0].get_legend_handles_labels()
            figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
            figure.tight_layout(rect=(0, 0.07, 1, 1))
        else:
            figure.tight_layout()
        figure.savefig(path, dpi=90, metadata=metadata)
        plt.close(figure)
        print(f"plot_datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")
        written.append(path)

    # phase error and amplitude of a set of codes at each corner
    def codes_figure(data, count, ticks, source, name):
        figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 2.8))
        marker = "o" if count == CODES else "."
        for corner, codes in data.items():
            left.plot(range(count), codes["error_deg"], marker=marker, markersize=3, label=corner)
            right.plot(range(count), codes["amp_db"], marker=marker, markersize=3, label=corner)
        left.set(xlabel="phase code", ylabel="phase error (deg)", title=f"Phase error, {source}")
        right.set(xlabel="phase code", ylabel="amplitude (dB)", title=f"Amplitude about the mean, {source}")
        for axes in (left, right):
            axes.set_xticks(ticks)
        save(figure, name, legend=True)

    # eight transistor codes
    codes_figure(transistors, CODES, range(CODES), "transistors", "datasheet_codes.png")

    # model codes
    if model:
        codes_figure(model, MODEL_CODES, range(0, MODEL_CODES + 1, CODES), "model", "datasheet_model.png")
    else:
        print("plot_datasheet: no corner ran the model, so datasheet_model.png is not written")

    # conductance of the search steps against each step's threshold
    figure, axes = plt.subplots(figsize=(4.0, 2.6))
    for corner, steps in searches.items():
        codes = [step["code"] for step in steps]
        line, = axes.plot(codes, [step["g_ms"] for step in steps], marker="o", markersize=3, label=corner)
        axes.plot(codes, [step["threshold_ms"] for step in steps], marker="_", markersize=8,
                  linestyle="none", color=line.get_color())
    axes.set(xlabel="trim code", ylabel="Re(Yin) at f_LO (mS)", xlim=(-0.5, 7.5),
             title=f"Trim search, {search_bench} bench (bars: threshold)")
    axes.legend(fontsize=7)
    save(figure, "datasheet_trim.png")
    return written


def main(arguments):
    parser = argparse.ArgumentParser(description="Plots of the datasheet from one sign-off run folder")
    parser.add_argument("run", type=pathlib.Path, help="run folder, for example build/signoff/beam")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(__file__).resolve().parent,
                        help="folder of the PNGs (default: doc/)")
    options = parser.parse_args(arguments)
    print(f"plot_datasheet: reading {options.run}")
    try:
        tables = collect(options.run)
    except TableError as problem:
        print(f"plot_datasheet: {problem}", file=sys.stderr)
        return 1
    plot_all(options.run, options.out, *tables)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
