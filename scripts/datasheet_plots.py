#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sram.limits.toml"
CODES = [f"{code:03b}" for code in range(8)]
BLOCKS = [
    ("energy_control_pj", "Control buffers"),
    ("energy_rows_pj", "Decoder, underdrive, replica"),
    ("energy_array_pj", "Array and replica column"),
    ("energy_bits_pj", "Bit slices"),
]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    pass


# READING
def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}")


def figure(path, name):
    """Last value printed as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})(?![\w.])", read_text(path), re.M)
    if not found:
        raise PlotError(f"{path}: no value of {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {found[-1]}")
    return value


def corners():
    try:
        with open(LIMITS, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: {error}")
    if not table.get("corner"):
        raise PlotError(f"{LIMITS}: no corners")
    return {corner["name"]: corner for corner in table["corner"]}


def bench_folder(run, bench):
    folder = run / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    return folder


def sample_points(folder, pattern):
    """Group the sample folders of one bench by the fields of pattern, less the sample number."""
    points = {}
    for entry in sorted(folder.iterdir()):
        match = re.fullmatch(pattern, entry.name)
        if not match:
            raise PlotError(f"{entry}: folder name not understood")
        fields = match.groupdict()
        sample = int(fields.pop("sample"))
        points.setdefault(tuple(fields.values()), {})[sample] = entry
    if not points:
        raise PlotError(f"{folder}: no runs")
    counts = {len(samples) for samples in points.values()}
    if len(counts) != 1:
        raise PlotError(f"{folder}: points have different sample counts {sorted(counts)}")
    return points, counts.pop()


def sweep_name(sweeps, part):
    text = read_text(sweeps / part / "run.txt").strip()
    if not text:
        raise PlotError(f"{sweeps / part / 'run.txt'}: empty")
    return text


# PLOTS
def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None, "Description": "made by scripts/datasheet_plots.py"})
    plt.close(fig)
    print(f"wrote {path}")


def wordline_plot(run, name, out, corner_table):
    levels = {}
    for corner in corner_table:
        log = bench_folder(run, "underdrive") / corner / "run.log"
        levels[corner] = [figure(log, f"wl_ratio_{code}") for code in CODES]

    fig, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(0.79, 0.82, color="0.9", label="code 011 band, 0.79 to 0.82")
    for corner, values in levels.items():
        axes.plot(range(8), values, marker="o", label=corner)
    axes.set_xticks(range(8), CODES)
    axes.set_xlabel("code[2:0]")
    axes.set_ylabel("wordline level / VDD")
    axes.set_title(f"Read wordline level against code, underdrive bench\n{name}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_wordline.png")

    print("wordline level over VDD (underdrive)")
    print("corner   " + " ".join(CODES))
    for corner, values in levels.items():
        print(f"{corner:8} " + " ".join(f"{value:.3f}" for value in values))
    return levels


def supply_plot(sweeps, out, corner_table):
    spec = sweeps / "supply" / "spec"
    name = sweep_name(sweeps, "supply")
    pattern = r"(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)"
    snm_points, snm_samples = sample_points(bench_folder(spec, "read_snm"), pattern)
    margin_points, margin_samples = sample_points(bench_folder(spec, "write_margin"), pattern)

    snm = {}
    margin = {}
    gains = {}
    for (corner, temp, vdd), samples in snm_points.items():
        values = [figure(path / "post.log", "snm_mv") for path in samples.values()]
        snm.setdefault((corner, temp), []).append((float(vdd), min(values)))
        gain = statistics.fmean(figure(path / "post.log", "gain_mv") for path in samples.values())
        gains.setdefault((corner, temp), []).append((float(vdd), gain))
    for (corner, temp, vdd), samples in margin_points.items():
        values = [figure(path / "run.log", "margin_mv") for path in samples.values()]
        margin.setdefault((corner, temp), []).append((float(vdd), min(values)))
    for curves in (snm, margin):
        for key, points in curves.items():
            if len(points) < 2:
                raise PlotError(f"{spec}: {' '.join(key)} has fewer than two supplies")
            points.sort()

    colours = {corner: f"C{index}" for index, corner in enumerate(corner_table)}
    unknown = {corner for corner, _ in snm | margin} - set(colours)
    if unknown:
        raise PlotError(f"{spec}: corners {sorted(unknown)} are not in {LIMITS.name}")
    fig, (snm_axes, margin_axes) = plt.subplots(1, 2, figsize=SIZE)
    panels = (
        (snm_axes, snm, "read SNM, code 011", 90),
        (margin_axes, margin, "write margin", 120),
    )
    print("worst over samples against supply (mV)")
    for axes, curves, title, limit in panels:
        for (corner, temp), points in sorted(curves.items()):
            style = "-" if temp.startswith("-") else "--"
            axes.plot([vdd for vdd, _ in points], [value for _, value in points], style, marker="o",
                      color=colours[corner], label=f"{corner}, {temp} C")
            print(f"{title}, {corner}, {temp} C: " + ", ".join(f"{vdd} V {value:.0f}" for vdd, value in points))
        axes.axhline(limit, color="C3", linewidth=0.8, linestyle=":", label=f"limit, {limit} mV")
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("VDD (V)")
        axes.set_ylim(bottom=0)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6, loc="lower right")
    snm_axes.set_ylabel("worst of the samples (mV)")
    print("mean SNM gain of code 011 over 000 against supply (mV)")
    for (corner, temp), points in sorted(gains.items()):
        print(f"{corner}, {temp} C: " + ", ".join(f"{vdd} V {value:.1f}" for vdd, value in sorted(points)))
    samples = snm_samples if snm_samples == margin_samples else f"{snm_samples} and {margin_samples}"
    fig.suptitle(f"Read SNM and write margin against supply, worst of {samples} samples\n{name}", fontsize=9)
    save(fig, out / "datasheet_margins.png")


def access_plot(run, name, out, corner_table):
    folder = bench_folder(run, "slice_read")
    groups = {"corner supply and temperature": "{corner}"}
    groups.update({f"1.4 V, {temp} C": "{corner}_temp_" + temp + "_vdd_1.4" for temp in ("-20", "85")})
    values = {
        label: [figure(folder / form.format(corner=corner) / "run.log", "access_ns") for corner in corner_table]
        for label, form in groups.items()
    }

    fig, axes = plt.subplots(figsize=SIZE)
    width = 0.8 / len(values)
    for index, (label, column) in enumerate(values.items()):
        offset = (index - (len(values) - 1) / 2) * width
        axes.bar([position + offset for position in range(len(corner_table))], column, width, label=label)
    axes.axhline(6, color="C3", linewidth=0.8, linestyle=":", label="limit, 6 ns")
    axes.set_xticks(range(len(corner_table)), list(corner_table))
    axes.set_ylabel("read access, E0 to q (ns)")
    axes.set_title(f"Read access by corner, slice_read, extracted slice, code 011\n{name}", fontsize=10)
    axes.grid(axis="y", alpha=0.3)
    axes.set_ylim(0, 8)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    save(fig, out / "datasheet_access.png")

    print("read access (ns)")
    for label, column in values.items():
        print(f"{label}: " + ", ".join(f"{corner} {value:.2f}" for corner, value in zip(corner_table, column)))


def energy_plot(run, name, out):
    log = bench_folder(run, "read_energy") / "tt" / "run.log"
    blocks = [(label, figure(log, key)) for key, label in BLOCKS]
    total = figure(log, "energy_pj")
    total_000 = figure(log, "energy_000_pj")

    # The block supplies must account for the total, or a supply has been left out of the deck.
    if abs(sum(value for _, value in blocks) - total) > 0.01 * total:
        raise PlotError(f"{log}: blocks add up to {sum(value for _, value in blocks):.3f} pJ, not {total:.3f} pJ")

    labels = [label for label, _ in blocks] + ["Total, code 011", "Total, code 000"]
    values = [value for _, value in blocks] + [total, total_000]
    fig, axes = plt.subplots(figsize=SIZE)
    bars = axes.barh(labels, values, color=["C0"] * len(blocks) + ["C1", "C2"])
    axes.bar_label(bars, fmt="%.2f pJ", fontsize=8, padding=2)
    axes.axvline(3, color="C3", linewidth=0.8, linestyle=":", label="limit on the total, 3 pJ")
    axes.invert_yaxis()
    axes.set_xlim(0, max(values) * 1.2)
    axes.set_xlabel("energy a read (pJ)")
    axes.set_title(f"Read energy by block, read_energy, tt, 1.8 V, 27 C\n{name}", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    save(fig, out / "datasheet_energy.png")

    print("read energy (pJ): " + ", ".join(f"{label} {value:.2f}" for label, value in zip(labels, values)))


def code_plot(sweeps, out, corner_table):
    spec = sweeps / "codes" / "spec"
    name = sweep_name(sweeps, "codes")
    pattern = (
        r"(?P<corner>\w+?)_code0_(?P<code0>[01])(?:\.0)?_code1_(?P<code1>[01])(?:\.0)?_code2_(?P<code2>[01])(?:\.0)?"
        r"_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)"
    )
    points, sample_count = sample_points(bench_folder(spec, "read_snm"), pattern)

    table = {}
    for (corner, code0, code1, code2, temp, vdd), samples in points.items():
        values = [figure(path / "post.log", "snm_mv") for path in samples.values()]
        table.setdefault((corner, temp, vdd), {})[code2 + code1 + code0] = values
    for key, by_code in table.items():
        missing = [code for code in CODES if code not in by_code]
        if missing:
            raise PlotError(f"{spec}: {' '.join(key)} has no run at code {', '.join(missing)}")

    fig, axes = plt.subplots(figsize=SIZE)
    print(f"read SNM against code (mV, {sample_count} samples)")
    for (corner, temp, vdd), by_code in sorted(table.items()):
        means = [statistics.fmean(by_code[code]) for code in CODES]
        worst = [min(by_code[code]) for code in CODES]
        if corner not in corner_table:
            raise PlotError(f"{spec}: corner {corner} is not in {LIMITS.name}")
        colour = f"C{list(corner_table).index(corner)}"
        style = "-" if temp.startswith("-") else "--"
        axes.plot(range(8), means, style, marker="o", color=colour, label=f"{corner}, {temp} C")
        print(f"{corner} {temp} C {vdd} V")
        for code, mean, low in zip(CODES, means, worst):
            print(f"  {code}: mean {mean:.1f}, worst {low:.1f}, mean gain over 000 {mean - means[0]:.1f}")
    axes.set_xticks(range(8), CODES)
    axes.set_xlabel("code[2:0]")
    axes.set_ylabel("mean read SNM (mV)")
    axes.set_title(f"Read SNM against code, read_snm, mean of {sample_count} samples, 1.4 V\n{name}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, out / "datasheet_snm_code.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder")
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run (one folder a bench)")
    parser.add_argument("--name", help="the run as the plot titles name it (default: the folder's name)")
    parser.add_argument("--sweeps", type=Path, required=True, help="folder of make datasheet-sweeps")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    name = args.name or args.run.resolve().name

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        corner_table = corners()
        wordline_plot(args.run, name, args.out, corner_table)
        supply_plot(args.sweeps, args.out, corner_table)
        access_plot(args.run, name, args.out, corner_table)
        energy_plot(args.run, name, args.out)
        code_plot(args.sweeps, args.out, corner_table)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
