# ------------------------------------------------------------------
# logic.py   logic bench and reset test in Icarus
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from atiwake.cosim import cpu_seconds  # noqa: E402
from atiwake.modelsim import MODEL_FILES  # noqa: E402

BENCH = ROOT / "tests" / "cases" / "logic_bench_tb.sv"
RESET = ROOT / "tests" / "cases" / "logic_reset_tb.sv"
BOOST = ROOT / "tests" / "cases" / "logic_bench_boost.sv"
KNOWN = ROOT / "tests" / "cases" / "logic_bench_misses.txt"
RUN_SECONDS = 900
WORKERS     = int(os.environ.get("ATIWAKE_LOGIC_WORKERS", 4))

# Runs of the bench: corner of the parameters and the group of cases it runs
# there, each group in a simulator of its own, longest first. A cold start and
# the band-edge case are repeated with the slow corner's ring, pump and filter,
# and the pump's low range is taken with the fast corner's. The boost group
# runs in a build with the raised wake current switched on. The stopped REF
# and the long fraction periods are also taken at both other corners.
GROUPS = ("long", "long_fraction", "sleep", "cold", "lms", "standby", "pump", "band_move", "band_edge", "fail",
          "registers", "ref_stop", "boost")
RUNS = [("ss_0v665_125c", "long_fraction"), ("ff_0v735_m40c", "long_fraction")]
RUNS += [("tt_0v70_25c", group) for group in GROUPS] + [("ss_0v665_125c", "corner"),
                                                        ("ff_0v735_m40c", "low_range"),
                                                        ("ss_0v665_125c", "ref_stop"),
                                                        ("ff_0v735_m40c", "ref_stop")]


class BenchError(RuntimeError):
    pass


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines of {name}\n{text[-3000:]}")
    return int(found[0])


def known_misses(path):
    """Cases known to fail, as {(corner, case): reason}, from lines 'corner case reason'."""
    known = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split(None, 2)
        if len(words) < 3 or not re.fullmatch(r"\w+", words[0]) or not re.fullmatch(r"\w+", words[1]):
            raise BenchError(f"{path}:{number}: expected 'corner case reason', got {line!r}")
        known[(words[0], words[1])] = words[2]
    return known


def failures_of(text, corner, known, source):
    """Failures of one run less its known misses, and the known misses that it showed."""
    failed = figure(text, "failures", source)
    missed = re.findall(r"^miss (\w+): ", text, re.M)
    if len(missed) != failed:
        raise BenchError(f"{source}: {failed} failures but {len(missed)} miss lines")
    listed = [name for name in missed if (corner, name) in known]
    return failed - len(listed), listed


def params_folder(argument, environment):
    """Folder of the parameter files: the option, else ATIWAKE_LOGIC_PARAMS, else model/params."""
    if argument is not None:
        return Path(argument)
    if environment.get("ATIWAKE_LOGIC_PARAMS"):
        return Path(environment["ATIWAKE_LOGIC_PARAMS"])
    return ROOT / "model" / "params"


def compile_program(sources, tops, program):
    tops = [tops] if isinstance(tops, str) else list(tops)
    command = ["iverilog", "-g2012", "-o", str(program)]
    for top in tops:
        command += ["-s", top]
    done = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog of {' and '.join(tops)} failed:\n{done.stderr[-3000:]}")


def simulate(program, arguments, source):
    try:
        done = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{source} ran past {RUN_SECONDS} s") from error
    if done.returncode != 0:
        raise BenchError(f"{source}: vvp exited with {done.returncode}\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
    return done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description="logic bench and reset test")
    parser.add_argument("--params", type=Path, default=None,
                        help="folder of the model's CORNER.txt parameter files "
                             "(default $ATIWAKE_LOGIC_PARAMS, then model/params)")
    options = parser.parse_args()
    options.params = params_folder(options.params, os.environ)

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    for path in [BENCH, RESET, BOOST] + rtl:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    model = [ROOT / "model" / name for name in MODEL_FILES]

    known = known_misses(KNOWN)

    with tempfile.TemporaryDirectory(prefix="logic_bench_") as folder:
        folder = Path(folder)
        failures = 0
        shown = set()

        # Self-checking bench around the model
        program = folder / "logic_bench.vvp"
        compile_program(model + rtl + [BENCH], "logic_bench_tb", program)
        boost_program = folder / "logic_bench_boost.vvp"
        compile_program(model + rtl + [BENCH, BOOST], ["logic_bench_tb", "logic_bench_boost"], boost_program)
        for corner, _ in RUNS:
            if not (options.params / f"{corner}.txt").is_file():
                raise BenchError(f"no model parameters for {corner} in {options.params}")

        def run(corner, group):
            params = options.params / f"{corner}.txt"
            return simulate(boost_program if group == "boost" else program,
                            [f"+params={params}", "+seed=1", f"+only={group}"],
                            f"logic bench at {corner}, {group} cases")

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(run, corner, group) for corner, group in RUNS]
        for (corner, group), future in zip(RUNS, futures):
            text = future.result()
            print(f"# logic bench with {corner} parameters, {group} cases")
            for line in text.splitlines():
                if line.startswith(("miss ", "case ", "ERROR", "FATAL", "model_error")):
                    print(f"#   {line}")
                elif line.startswith("listed_miss = "):
                    print(f"#   listed miss {line.split(' = ', 1)[1]}")
            assertions = sum(line.startswith(("ERROR", "FATAL")) for line in text.splitlines())
            counted, listed = failures_of(text, corner, known, f"logic bench at {corner}, {group} cases")
            for name in listed:
                print(f"#   known miss {name} at {corner}, not counted: {known[(corner, name)]}")
            shown.update((corner, name) for name in listed)
            failures += counted + assertions
        for corner, name in sorted(set(known) - shown):
            print(f"# known miss {name} at {corner} did not fail in this run")

        # Reset test of the RTL alone
        program = folder / "logic_reset.vvp"
        compile_program(rtl + [RESET], "logic_reset_tb", program)
        text = simulate(program, [], "reset test")
        unknown = figure(text, "unknown_outputs", "reset test")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
