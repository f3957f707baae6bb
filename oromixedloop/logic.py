"""Self-test logic: Verilator bench on the loop's bit streams, and the Icarus reset test.

Run as `python3 -m oromixedloop.logic`, in $SIGNOFF_DIR or else build/logic.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .loop import simulate

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "selftest.sv"
BENCH = ROOT / "tests" / "logic" / "bench.cpp"
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"

A1, A2, B1, B2 = 0.24, 0.25, 0.6, 1.0
WAIT_CLOCKS = 32
COUNT_CLOCKS = 256
TEST_CLOCKS = 400
SEED = 1
ROUNDS = 16
VARIANTS = 3
# Counts either side of the window 152 to 168, its edges and the ideal 160
TARGETS = {"below": 140, "low_miss": 151, "low_edge": 152, "ideal": 160, "high_edge": 168, "high_miss": 169,
           "above": 180}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def counted(bits):
    """Ones of a 0/1 test stream over the counted clocks."""
    return int(np.sum(bits[WAIT_CLOCKS:WAIT_CLOCKS + COUNT_CLOCKS]))


def loop_stream(level, preamble_u, y1=0.0, y2=0.0):
    """Preamble and test bits (0/1) of the loop with a DC test level after the preamble."""
    u = np.concatenate([preamble_u, np.full(TEST_CLOCKS, level)])
    bits = (simulate(u, A1, A2, B1, B2, y1, y2).bits > 0).astype(int)
    return bits[:preamble_u.size], bits[preamble_u.size:]


def find_level(target, preamble_u, low=-0.5, high=0.9, steps=60):
    """A DC test level whose test stream counts exactly target ones, by bisection."""
    for _ in range(steps):
        level = 0.5 * (low + high)
        count = counted(loop_stream(level, preamble_u)[1])
        if count == target:
            return level
        if count < target:
            low = level
        else:
            high = level
    raise MeasurementError(f"no test level gives {target} ones")


def streams(seed=SEED, variants=VARIANTS):
    """(name, count, preamble, test) of every case. The loop converts a sine of random
    amplitude and phase before test mode, so each variant starts from other states."""
    rng = np.random.default_rng(seed)
    cases = []
    for name, target in TARGETS.items():
        for variant in range(variants):
            clocks = int(rng.integers(64, 200))
            amplitude = rng.uniform(0.0, 0.5)
            phase = rng.uniform(0, 2 * np.pi)
            preamble_u = amplitude * np.sin(2 * np.pi * 0.013 * np.arange(clocks) + phase)
            level = find_level(target, preamble_u)
            preamble, test = loop_stream(level, preamble_u)
            cases.append((f"{name}_{variant}", target, preamble, test))

    # The count's MSB and the empty count are out of the loop's range, so two forced
    # streams cover them.
    quiet = rng.integers(0, 2, 100)
    cases.append(("all_ones", COUNT_CLOCKS, quiet, np.ones(TEST_CLOCKS, dtype=int)))
    cases.append(("all_zeros", 0, quiet, np.zeros(TEST_CLOCKS, dtype=int)))
    return cases


def write_streams(path, cases):
    with open(path, "w") as out:
        out.write("# stream NAME COUNT PREAMBLE TEST\n")
        for name, count, preamble, test in cases:
            if counted(test) != count:
                raise MeasurementError(f"stream {name} counts {counted(test)}, not {count}")
            out.write(f"stream {name} {count} {''.join(map(str, preamble))} {''.join(map(str, test))}\n")


def figures(text, names):
    """The 'name = integer' lines of a tool's output; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasurementError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the output")
    return found


def run(command, cwd, log, timeout):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"{command[0]}: {error}") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).splitlines()[-20:]
        raise MeasurementError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))
    return result.stdout


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def verilator_bench(work, stream_file, seed=SEED, rounds=ROUNDS):
    build = work / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run([tool("verilator"), "--cc", "--exe", "--build", "-j", "2", "-O2", "--x-assign", "unique", "--x-initial",
         "unique", "-Wno-fatal", "--top-module", "selftest", "--Mdir", str(build), "-o", "bench", str(RTL),
         str(BENCH)], work, work / "verilator_build.log", 600)
    output = run([str(build / "bench"), str(stream_file), str(seed), str(rounds)], work, work / "bench.log", 600)
    return figures(output, ["frames", "checks", "failures"])


def reset_test(work):
    image = work / "reset.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "reset_tb", str(RTL), str(RESET_BENCH)], work,
        work / "iverilog.log", 120)
    output = run([tool("vvp"), "-n", str(image)], work, work / "reset.log", 120)
    found = figures(output, ["unknown_outputs", "reset_checks"])
    if found["reset_checks"] < 1:
        raise MeasurementError("the reset test compared nothing")
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        stream_file = work / "streams.txt"
        write_streams(stream_file, streams())
        bench = verilator_bench(work, stream_file)
        reset = reset_test(work)
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in {**bench, **reset}.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
