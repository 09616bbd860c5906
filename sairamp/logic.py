import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/sairamp_counter.sv", "rtl/sairamp_sequencer.sv", "rtl/sairamp_logic.sv")

# Each testbench with the figures that it must print. conversions and checks guard against a bench
# that passes because it ran nothing.
BENCHES = {
    "sairamp_logic_tb": ("conversions", "checks", "failures"),
    "sairamp_logic_reset_tb": ("unknown_outputs",),
}
MUST_BE_POSITIVE = ("conversions", "checks")


class BenchError(Exception):
    pass


def read_count(log, name):
    """The whole number on the one line 'name = N' of a testbench log."""
    lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=.*$", log)
    if not lines:
        raise BenchError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines '{name} = ...'")
    match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unreadable line {lines[0].strip()!r}")
    return int(match[1])


def read_counts(log, names):
    counts = {name: read_count(log, name) for name in names}
    for name in MUST_BE_POSITIVE:
        if counts.get(name) == 0:
            raise BenchError(f"{name} = 0: the bench ran nothing")
    return counts


def unsupported(messages):
    """True when Icarus says "sorry" about a file of the project. The kit's cell models draw it for
    specify paths, which -gno-specify drops anyway."""
    for line in messages.splitlines():
        if "sorry:" in line and (ROOT / line.split(":", 1)[0].strip()).resolve().is_relative_to(ROOT):
            return True
    return False


def run_bench(bench, folder, design):
    """Compiles one testbench with the design in Icarus and runs it; its log goes to folder."""
    image = folder / f"{bench}.vvp"
    # -gno-specify lets the kit's cell models stand in for the RTL (a functional run of the gates).
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), f"tb/{bench}.sv", *design],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file() or unsupported(compiled.stderr):
        raise BenchError(f"iverilog failed on {bench}; see {folder / (bench + '.compile.log')}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{bench}.log").write_text(log)
    if ran.returncode != 0 or "$finish called" not in log:
        raise BenchError(f"{bench} did not finish; see {folder / (bench + '.log')}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic testbench and reset test in Icarus.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--design", nargs="+", default=list(RTL),
                        help="Verilog of the logic, relative to the project (default: the RTL)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for bench, names in BENCHES.items():
            log = run_bench(bench, folder, args.design)
            try:
                figures.update(read_counts(log, names))
            except BenchError as error:
                raise BenchError(f"{bench}: {error}; see {folder / (bench + '.log')}") from None
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
