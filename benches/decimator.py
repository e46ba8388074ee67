"""sinc3 logic bench: the cocotb bench and the reset test, both in Icarus, as two figures."""

import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sinc3.sv"
BENCH = ROOT / "tests" / "decimator"
TESTS = ["zeros", "ones", "half", "sine", "reset_midstream"]
SEED = 1


class BenchError(Exception):
    pass


def cocotb_failures(work):
    """Failed checks over every cocotb test, each of which must have reported."""
    build = work / "cocotb"
    checks_file = work / "checks.jsonl"
    results = work / "results.xml"
    checks_file.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    sys.path[:0] = [str(ROOT), str(BENCH)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="sinc3", build_dir=build, timescale=("1ns", "1fs"),
                     always=True, log_file=work / "cocotb_build.log")
        runner.test(test_module="sinc3_bench", hdl_toplevel="sinc3", build_dir=build, test_dir=build,
                    seed=SEED, results_xml=str(results), log_file=work / "cocotb.log",
                    extra_env={"DECIMATOR_CHECKS": str(checks_file), "COCOTB_ANSI_OUTPUT": "0"})
    except (Exception, SystemExit) as error:
        raise BenchError(f"cocotb simulation did not run ({error}), see {work}") from error

    if not results.exists():
        raise BenchError(f"cocotb wrote no results, see {work / 'cocotb.log'}")
    ran = [case.get("name") for case in ElementTree.parse(results).iter("testcase")]
    if sorted(ran) != sorted(TESTS):
        raise BenchError(f"cocotb ran {ran} against {TESTS}")

    reports = [json.loads(line) for line in checks_file.read_text().splitlines()] if checks_file.exists() else []
    reported = [report["test"] for report in reports]
    if sorted(reported) != sorted(TESTS):
        missing = sorted(set(TESTS) - set(reported))
        raise BenchError(f"cocotb tests {missing} stopped before their checks were counted, see {work / 'cocotb.log'}")
    for report in reports:
        print(f"cocotb {report['test']}: {report['failed']} of {report['checks']} checks failed")
    return sum(report["failed"] for report in reports)


def unknown_outputs(work):
    image = work / "reset_tb.vvp"
    log = work / "reset_tb.log"
    with open(log, "w") as out:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCH / "reset_tb.sv")],
                                  stdout=out, stderr=subprocess.STDOUT)
    if compiled.returncode:
        raise BenchError(f"the reset test does not compile, see {log}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    counts = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode or len(counts) != 1:
        raise BenchError(f"the reset test gave no count (exit {run.returncode}), see {log}")
    return int(counts[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    status = 0
    for name, measure in [("failures", cocotb_failures), ("unknown_outputs", unknown_outputs)]:
        try:
            figures[name] = measure(work)
        except BenchError as error:
            print(f"decimator: {error}", file=sys.stderr)
            status = 1

    cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"decimator bench took {cpu:.1f} CPU s")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
