import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sairamp import tester  # noqa: E402

TEST_LEVELS = ("low", "high")
CLOCK = 40e-9
# Start edges in clocks. The second leaves room for the low level's code at 15 % above the typical
# gain plus 8 clocks, and the run ends as long after it for the high level.
START_EDGES = (6, 262)
END_EDGE = 662


def read_text(path):
    return Path(path).read_text().replace("$ROOT", str(ROOT))


def test_mode_deck(header, netlist):
    """Two test-mode conversions back to back, tsel low then high, on the bench rig."""
    starts = [edge * CLOCK for edge in START_EDGES]
    start_points = ["0 0"]
    for start in starts:
        start_points += [f"{start - 20e-9:.4g} 0", f"{start - 19e-9:.4g} {{vdd}}", f"{start + 20e-9:.4g} {{vdd}}",
                         f"{start + 21e-9:.4g} 0"]
    tsel_edge = starts[1] + 100e-9
    body = [
        "* sairamp test-mode conversions",
        header,
        netlist,
        read_text(ROOT / "spice/sairamp_channel.spice"),
        read_text(ROOT / "spice/sairamp_core.spice"),
        read_text(ROOT / "spice/sairamp_logic_cosim.spice"),
        ".param ract0=300k tcr=0.04",
        read_text(ROOT / "benches/rig.spice"),
        "xlogic vdd 0 clk rst_n start tm tsel cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr",
        "+ rst_ctia hold bias_en bridge_in test_en dis_in sairamp_logic_cosim",
        "vtm tm_source 0 {vdd}",
        "rtm tm_source tm 1k",
        f"vtsel tsel_source 0 pwl(0 0 {tsel_edge:.4g} 0 {tsel_edge + 1e-9:.4g} {{vdd}})",
        "rtsel tsel_source tsel 1k",
        "vbalance balance 0 pwl(0 {vdd} 700n {vdd} 701n 0)",
        "vdtscene dtscene 0 0",
        f"vstart_plan start_plan 0 pwl({' '.join(start_points)})",
        f".tran 20n {END_EDGE * CLOCK:.4g}",
        ".save v(done) v(ovr) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)",
        "+ v(ctiaout) v(xchannel.vth)",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran vhigh max v(done)",
    ]
    for index, start in enumerate(starts):
        ramp_start = start + (25 + 150) * CLOCK
        body += [
            f"meas tran done_at{index} when v(done)=0.5*vhigh rise=1 td={start:.4g}",
            f"meas tran crossing_at{index} when v(ctiaout)=v(xchannel.vth) rise=1 td={ramp_start + 0.5 * CLOCK:.4g}",
            f"let crossing = (crossing_at{index} - {start + 25 * CLOCK:.4g}) * 1e9",
            f"let read_at = done_at{index} + 100n",
            "let code = 0",
            "let weight = 1",
            "foreach bit 0 1 2 3 4 5 6 7 8",
            "  meas tran level find v(code$bit) at=$&read_at",
            "  let code = code + weight * (level gt (0.5 * vhigh))",
            "  let weight = weight * 2",
            "end",
            "meas tran overrange find v(ovr) at=$&read_at",
            "let flag = overrange gt (0.5 * vhigh)",
            f'echo "code{index} = $&code"',
            f'echo "ovr{index} = $&flag"',
            f'echo "crossing{index} = $&crossing"',
        ]
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def without_mismatch(header):
    """The same corner with the kit's plain model sections in place of its mismatch ones."""
    return re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", header)


def simulate(deck_text, folder, name):
    """{level: (code, ovr flag, crossing time after code 0 in ns)} of one deck."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise SystemExit(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    results = {}
    for index, level in enumerate(TEST_LEVELS):
        found = [re.search(rf"(?m)^{word}{index} = ([0-9.eE+-]+)\s*$", log) for word in ("code", "ovr", "crossing")]
        if not all(found) or re.search(rf"(?mi)(done_at|crossing_at){index}.*failed", log):
            raise SystemExit(f"{name}: conversion {index} gave no code; see {folder / (name + '.log')}")
        results[level] = (round(float(found[0][1])), round(float(found[1][1])), float(found[2][1]))
    return results


def write_codes(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level", "code"])
        for level, (code, _, _) in results.items():
            writer.writerow([level, code])


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    limits = ROOT / "tester.toml"

    if mode == "tester":
        results = simulate(test_mode_deck(header, netlist), folder, "test_mode")
        write_codes(results, folder / "codes.csv")
        for level, (code, _, crossing) in results.items():
            print(f"code_{level} = {code}")
            print(f"crossing_{level}_ns = {crossing:.3f}")
        done = subprocess.run([sys.executable, "-m", "sairamp.tester", str(folder / "codes.csv"), "--limits", str(limits)],
                              cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, end="")
        if done.returncode not in (0, 1):
            raise SystemExit(f"the tester script failed: {done.stderr.strip()}")
        return

    mismatched = simulate(test_mode_deck(header, netlist), folder, "sample")
    nominal = simulate(test_mode_deck(without_mismatch(header), netlist), folder, "nominal")
    settings = tester.read_limits(limits)
    sample_fit, _ = tester.evaluate({level: code for level, (code, _, _) in mismatched.items()}, settings)
    nominal_fit, _ = tester.evaluate({level: code for level, (code, _, _) in nominal.items()}, settings)
    for label, results in (("sample", mismatched), ("nominal", nominal)):
        for level, (code, _, crossing) in results.items():
            print(f"{label}_code_{level} = {code}")
            print(f"{label}_crossing_{level}_ns = {crossing:.3f}")
    print(f"crossed = {int(all(flag == 0 for _, flag, _ in mismatched.values()))}")
    gain = abs(sample_fit["gain_counts_per_na"] / nominal_fit["gain_counts_per_na"] - 1) * 100
    print(f"gain_dev_pct = {gain:.4f}")
    print(f"offset_dev_counts = {abs(sample_fit['offset_counts'] - nominal_fit['offset_counts']):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("tester", "mc"):
        raise SystemExit("usage: conversions.py tester|mc")
    main(sys.argv[1])
