"""khutap logic bench."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"


def sources():
    rtl = ROOT / "rtl"
    pkg = rtl / "khutap_pkg.sv"
    return [pkg] + sorted(p for p in rtl.glob("*.sv") if p != pkg)


def reset_test(work):
    """unknown_outputs, or None when the test could not run."""
    vvp = work / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp),
                            *map(str, sources()), str(TB / "reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        print(build.stdout + build.stderr, file=sys.stderr)
        return None
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    print(run.stdout, end="", file=sys.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if not found:
        return None
    count = int(found.group(1))
    # a failing test ends on $fatal; a passing one must exit 0 with a zero count
    if (count == 0) != (run.returncode == 0):
        return None
    return count


# the straps test_strap.py expects
STRAPS = {"STRAP": 1, "STRAP_BAND": 2, "STRAP_TRIM": 0x16b}


def cases(work, only):
    """Case verdicts, or None when the cocotb runs could not be read."""
    results = work / "logic_cases.json"
    results.unlink(missing_ok=True)
    env = {"LOGIC_RESULTS": str(results)}
    # the runner hands the simulator its own sys.path
    sys.path[:0] = [str(ROOT), str(TB)]
    tests = failures = 0
    for module, build, straps in (("test_logic", "sim", {}), ("test_strap", "sim_strap", STRAPS)):
        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel="khutap_ctl", build_dir=work / build,
                     always=True, timescale=("1ns", "1ps"), build_args=["-g2012"],
                     parameters=straps, log_file=work / f"{build}.log")
        xml = runner.test(hdl_toplevel="khutap_ctl", test_module=module, build_dir=work / build,
                          test_dir=work, extra_env=env, results_xml=f"{module}.xml",
                          testcase=only or None,
                          log_file=work / f"{module}.log")
        # the runner returns normally on a failed test: read its result file
        ran, failed = get_results(Path(xml))
        tests, failures = tests + ran, failures + failed
    if not results.exists():
        return None
    done = json.loads(results.read_text())
    missed = sum(not c["pass"] for c in done.values())
    if tests == 0 or len(done) != tests or missed != failures:
        print(f"logic bench: {tests} tests, {len(done)} cases recorded, {failures} failed tests, "
              f"{missed} failed cases", file=sys.stderr)
        return None
    return done


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build/work/logic"))
    parser.add_argument("--case", action="append", default=[], help="run only these cases")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    unknown = reset_test(work)
    done = cases(work, args.case)
    if unknown is None or done is None:
        print("logic bench could not run", file=sys.stderr)
        return 1

    for name, case in done.items():
        text = " ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                        for k, v in case.items() if k != "pass")
        print(f"case {name} {'pass' if case['pass'] else 'FAIL'} {text}")
    figures = {"failures": sum(not c["pass"] for c in done.values()), "unknown_outputs": unknown}
    if not args.case:
        beyond = [done.get(n) for n in ("trim_400_25", "trim_400_75")]
        figures["trim_fail_flagged"] = int(all(c and c["trim_fail"] == 1 for c in beyond))
        two = done.get("two_period_start")
        figures["false_lock_rejected"] = int(bool(two and two["pass"]))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
