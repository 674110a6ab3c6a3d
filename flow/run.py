import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "zt_search"
PLATFORM = "ihp-sg13g2"
SUPPLY_V = 1.2
REF_CLK_NS = 6.4
CK_DIV8_NS = 2.42


class FlowError(Exception):
    pass


def parse_worst_slack(text):
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in found:
            raise FlowError(f"worst {kind} slack reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {value}") from None
    if set(found) != {"max", "min"}:
        raise FlowError("worst setup or hold slack missing")
    return found["max"], found["min"]


def corner_slack(text):
    return min(parse_worst_slack(text))


def base_name(name):
    return re.sub(r"\$_\w+$", "", name)


def parse_paths(text):
    paths = []
    blocks = re.split(r"^Startpoint: ", text, flags=re.M)[1:]
    for block in blocks:
        start = re.match(r"(\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        bound = re.search(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+max_delay\s*$", block, re.M)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not (start and end and slack):
            raise FlowError("path report without start, end or slack")
        paths.append({
            "start": base_name(start.group(1)),
            "end": base_name(end.group(1)),
            "bound": float(bound.group(1)) if bound else None,
            "slack": float(slack.group(1)),
        })
    return paths


def split_sections(text, marker):
    sections = {}
    parts = re.split(rf"^{marker} (\w+)\s*$", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        sections[name] = body
    return sections


def count_bits_read(width, target):
    # Synthesis keeps only the count_read bits that x >= target reads, which
    # are those from the target's lowest set bit upwards.
    if not 0 < target < 2 ** width:
        raise FlowError(f"target {target} out of range for {width} bits")
    low = (target & -target).bit_length() - 1
    return list(range(low, width))


def expected_crossings(rtl_text):
    width = re.search(r"zt_count\s*#\s*\(\s*\.WIDTH\s*\(\s*(\d+)\s*\)", rtl_text)
    target = re.search(r"localparam\s+int\s+TARGET_COUNT\s*=\s*(\d+)\s*;", rtl_text)
    if not (width and target):
        raise FlowError("count width or target not found in the RTL")
    bits = count_bits_read(int(width.group(1)), int(target.group(1)))
    return {
        "window": ({("gate", "counter.sync_gate.meta"),
                    ("clear", "counter.sync_clear.meta")}, CK_DIV8_NS),
        "count": ({(f"counter.count[{bit}]", f"count_read[{bit}]") for bit in bits},
                  REF_CLK_NS),
        "reset": ({("rst_n", "sync_rst_div.meta"), ("rst_n", "sync_rst_div.q")},
                  CK_DIV8_NS),
    }


def check_crossings(text, expected):
    sections = split_sections(text, "crossing")
    found = 0
    for name, (pairs, bound) in expected.items():
        if name not in sections:
            raise FlowError(f"no {name} crossing report")
        paths = parse_paths(sections[name])
        seen = {(path["start"], path["end"]) for path in paths}
        if len(paths) != len(pairs) or seen != pairs:
            raise FlowError(f"{name} crossing: found {sorted(seen)}, expected {sorted(pairs)}")
        for path in paths:
            if path["bound"] is None or abs(path["bound"] - bound) > 1e-3:
                raise FlowError(f"{name} crossing {path['start']} -> {path['end']} "
                                f"is not bound by a {bound} ns max_delay")
        found += len(paths)
    return found


def parse_power_total(text):
    rows = re.findall(r"^Total((?:\s+\S+){4})", text, re.M)
    if len(rows) != 1:
        raise FlowError("power report has no single Total row")
    try:
        return float(rows[0].split()[3])
    except ValueError:
        raise FlowError(f"power total is not a number: {rows[0].strip()}") from None


def logic_current_ua(text):
    return parse_power_total(text) / SUPPLY_V * 1e6


def parse_route_violations(metrics, drc_report):
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route violation count is not a count: {count}")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations, the report lists {listed}")
    return count


def run_logged(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def readback(out, results, mode, lib):
    env = dict(os.environ,
               READBACK_MODE=mode,
               READBACK_LIB=str(lib),
               READBACK_ODB=str(results / "6_final.odb"),
               READBACK_SPEF=str(results / "6_final.spef"),
               READBACK_SDC=str(FLOW / "constraint.sdc"))
    log = out / f"readback_{mode}_{lib.stem}.log"
    text = run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                       str(FLOW / "readback.tcl")], log, env)
    problems = re.findall(r"^(?:.*\[(?:WARNING STA|ERROR)|Error).*$", text, re.M)
    if problems:
        raise FlowError(f"{log}: {problems[0]}")
    if not re.search(r"^readback done\s*$", text, re.M):
        raise FlowError(f"{log} did not run to its end")
    return text


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = out / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    lib_dir = flow_home / "platforms" / PLATFORM / "lib"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # stock flow
    run_logged(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}", "NUM_CORES=2", "finish"], out / "make.log")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"flow wrote no {name}")

    route_violations = parse_route_violations(
        json.loads((logs / "5_2_route.json").read_text()),
        (reports / "5_route_drc.rpt").read_text())

    # one corner at a time
    expected = expected_crossings((ROOT / "rtl" / "zt_search.sv").read_text())
    slack = {}
    for corner, lib in (("slow", "sg13g2_stdcell_slow_1p08V_125C"),
                        ("fast", "sg13g2_stdcell_fast_1p32V_m40C")):
        text = readback(out, results, "timing", lib_dir / f"{lib}.lib")
        slack[corner] = corner_slack(text)
        crossings = check_crossings(text, expected)

    # typical power at the real clock rates
    text = readback(out, results, "power", lib_dir / "sg13g2_stdcell_typ_1p20V_25C.lib")
    current_ua = logic_current_ua(text)

    final = json.loads((logs / "6_report.json").read_text())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = (f"die_area_um2 = {final['finish__design__die__area']}\n"
               f"cells = {final['finish__design__instance__count__stdcell']}\n"
               f"crossing_paths = {crossings}\n"
               f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}\n")
    (out / "summary.txt").write_text(summary)

    print(f"route_violations = {route_violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"logic_current_ua = {current_ua:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
