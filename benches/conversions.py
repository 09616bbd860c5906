import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sairamp import channel, recovery, tester  # noqa: E402

TEST_LEVELS = ("low", "high")
CLOCK = 40e-9


def ns(seconds):
    """A time for a deck, in ns to the picosecond: four significant digits merged the 1 ns
    steps of the start and tsel pulses once times passed 10 us."""
    return f"{seconds * 1e9:.3f}n"


def read_text(path):
    return Path(path).read_text().replace("$ROOT", str(ROOT))


# COMPARATOR CLOCK EDGES
# ngspice's first step into a clock edge is a tenth of the step before it, often 0.75 ns, since the
# clock pulse does not announce the end of its rise. That step holds the comparator latch's whole
# regeneration, Newton's first iterates throw the latch's stacked nodes (tail, x1, x2) volts below
# ground, and the kit's PSP model, which has no voltage limiting, soon returns NaN. ngspice starts
# every shorter retry from that NaN solution, so the run stops with "timestep too small". A source
# with corners every 0.5 ns through each edge keeps those steps short while the comparator is
# clocked. It drives its own resistor and nothing else.
EDGE_CORNERS_PS = (0, 500, 1000, 1500, 2000, 20000, 20500, 21000)  # after each rising clock edge
CLOCKED_EDGES = (174, 432)  # first and last clock edge of the back ramp's window, counted from a start
COMPARATOR_EDGE_STOP = 12e-6  # the comparator deck's run
EDGE_FILES = {
    "benches/edges_channel.spice": (240e-9, 8720e-9, 19520e-9, 32600e-9, 48000e-9),
    "benches/edges_ovr.spice": (240e-9, 8040e-9, 25320e-9, 36920e-9),
    "benches/edges_test_mode.spice": (240e-9, 10480e-9),
    "benches/edges_power.spice": (240e-9,),
}
# The recovery deck holds start high, so its conversions follow each other at the trips, and each
# code moves the later ones. Its windows run from two clocks before the earliest end of each
# forward ramp to at least five clocks past the latest done over tt, slow, fast and the four
# crossings of doc/crossings.md (the recovery runs of commit d226bf2).
RECOVERY_EDGES = "benches/edges_recovery.spice"
RECOVERY_WINDOWS = ((7160e-9, 18320e-9), (28480e-9, 34360e-9), (40040e-9, 41720e-9), (47400e-9, 54280e-9),
                    (58920e-9, 61640e-9), (66280e-9, 74600e-9))


def clocked_windows(starts):
    """(from, to) in s of the clock edges that can clock the comparator in each conversion. A
    window ends at the next start at the latest, since the comparator is idle once done rises."""
    first, last = CLOCKED_EDGES
    ends = [*starts[1:], float("inf")]
    return [(start + first * CLOCK, min(start + last * CLOCK, end)) for start, end in zip(starts, ends)]


def edge_source(windows):
    """A source of time points at the corners after every clock edge inside the windows."""
    clock_ps = round(CLOCK * 1e12)
    corners = []
    for start, stop in windows:
        for edge in range(round(start * 1e12) // clock_ps, round(stop * 1e12) // clock_ps + 1):
            corners += [edge * clock_ps + offset for offset in EDGE_CORNERS_PS]
    corners = sorted(set(corner for corner in corners if corner > 0))
    lines = [f"vedges edge_points 0 pwl(0 0"]
    for index in range(0, len(corners), 12):
        lines.append("+ " + " ".join(f"{corner}p 0" for corner in corners[index:index + 12]))
    lines[-1] += ")"
    return "\n".join(["* Time points through the comparator's clock edges (benches/conversions.py edges)", *lines,
                      "redges edge_points 0 1k"]) + "\n"


def without_subcircuits(text, names):
    """text without the .subckt blocks of the given names."""
    kept, skipping = [], False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


def plain_deck(path, header, netlist):
    """A plain deck of benches/ as signoff runs it: its title, the corner's header and the cells'
    netlist, then its own lines with each .include read in place and every subcircuit that the
    netlist defines (the drawn core, for one) left out of the included files."""
    path = Path(path)
    lines = path.read_text().split("\n")
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    body = [lines[0], header, netlist]
    for line in lines[1:]:
        included = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if included:
            source = (path.parent / included[1]).resolve()
            if not source.is_file():
                raise SystemExit(f"{path}: included file {source} is missing")
            body += [f"* {line.strip()}", without_subcircuits(read_text(source), defined)]
        else:
            body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(body).rstrip("\n") + "\n"


def start_pulses(starts):
    points = ["0 0"]
    for start in starts:
        points += [f"{ns(start - 20e-9)} 0", f"{ns(start - 19e-9)} {{vdd}}", f"{ns(start + 20e-9)} {{vdd}}",
                   f"{ns(start + 21e-9)} 0"]
    return f"vstart_plan start_plan 0 pwl({' '.join(points)})"


def test_mode_deck(header, netlist):
    """Two test-mode conversions back to back, tsel low then high (benches/test_mode.sp)."""
    return plain_deck(ROOT / "benches/test_mode.sp", header, netlist)


# ANALOG AND LOGIC POWER
# The analog deck averages one conversion near full scale, from its start edge to done, so the
# comparator is clocked through a back ramp of about 250 clocks. The gate-level logic costs about
# 22 CPU-minutes for 30 clocks, so it keeps 30 clocks of the forward ramp. The logic's switching is
# the counter's, and the counter counts every clock from start to done (reset, forward and back ramp
# alike) and holds only between done and the next start, so those 30 clocks stand for the conversion.
LOGIC_WINDOW = (1.4e-6, 2.6e-6)
POWER_END_EDGE = 6 + 25 + 400 + 40  # the analog deck's latest end


def analog_power_deck(header, netlist):
    """The channel near full scale, its supply current averaged over one whole conversion
    (benches/power_analog.sp)."""
    return plain_deck(ROOT / "benches/power_analog.sp", header, netlist)


def logic_power_deck(header):
    """The synthesised logic at transistor level, with the same clock and start, over 30 clocks of counting."""
    start, stop = LOGIC_WINDOW
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    gates = ROOT / "build/logic/sairamp_logic_gates.spice"
    if not gates.is_file():
        raise SystemExit(f"{gates} is missing: run make gates")
    body = [
        "* sairamp logic as kit cells",
        header,
        f'.include "{stdcells}"',
        f'.include "{gates}"',
        "* The kit cells at transistor level stop with 'timestep too small' at clock edges unless every",
        "* node has a 1 TOhm shunt, about 1 pA a node against the logic's microamperes. With that shunt",
        "* alone they still stopped on rst_n between 1.0 and 2.2 us (with 10 fF on rst_n, with trap, with",
        "* a 100 GOhm shunt); gmin = 10 pS across each junction, about 12 pA each, lets the run finish.",
        ".options rshunt=1e12 gmin=1e-11",
        "* The same first Newton step into a clock edge that stops the comparator stopped this deck at",
        "* 1.24 us, 0.3 ns after the edge that starts the forward ramp, so every edge gets the time points.",
        edge_source([(0.0, stop)]).rstrip("\n"),
        "vvdd vdd 0 {vdd}",
        "* The clock source drives the logic's clock pins directly, so its charge is not counted.",
        "vclock clk 0 pulse(0 {vdd} 0 1n 1n 19n 40n)",
        "vrstn rstn_source 0 pwl(0 0 100n 0 101n {vdd})",
        "rrstn rstn_source rst_n 1k",
        start_pulses([6 * CLOCK]).replace("start_plan", "start_source"),
        "rstart start_source start 1k",
        "vtm tm 0 0",
        "vtsel tsel 0 0",
        "vcmp cmp 0 0",
        "xlogic vdd 0 clk rst_n start tm tsel cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr",
        "+ rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en test_level dis_in cmp_en valid sairamp_logic_gates",
        "* Each control drives the kit buffer that it drives in the channel.",
        "xload_rst rst_load rst_ctia vdd 0 sg13g2_buf_2",
        "xload_rst_fine rst_fine_load rst_fine vdd 0 sg13g2_buf_2",
        "xload_hold hold_load hold vdd 0 sg13g2_buf_2",
        "xload_hold_fine hold_fine_load hold_fine vdd 0 sg13g2_buf_2",
        *(f"xload_{name} {name}_load {name} vdd 0 sg13g2_buf_1"
          for name in ("bias_en", "bridge_in", "test_en", "test_level", "dis_in", "cmp_en")),
        *(f"cload_{name} {name} 0 5f" for name in [f"code{bit}" for bit in range(9)] + ["done", "ovr", "valid"]),
        f".tran 20n {ns(stop)}",
        ".save i(vvdd) v(vdd) v(rst_fine)",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran ramp_start when v(rst_fine)=0.6 fall=1",
        f"meas tran supply_current avg i(vvdd) from={ns(start)} to={ns(stop)}",
        f"meas tran supply_volts avg v(vdd) from={ns(start)} to={ns(stop)}",
        "let logic_uw = -supply_current * supply_volts * 1e6",
        'echo "logic_uw = $&logic_uw"',
        "let ramp_start_us = ramp_start * 1e6",
        'echo "logic_ramp_start_us = $&ramp_start_us"',
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def without_mismatch(header):
    """The same corner with the kit's plain model sections in place of its mismatch ones."""
    return re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", header)


# STEP CONTROL
# The header's own control (reltol 1e-4, trtol 1 as XSPICE sets it) is careful and slow. A run first
# takes the fast control; where ngspice stops it with a collapsed time step at a comparator clock
# edge, it runs again with the fast control at the header's charge tolerance, then with the header's
# control, then with 10 pS of gmin (name, option line, control line). A shorter maximum step with
# the fast control stopped at the same time point, so it is not tried.
#
# The fast control raises chgtol, the floor of the truncation-error test on each charge, from
# 10 fC to 100 fC. The small nodes of the latch and the gates then take their steps from the edge
# time points, the breakpoints and the 20 ns maximum step rather than from their own error test.
# The count is set by the charge on ctiain, which the solution conserves whatever the step. The
# slow test-mode deck of mismatch sample 1 took 173 s at 10 fC and 122 s at 100 fC with the same
# codes and crossings within 0.1 ns, and the analog power deck at tt read 55.04 uW and 54.99 uW,
# both ending after 421 clocks. At 1 pC the test-mode deck took 86 to 98 s, but the power deck's
# conversion ended after 420 clocks, so a code moved. The fast control stopped mismatch sample 4 at
# 10.08 us in the CI run of commit 334262d, where the careful control then took 13 minutes for the
# pair; the fast control at 10 fC finished it with the same codes and crossings.
FAST = ("fast", ".options reltol=2e-4 chgtol=1e-13", "set xtrtol=7")
FAST_FINE_CHARGE = ("fast, 10 fC charge tolerance", ".options reltol=2e-4", "set xtrtol=7")
CAREFUL = ("careful", "", "")
CAREFUL_GMIN = ("careful, 10 pS gmin", ".options gmin=1e-11", "")
ATTEMPTS = (FAST, FAST_FINE_CHARGE, CAREFUL, CAREFUL_GMIN)


def with_steps(deck_text, attempt):
    """The deck with one attempt's step control."""
    _, option, variable = attempt
    head, found, tail = deck_text.partition("\n.tran ")
    if not found:
        return deck_text
    deck_text = head + (f"\n{option}" if option else "") + found + tail
    if variable:
        deck_text = deck_text.replace("\nrun\n", f"\n{variable}\nrun\n", 1)
    return deck_text


def stopped_early(log):
    return re.search(r"(?i)timestep too small", log) is not None


def run_deck(deck_text, folder, name, wanted, optional=(), attempts=ATTEMPTS):
    """({name: value} of the figures that one deck printed, the runs it took); any failure ends the bench.

    A name in optional may be missing (nan), and so may the measures whose names start with it:
    a conversion that never crosses the threshold has no crossing time. Each earlier run's log is
    kept.
    """
    deck = folder / f"{name}.sp"
    for number, attempt in enumerate(attempts, 1):
        deck.write_text(with_steps(deck_text, attempt))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if not stopped_early(log) or number == len(attempts):
            break
        (folder / f"{name}.log").rename(folder / f"{name}.attempt{number}.log")
    judged = "\n".join(line for line in log.split("\n") if not any(word in line for word in optional))
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", judged):
        raise SystemExit(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    if failed := re.findall(r"(?mi)^\s*meas\w*\s+\w+\s+(\w+).*failed!", judged):
        raise SystemExit(f"{name}: the measure {failed[0]} found nothing; see {folder / (name + '.log')}")
    found = {}
    for word in wanted:
        match = re.search(rf"(?m)^{word} = ([0-9.eE+-]+)\s*$", log)
        if match:
            found[word] = float(match[1])
        elif any(word.startswith(prefix) for prefix in optional):
            found[word] = float("nan")
        else:
            raise SystemExit(f"{name}: no line '{word} = number'; see {folder / (name + '.log')}")
    return found, number


def simulate(deck_text, folder, name, first=0):
    """{level: (code, ovr flag, crossing time after code 0 in ns)} of a test-mode deck, its held
    output error, and the index in ATTEMPTS of the step control that finished it."""
    words = [f"{word}{index}" for index in range(len(TEST_LEVELS)) for word in ("code", "ovr", "crossing")]
    found, runs = run_deck(deck_text, folder, name, words + ["hold_error_mv"], optional=("crossing",),
                           attempts=ATTEMPTS[first:])
    results = {level: (round(found[f"code{index}"]), round(found[f"ovr{index}"]), found[f"crossing{index}"])
               for index, level in enumerate(TEST_LEVELS)}
    return results, found["hold_error_mv"], first + runs - 1


def write_codes(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level", "code"])
        for level, (code, _, _) in results.items():
            writer.writerow([level, code])


def write_edge_files():
    """The edge sources that the plain decks include."""
    for name, starts in EDGE_FILES.items():
        (ROOT / name).write_text(edge_source(clocked_windows(starts)))
    (ROOT / RECOVERY_EDGES).write_text(edge_source(RECOVERY_WINDOWS))
    (ROOT / "benches/edges_comparator.spice").write_text(edge_source([(0.0, COMPARATOR_EDGE_STOP)]))


def main(mode):
    if mode == "edges":
        write_edge_files()
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    limits = ROOT / "tester.toml"

    if mode == "power":
        analog, runs = run_deck(analog_power_deck(header, netlist), folder, "analog", ["analog_uw", "conversion_clocks"])
        print(f"analog_attempts = {runs}")
        # The gate-level deck starts with the careful control. It has no co-simulation, so its trtol is
        # 7 already, and its figure is the charge of the gates' edges, which a fast control with a
        # 100 fC charge tolerance put at 26.7 uW against 23.0 uW (tt, 2026-12-22).
        logic, runs = run_deck(logic_power_deck(header), folder, "logic", ["logic_uw", "logic_ramp_start_us"],
                               attempts=(CAREFUL, CAREFUL_GMIN))
        print(f"logic_attempts = {runs}")
        if not 1.2e-6 < logic["logic_ramp_start_us"] * 1e-6 < LOGIC_WINDOW[0]:
            raise SystemExit("the logic run did not reach the forward ramp before its window")
        if not 25 + 150 < analog["conversion_clocks"] < POWER_END_EDGE:
            raise SystemExit(f"the analog conversion took {analog['conversion_clocks']:.1f} clocks, not a back ramp's worth")
        print(f"analog_window_clocks = {analog['conversion_clocks']:.1f}")
        print("The analog figure averages the whole conversion from start to done. The logic figure averages "
              "30 clocks of the forward ramp, which stand for the conversion because the counter counts every clock "
              "from start to done, in reset and both ramps alike.")
        print(f"analog_uw = {analog['analog_uw']:.3f}")
        print(f"logic_uw = {logic['logic_uw']:.3f}")
        print(f"channel_uw = {analog['analog_uw'] + logic['logic_uw']:.3f}")
        return

    if mode == "channel":
        words = [word for index in range(1, channel.CONVERSIONS + 1)
                 for word in (f"current{index}_na", f"code{index}", f"ramp_ratio{index}")]
        _, runs = run_deck(plain_deck(ROOT / "benches/channel.sp", header, netlist), folder, "run", words)
        print(f"step_control = {runs}")
        if channel.main([str(folder / "run.log")]) != 0:
            raise SystemExit("the channel bench's figures could not be read")
        return

    if mode == "ovr":
        words = ["ctiain_max_v", "ctiain_min_v", *(f"{word}{index}" for index in range(4) for word in ("code", "ovr"))]
        found, runs = run_deck(plain_deck(ROOT / "benches/ovr.sp", header, netlist), folder, "run", words)
        print(f"step_control = {runs}")
        for word in words:
            print(f"{word} = {found[word]:.6g}")
        return

    if mode == "recovery":
        words = [f"{word}{index}{unit}" for index in range(1, recovery.CONVERSIONS + 1)
                 for word, unit in (("current", "_na"), ("code", ""), ("ovr", ""), ("gap", "_ns"))]
        _, runs = run_deck(plain_deck(ROOT / "benches/recovery.sp", header, netlist), folder, "run", words)
        print(f"step_control = {runs}")
        if recovery.main([str(folder / "run.log")]) != 0:
            raise SystemExit("the recovery bench's figures could not be read")
        return

    if mode == "tester":
        results, hold_error, control = simulate(test_mode_deck(header, netlist), folder, "test_mode")
        print(f"step_control = {control + 1}")
        print(f"hold_error_mv = {hold_error:.4f}")
        write_codes(results, folder / "codes.csv")
        for level, (code, _, crossing) in results.items():
            print(f"code_{level} = {code}")
            if crossing == crossing:
                print(f"crossing_{level}_ns = {crossing:.3f}")
        done = subprocess.run([sys.executable, "-m", "sairamp.tester", str(folder / "codes.csv"), "--limits", str(limits)],
                              cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, end="")
        if done.returncode not in (0, 1):
            raise SystemExit(f"the tester script failed: {done.stderr.strip()}")
        return

    # The sample and its mismatch-free pair are compared under one step control: where either deck
    # needs a more careful one, both run with it.
    control = 0
    while True:
        mismatched, _, control = simulate(test_mode_deck(header, netlist), folder, "sample", control)
        nominal, _, nominal_control = simulate(test_mode_deck(without_mismatch(header), netlist), folder, "nominal",
                                               control)
        if nominal_control == control:
            break
        control = nominal_control
    print(f"step_control = {control + 1}")
    settings = tester.read_limits(limits)
    sample_fit, _ = tester.evaluate({level: [code] for level, (code, _, _) in mismatched.items()}, settings)
    nominal_fit, _ = tester.evaluate({level: [code] for level, (code, _, _) in nominal.items()}, settings)
    for label, results in (("sample", mismatched), ("nominal", nominal)):
        for level, (code, _, crossing) in results.items():
            print(f"{label}_code_{level} = {code}")
            if crossing == crossing:
                print(f"{label}_crossing_{level}_ns = {crossing:.3f}")
    print(f"crossed = {int(all(flag == 0 for _, flag, _ in mismatched.values()))}")
    gain = abs(sample_fit["gain_counts_per_na"] / nominal_fit["gain_counts_per_na"] - 1) * 100
    print(f"gain_dev_pct = {gain:.4f}")
    print(f"offset_dev_counts = {abs(sample_fit['offset_counts'] - nominal_fit['offset_counts']):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("channel", "ovr", "recovery", "tester", "mc", "power", "edges"):
        raise SystemExit("usage: conversions.py channel|ovr|recovery|tester|mc|power|edges")
    main(sys.argv[1])
