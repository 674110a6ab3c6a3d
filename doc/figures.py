"""Draws the datasheet's curves from one signoff run of signoff/zambra_tank.toml.

    python3 doc/figures.py build/signoff/zambra_tank doc
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
SIZE = (4.6, 3.1)


class FigureError(Exception):
    pass


def spec_folder(run):
    folder = Path(run) / "spec"
    if not (folder / "values.csv").is_file():
        raise FigureError(f"no spec/values.csv under {run}")
    return folder


def bench_runs(spec, bench, corner):
    """Run folders of one bench at one corner, by their q_ratio (None where the bench has no q_ratio)."""
    found = {}
    for folder in sorted((spec / bench).glob(f"{corner}*")):
        if "sample" in folder.name or "temp" in folder.name:
            continue
        match = re.fullmatch(rf"{corner}(?:_q_ratio_([\d.]+))?", folder.name)
        if match:
            found[float(match.group(1)) if match.group(1) else None] = folder
    if not found:
        raise FigureError(f"no {bench} run at {corner} under {spec}")
    return found


def read_values(spec):
    values = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def read_table(path):
    codes, frequencies = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        code, frequency = line.split()
        codes.append(int(code))
        frequencies.append(float(frequency))
    if codes != list(range(16)):
        raise FigureError(f"{path} does not hold codes 0 to 15")
    return codes, frequencies


def figure_log(path, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", Path(path).read_text(), re.M)
    if not match:
        raise FigureError(f"no {name} in {path}")
    return float(match.group(1))


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def frequency_per_code(spec, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = bench_runs(spec, "model", corner)[None]
        codes, frequencies = read_table(folder / "periods.txt")
        axes.plot(codes, [f / 1e9 for f in frequencies], "o-", ms=3, color=COLOURS[corner], label=corner)
        log = folder / "command.log"
        code = figure_log(log, "code")
        axes.plot([code], [figure_log(log, "transistor_freq_ghz")], "x", ms=8, color=COLOURS[corner])
    axes.axhline(2.5, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("model, vctrl 0.6 V; x: transistors at the held code", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, target)


def swing(spec, target):
    values = read_values(spec)
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.38
    for offset, q_ratio in ((-width / 2, 1.0), (width / 2, 0.7)):
        heights = []
        for corner in CORNERS:
            key = ("swing", f"{corner} q_ratio={q_ratio}")
            if key not in values:
                raise FigureError(f"no swing row at {key[1]}")
            heights.append(values[key])
        axes.bar([index + offset for index in range(len(CORNERS))], heights, width,
                 label=f"{q_ratio:.0%} Q" if q_ratio < 1 else "full Q")
    axes.axhline(0.4, color="grey", lw=0.8, ls="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("smaller of codes 0 and 15 (V peak)")
    axes.set_title("differential tank swing, extracted core", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, target)


def supply_levels(log):
    levels = re.findall(r"^supply ([\d.]+) V: ([\d.Ee+-]+) Hz", Path(log).read_text(), re.M)
    if len(levels) != 5:
        raise FigureError(f"{log} does not hold five supply levels")
    return [float(volts) for volts, _ in levels], [float(hertz) for _, hertz in levels]


def frequency_against_supply(spec, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        runs = bench_runs(spec, "supply", corner)
        for q_ratio, style in ((1.0, "o-"), (0.7, "s--")):
            volts, hertz = supply_levels(runs[q_ratio] / "run.log")
            shift = [(value - hertz[0]) / 1e6 for value in hertz]
            axes.plot(volts, shift, style, ms=3, color=COLOURS[corner],
                      label=corner if q_ratio == 1.0 else None)
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("change from 1.08 V (MHz)")
    axes.set_title("held code, extracted core; dashed: 70% Q", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, target)


TERMS = (("phase_noise_dbc_hz", "total", "-"), ("leeson_dbc_hz", "Leeson", ":"),
         ("vreg_dbc_hz", "vreg noise", "--"), ("tail_dbc_hz", "tail noise", "-."))


def read_phase_noise(path):
    """Offsets and each term's level from the model bench's phase_noise.csv."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise FigureError(f"{path} is empty")
    missing = [name for name, _, _ in TERMS if name not in rows[0]]
    if missing:
        raise FigureError(f"{path} has no column " + ", ".join(missing))
    offsets = [float(row["offset_hz"]) for row in rows]
    return offsets, {name: [float(row[name]) for row in rows] for name, _, _ in TERMS}


def phase_noise(spec, target):
    figure, axes = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]), sharey=True)
    for corner in CORNERS:
        folder = bench_runs(spec, "model", corner)[None]
        offsets, levels = read_phase_noise(folder / "phase_noise.csv")
        axes[0].semilogx(offsets, levels["phase_noise_dbc_hz"], color=COLOURS[corner], label=corner)
        if corner == "tt":
            for name, label, style in TERMS:
                axes[1].semilogx(offsets, levels[name], style, color="black", label=label)
    for panel in axes:
        panel.axhline(-112, color="grey", lw=0.8, ls="--")
        panel.set_xlabel("offset (Hz)")
        panel.legend(fontsize=8)
    axes[0].set_ylabel("L (dBc/Hz)")
    axes[0].set_title("every term, model estimate", fontsize=9)
    axes[1].set_title("terms at tt, model estimate", fontsize=9)
    save(figure, target)


def main(run, out):
    spec = spec_folder(run)
    out = Path(out)
    frequency_per_code(spec, out / "frequency_per_code.png")
    swing(spec, out / "swing.png")
    frequency_against_supply(spec, out / "frequency_supply.png")
    phase_noise(spec, out / "phase_noise.png")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (FigureError, OSError, ValueError) as error:
        sys.exit(f"figures: {error}")
