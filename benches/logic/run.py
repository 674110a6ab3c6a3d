#!/usr/bin/env python3
"""Icarus benches of the search logic: search cases against the corner tables, and the reset test."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RTL_FILES = ("zt_sync.sv", "zt_count.sv", "zt_search.sv")

# 2.5 GHz / 8 over 32 cycles of 6.4 ns is 64 edges, so one count is 2.5 GHz / 64
HZ_PER_COUNT = 2.5e9 / 64

NO_START_NOTE = "today's behaviour: an oscillator that never starts ends on code 0 with done"


class BenchError(Exception):
    pass


def search_cases():
    cases = []

    for corner in CORNERS:
        for seed in range(1, 5):
            cases.append((f"{corner}_phase{seed}", corner, seed, {}))

    # 2.5 GHz outside the bank's range, on a code, and half a count either side of the threshold
    for seed in (1, 2):
        cases.append((f"all_fast_phase{seed}", "tt", seed, {"anchor_code": 15, "anchor_hz": 2.55e9}))
        cases.append((f"all_slow_phase{seed}", "tt", seed, {"anchor_code": 0, "anchor_hz": 2.45e9}))
    for seed in range(1, 5):
        cases.append((f"code7_on_target_phase{seed}", "tt", seed, {"anchor_code": 7, "anchor_hz": 2.5e9}))
    for seed in (1, 2):
        cases.append((f"code8_on_target_phase{seed}", "tt", seed, {"anchor_code": 8, "anchor_hz": 2.5e9}))
        cases.append((f"code8_under_63_phase{seed}", "tt", seed,
                      {"anchor_code": 8, "anchor_hz": 62.8 * HZ_PER_COUNT}))
        cases.append((f"code8_over_64_phase{seed}", "tt", seed,
                      {"anchor_code": 8, "anchor_hz": 64.3 * HZ_PER_COUNT}))

    cases.append(("late_start_30ns", "tt", 1, {"late_ns": 30}))
    cases.append(("late_start_80ns", "tt", 2, {"late_ns": 80}))
    cases.append(("reset_in_window", "tt", 1, {"event": "reset", "event_cycle": 120}))
    cases.append(("reset_in_read", "ss_hot", 2, {"event": "reset", "event_cycle": 166}))
    cases.append(("en_toggle_in_window", "tt", 3, {"event": "en_toggle", "event_cycle": 120}))
    cases.append(("en_toggle_in_read", "ff_cold", 4, {"event": "en_toggle", "event_cycle": 166}))
    cases.append(("no_start", "tt", 1, {"event": "no_start"}))
    return cases


def compile_bench(out, top, sources, defines=()):
    image = out / f"{top}{''.join('_' + d.lower() for d in defines)}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [f"-D{d}" for d in defines]
    command += [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, plusargs, log):
    command = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def field(words, key):
    return words[words.index(key) + 1]


def run_case(image, tables, out, case):
    name, corner, seed, extra = case
    plusargs = {"name": name, "table": tables / f"periods_{corner}.txt", "seed": seed, **extra}
    result = simulate(image, plusargs, out / "cases" / f"{name}.log")
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("result ")]
    if result.returncode != 0 or len(lines) != 1 or lines[0][1] != name:
        raise BenchError(f"case {name} gave no result (exit {result.returncode}):\n"
                         f"{result.stdout}{result.stderr}")
    words = lines[0]
    if words[2] == "timeout":
        raise BenchError(f"case {name} timed out: {' '.join(words[3:])}")

    verdict = field(words, "verdict")
    if verdict not in ("pass", "miss"):
        raise BenchError(f"case {name} has an unknown verdict: {' '.join(words)}")
    trials = " ".join(words[words.index("trials") + 1:words.index("verdict")])
    state = "done" if field(words, "done") == "1" else "not done"
    if field(words, "moved") == "1":
        state += ", moved after done"
    line = (f"{name:<24} {corner:<8} expect {field(words, 'allowed'):<10} got {field(words, 'code'):>2} "
            f"{state}  done at {field(words, 'done_ns')} ns  {verdict}  (trials {trials})")
    if extra.get("event") == "no_start":
        line += f"  [{NO_START_NOTE}]"
    print(line, flush=True)
    return verdict == "pass"


def run_reset(image, tables, out, label):
    result = simulate(image, {"table": tables / "periods_tt.txt", "seed": 7}, out / f"reset_{label}.log")
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "reset":
            for key, value in zip(words[1::2], words[2::2]):
                values[key] = value
    keys = ("first_edge_ns", "known_ns", "samples", "unknown", "unknown_before_edge",
            "div_edges_in_reset", "code", "done", "timeout")
    if result.returncode != 0 or any(key not in values for key in keys):
        raise BenchError(f"reset test ({label}) gave no result (exit {result.returncode}):\n"
                         f"{result.stdout}{result.stderr}")
    if values["timeout"] != "0":
        raise BenchError(f"reset test ({label}) timed out before done")
    if values["div_edges_in_reset"] != "0":
        raise BenchError(f"reset test ({label}) saw ck_div8 move during reset")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=ROOT / "tests" / "cases",
                        help="folder holding periods_<corner>.txt")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"))
    args = parser.parse_args()

    try:
        missing = [c for c in CORNERS if not (args.tables / f"periods_{c}.txt").is_file()]
        if missing:
            raise BenchError("missing period tables: "
                             + ", ".join(str(args.tables / f"periods_{c}.txt") for c in missing))
        tables = args.tables.resolve()
        out = args.out.resolve()
        (out / "cases").mkdir(parents=True, exist_ok=True)

        rtl = [args.rtl / name for name in RTL_FILES]
        common = [HERE / "search_rule.sv", HERE / "oscillator.sv"]
        search = compile_bench(out, "tb_search", common + [HERE / "tb_search.sv"] + rtl)
        reset = compile_bench(out, "tb_reset", common + [HERE / "tb_reset.sv"] + rtl)
        reset_declared = compile_bench(out, "tb_reset", common + [HERE / "tb_reset.sv"] + rtl,
                                       ("RESET_FROM_DECLARATION",))

        cases = search_cases()
        failures = sum(not run_case(search, tables, out, case) for case in cases)
        print(f"search cases: {len(cases) - failures} of {len(cases)} pass")

        values = run_reset(reset, tables, out, "edge")
        print(f"reset test: rst_n driven low at 0 ns, first ref_clk edge at {values['first_edge_ns']} ns, "
              f"outputs known from {values['known_ns']} ns, {values['unknown']} of {values['samples']} "
              f"samples unknown from 0 ns to the end ({values['unknown_before_edge']} before the first "
              f"edge), calibration ends on code {values['code']} with done {values['done']}")

        # not counted, shows what a reset level without a falling edge leaves in the simulator
        declared = run_reset(reset_declared, tables, out, "declared")
        print(f"reset test with rst_n low from its declaration (no falling edge), not counted: "
              f"outputs known from {declared['known_ns']} ns, {declared['unknown']} samples unknown "
              f"({declared['unknown_before_edge']} before the first ref_clk edge)")
    except BenchError as error:
        print(f"logic bench error: {error}", flush=True)
        return 1

    print(f"search_failures = {failures}")
    print(f"reset_unknown_outputs = {values['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
