import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sairamp import channel, model_blocks, transfer  # noqa: E402

LINEARITY_FIGURES = ("inl_counts", "noise_counts", "gain_counts_per_na", "gain_error_pct", "transfer_error_counts",
                     "noise_rms_crossing_counts")
NOISE_FIGURES = ("noise_bolometers_uv", "noise_bridge_bias_uv", "noise_references_uv", "noise_ota_uv",
                 "noise_comparator_uv", "noise_discharge_uv", "noise_switches_uv", "noise_reset_ktc_uv")


def read_figures(log, names):
    """{name: value} of the lines 'name = number' of a bench's log; each must be there once."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"{log}: no such log")
    try:
        return model_blocks.read_figures(log.read_text(errors="replace"), names)
    except model_blocks.BlockError as error:
        raise ValueError(f"{log}: {error}") from None


def read_inl(path):
    """codes and INL (counts) of a linearity bench's linearity.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        codes = np.array([int(row["code"]) for row in rows])
        inl = np.array([float(row["inl_counts"]) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a table of code and inl_counts ({error})") from None
    if codes.size < 3 or np.any(np.diff(codes) != 1) or not np.all(np.isfinite(inl)):
        raise ValueError(f"{path}: codes must follow each other and INL be finite")
    return codes, inl


def transfer_plot(log, output, label):
    """Codes of the channel bench against the ideal staircase."""
    values = channel.read_log(log)
    currents = np.linspace(-20, 520, 1081)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.step(currents, transfer.ideal_code(currents), where="post", color="0.6", label="ideal staircase")
    axes.plot(values["currents"], values["codes"], "o", color="C0", label=label)
    axes.set_xlabel("bridge current (nA)")
    axes.set_ylabel("code")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def run_folder(folder, bench, corner):
    return Path(folder) / corner / "spec" / bench / corner


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def linearity_record(folder, png, record, corners):
    """INL against code at each corner, and the table of the linearity bench's figures."""
    made_at = commit()  # before the plots below change the work tree
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    rows = []
    for corner in corners:
        run = run_folder(folder, "linearity", corner)
        codes, inl = read_inl(run / "linearity.csv")
        figures = read_figures(run / "command.log", LINEARITY_FIGURES)
        axes.plot(codes, inl, label=corner, linewidth=1)
        rows.append((corner, figures))
    axes.set_xlabel("code")
    axes.set_ylabel("INL (counts)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)

    lines = [
        "# Linearity of the model",
        "",
        f"Written by `make linearity` (`python3 -m sairamp.plots linearity`) from the linearity bench at commit "
        f"{made_at}, one `signoff sim` run at each corner. Every figure comes from the model, whose parameters "
        "come from block runs of the schematic blocks and the extracted core at the same corner. INL is taken "
        "from the model's transition levels against the straight line through the first and the last. The "
        "transfer error is the largest distance of a transition from the ideal staircase's, in counts, negative "
        "where a code is reached at a lower current than the ideal one, so that the code reads high. The "
        "temporal noise is the rms over 40 inputs of the code's spread over 200 seeded conversions each, "
        "quantization included.",
        "",
        "| corner | INL (counts) | temporal noise (counts rms) | crossing noise (counts rms) | gain (counts/nA) "
        "| gain error (%) | transfer error (counts) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, figures in rows:
        lines.append(f"| {corner} | {figures['inl_counts']:.3f} | {figures['noise_counts']:.3f} | "
                     f"{figures['noise_rms_crossing_counts']:.3f} | {figures['gain_counts_per_na']:.4f} | "
                     f"{figures['gain_error_pct']:.3f} | {figures['transfer_error_counts']:+.3f} |")
    lines += ["", f"![INL of the model against code]({Path(png).name})", ""]
    Path(record).write_text("\n".join(lines))


def noise_plot(folder, png, corners):
    """The model's noise contributors at the comparator input, one bar group per corner."""
    blocks = [name[len("noise_"):-len("_uv")] for name in NOISE_FIGURES]
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        figures = read_figures(run_folder(folder, "linearity", corner) / "command.log", NOISE_FIGURES)
        axes.bar(np.arange(len(blocks)) + index * width, [figures[name] for name in NOISE_FIGURES], width,
                 label=corner)
    axes.set_xticks(np.arange(len(blocks)) + 0.4 - width / 2)
    axes.set_xticklabels([block.replace("_", " ") for block in blocks], rotation=30, ha="right", fontsize=8)
    axes.set_ylabel("uV rms at the comparator")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots and the linearity record")
    commands = parser.add_subparsers(dest="command", required=True)
    transfer_command = commands.add_parser("transfer", help="the channel bench's codes against the ideal transfer")
    transfer_command.add_argument("log", help="run.log of the channel bench")
    transfer_command.add_argument("output", help="PNG file to write")
    transfer_command.add_argument("--label", default="channel, extracted core")
    linearity_command = commands.add_parser("linearity", help="INL plot, noise plot and record of the linearity runs")
    linearity_command.add_argument("folder", help="folder with one signoff sim output folder for each corner")
    linearity_command.add_argument("png")
    linearity_command.add_argument("record")
    linearity_command.add_argument("corners", nargs="+")
    linearity_command.add_argument("--noise-png", default=None)
    args = parser.parse_args(argv)
    try:
        if args.command == "transfer":
            transfer_plot(Path(args.log), Path(args.output), args.label)
        else:
            linearity_record(args.folder, args.png, args.record, args.corners)
            if args.noise_png:
                noise_plot(args.folder, args.noise_png, args.corners)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
