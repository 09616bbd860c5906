import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sairamp import channel, transfer  # noqa: E402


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot of the channel bench's codes against the ideal transfer")
    parser.add_argument("log", help="run.log of the channel bench")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", default="channel, schematic")
    args = parser.parse_args(argv)
    try:
        transfer_plot(Path(args.log), Path(args.output), args.label)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
