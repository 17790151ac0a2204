#!/usr/bin/env python3
"""The logic bench: the Icarus reset test, and the cocotb bench of the sequencer around the model
with parameters from the model bench's block runs.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... python3 scripts/logic.py [--work DIR]

Both simulations are built from rtl/ and tests/logic/ into DIR ($SIGNOFF_DIR by default), and the
block runs are made in DIR/blocks. The figures reset_unknowns and failures are printed. The exit
status is 1 when a build, block run or simulation fails or a figure is missing.
"""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
LINE = re.compile(r"^(\w+)\s*=\s*(.*?)$")

sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model  # noqa: E402

SEQUENCER = ROOT / "rtl" / "sequencer.sv"
SEED = 7

# the nominal sample's raw offsets are too small for a READY one frame early to miss 100 uV, so
# the wake case runs once more with three times the 0.75 mV sigma expected of either amplifier,
# of opposite signs
RAW_OFFSETS = {"vos_main": 2.25e-3, "vos_null": -2.25e-3}


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """The count printed once as `name = N` on a line of its own."""
    try:
        value = measure.named_values(text, [name], LINE, "the bench")[name]
    except measure.MeasureError as error:
        raise LogicError(str(error)) from None
    if value < 0 or value != int(value):
        raise LogicError(f"{name} = {value:g} is not a count")
    return int(value)


def results(text):
    """(tests, failed) from cocotb's xUnit results."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LogicError(f"results are not XML: {error}") from error
    cases = list(root.iter("testcase"))
    if not cases:
        raise LogicError("results hold no test")
    failed = [case for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), len(failed)


def with_offsets(text, offsets):
    """The model's parameter text with the named values replaced, each named exactly once."""
    lines = text.splitlines()
    for name, value in offsets.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise LogicError(f"{name} is given {len(found)} times in the model's parameters")
        fields = lines[found[0]].split()
        if len(fields) != 2 or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", fields[1]):
            raise LogicError(f"unparsed parameter line {lines[found[0]]!r}")
        lines[found[0]] = f"{name} {value:.9e}"
    return "\n".join(lines) + "\n"


def run(command, log):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {status}, see {log}")
    return Path(log).read_text()


def reset_test(work, sequencer=SEQUENCER):
    simulation = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", simulation, sequencer, BENCH / "reset_bench.sv"],
        work / "reset_build.log")
    return figure(run(["vvp", "-n", simulation], work / "reset.log"), "reset_unknowns")


def block_parameters(folder):
    """The model's parameter file from the model bench's block runs, made in `folder` through the
    kit's header and netlist that signoff gives a command with cells, at the run's corner."""
    try:
        header, circuit = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise LogicError(f"{error} is not set, and the block runs need it") from None
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "parameters.txt"
    try:
        model.spice_start(folder)
        devices = model.mos_devices(circuit)
        model.prepare(folder, 1)
        logs = model.block_runs(folder, header, circuit, devices)
        model.write_parameters(parameters, model.block_parameters(logs, folder))
    except (model.ModelError, measure.MeasureError) as error:
        raise LogicError(f"block runs: {error}") from None
    return parameters


def cocotb_build(work, sequencer=SEQUENCER):
    from cocotb_tools.runner import get_runner

    build = work / "cocotb"
    sys.path[:0] = [str(BENCH), str(ROOT / "scripts")]
    runner = get_runner("icarus")
    try:
        runner.build(sources=[sequencer, ROOT / "rtl" / "narcaz_model.sv", BENCH / "logic_top.sv"],
                     hdl_toplevel="logic_top", build_dir=build, always=True, timescale=("1ns", "1ps"),
                     log_file=work / "bench_build.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise LogicError(f"the cocotb bench did not build ({error}), see {work / 'bench_build.log'}") from error
    return runner, build


def cocotb_run(runner, build, work, name, parameters, cases=None, plusargs=()):
    """Failed checks of one run of the cocotb bench, every case or the named ones."""
    if not Path(parameters).is_file():
        raise LogicError(f"{parameters} is missing")
    log = work / f"{name}.log"
    xml = work / f"{name}.xml"
    try:
        runner.test(test_module="sequencer_bench", hdl_toplevel="logic_top", build_dir=build, test_dir=build,
                    testcase=None if cases is None else cases + ["summary"],
                    extra_env={} if cases is None else {"LOGIC_CASES": " ".join(cases)},
                    plusargs=[f"+model_parameters={parameters}", *plusargs], seed=SEED, results_xml=str(xml),
                    log_file=log)
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise LogicError(f"the cocotb bench did not run to the end ({error}), see {log}") from error

    count = figure(log.read_text(), "failures")
    if not xml.is_file():
        raise LogicError(f"{xml} was not written")
    tests, failed = results(xml.read_text())
    if failed > count:
        raise LogicError(f"{failed} of {tests} cocotb tests failed, but failures = {count}, see {log}")
    return count


def cocotb_bench(work, parameters):
    """Failed checks of the cocotb bench with the model's parameters, and of its wake case again
    with large raw offsets."""
    if not Path(parameters).is_file():
        raise LogicError(f"{parameters} is missing")
    offset_parameters = work / "model_offsets.txt"
    offset_parameters.write_text(with_offsets(Path(parameters).read_text(), RAW_OFFSETS))
    runner, build = cocotb_build(work)
    return (cocotb_run(runner, build, work, "bench", parameters)
            + cocotb_run(runner, build, work, "bench_offsets", offset_parameters, ["wake_from_power_down"]))


def model_bench(work):
    parameters = block_parameters(work / "blocks")
    for line in parameters.read_text().splitlines():
        print(f"logic: {line}", flush=True)
    return cocotb_bench(work, parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.work is None:
        parser.error("give --work or set SIGNOFF_DIR")
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, bench in (("reset_unknowns", reset_test), ("failures", model_bench)):
        try:
            print(f"{name} = {bench(work)}", flush=True)
        except (LogicError, OSError, ImportError) as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
