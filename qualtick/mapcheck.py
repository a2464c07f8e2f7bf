# Yosys mapping check
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

DESIGN = Path(__file__).resolve().parents[1] / "sta" / "shift4.v"
READ_SCRIPT = Path(__file__).resolve().parents[1] / "sta" / "read_lib.tcl"
TOP = "shift4"
FLOPS = 4
TIMEOUT = 120

# internal flop and latch types
INTERNAL_FLOP = re.compile(
    r"\$(_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR|FF)_\w*"
    r"|(a|s|al)?dffe?|sdffce|dffsre?|a?dlatch|dlatchsr|sr|ff)$")

# Yosys 0.69 prints its Liberty expression warnings without the Warning: prefix, and
# cuts a message short at a NUL character, so they are matched by their text and the
# closing count of warnings is checked as well.
WARNING = re.compile(r"^.*\bWarning: .*$|^.*while parsing Liberty expression.*$|expected '\)' instead of", re.M)
SUMMARY = re.compile(r"^Warnings: (\d+) unique messages?, (\d+) total", re.M)
MAPPED = re.compile(r"^\s*mapped (\d+) (\$\S+) cells to \\(\S+) cells\.$", re.M)
ERROR = re.compile(r"^ERROR: .*$", re.M)
END = "End of script."


@dataclass
class Result:
    library: str
    mapped: list = field(default_factory=list)
    placed: dict = field(default_factory=dict)
    warnings: list = field(default_factory=list)
    reasons: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.reasons


def script(library, stat):
    return (f'read_verilog "{DESIGN}"; synth -top {TOP}; '
            f'dfflibmap -liberty "{library}"; tee -q -o "{stat}" stat -json')


def warning_lines(log):
    lines = [match.strip() for match in WARNING.findall(log)]
    summary = SUMMARY.search(log)
    counted = int(summary.group(2)) if summary else 0
    return lines, counted, summary.group(0) if summary else None


def read_stat(path):
    try:
        stat = json.loads(Path(path).read_text())
        return stat["modules"]["\\" + TOP]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"stat output does not parse ({type(error).__name__}: {error})") from None


def listing(cells):
    return ", ".join(f"{name} {count}" for name, count in sorted(cells.items()))


def check_cells(result, cells, log):
    # sort the placed cells
    internal = {name: count for name, count in cells.items() if name.startswith("$")}
    flops = {name: count for name, count in internal.items() if INTERNAL_FLOP.match(name)}
    others = {name: count for name, count in internal.items() if name not in flops}
    result.placed = {name: count for name, count in cells.items() if not name.startswith("$")}
    if flops:
        result.reasons.append(f"internal flops left unmapped: {listing(flops)}")
    if others:
        note = " (dfflibmap adds an inverter at the output of an inverted-output flop)" if "$_NOT_" in others else ""
        result.reasons.append(f"internal cells left after dfflibmap: {listing(others)}{note}")

    # compare the dfflibmap log with the stat counts
    result.mapped = [(kind, cell, int(count)) for count, kind, cell in MAPPED.findall(log)]
    placed = sum(result.placed.values())
    logged = sum(count for _, _, count in result.mapped)
    if not result.mapped:
        result.reasons.append("log does not parse: no 'mapped ... cells to' line from dfflibmap")
    elif logged != placed:
        result.reasons.append(f"log and stat disagree: dfflibmap mapped {logged} flops, stat counts {placed} library cells")
    if placed < FLOPS:
        result.reasons.append(f"{placed} library flops placed, {FLOPS} expected")


def check(library, yosys="yosys"):
    result = Result(str(library))
    path = Path(library)

    # refuse a missing or unreadable library
    if not path.is_file():
        result.reasons.append("library file is missing" if not path.exists() else "library path is not a file")
        return result
    try:
        with path.open("rb") as handle:
            handle.read(1)
    except OSError as error:
        result.reasons.append(f"library file is unreadable ({error.strerror})")
        return result
    if '"' in str(path.resolve()):
        result.reasons.append("library path holds a double quote, which the Yosys script cannot carry")
        return result

    # run Yosys
    with tempfile.TemporaryDirectory(prefix="mapcheck") as scratch:
        stat_path = Path(scratch) / "stat.json"
        command = [yosys, "-p", script(path.resolve(), stat_path)]
        try:
            run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True, errors="replace", timeout=TIMEOUT)
        except FileNotFoundError:
            result.reasons.append(f"{yosys} is not on PATH")
            return result
        except subprocess.TimeoutExpired:
            result.reasons.append(f"Yosys did not finish in {TIMEOUT} s")
            return result
        log = run.stdout

        # check the exit status
        if run.returncode != 0:
            errors = ERROR.findall(log)
            error = errors[-1] if errors else "no ERROR line in the log"
            if "cannot be legalized" in error:
                result.reasons.append(f"flop left unmapped, dfflibmap found no library cell for it: {error}")
            else:
                result.reasons.append(f"Yosys exited with {run.returncode}: {error}")
        elif END not in log:
            result.reasons.append(f"log does not parse: no '{END}' line")
        else:
            try:
                check_cells(result, read_stat(stat_path), log)
            except ValueError as error:
                result.reasons.append(str(error))

    # count warnings
    result.warnings, counted, summary = warning_lines(log)
    total = max(counted, len(result.warnings))
    if total:
        reason = f"Yosys printed {total} warnings"
        if counted > len(result.warnings):
            reason += f", {len(result.warnings)} of them with text ({summary})"
        result.reasons.append(reason)
    return result


def report(result):
    for kind, cell, count in result.mapped:
        print(f"  {kind} mapped to {cell}: {count}")
    for cell, count in sorted(result.placed.items()):
        print(f"  placed {cell}: {count}")
    for line, count in Counter(result.warnings).items():
        print(f"  warning ({count}x): {line}")
    for reason in result.reasons:
        print(f"mapcheck: FAIL {result.library}: {reason}")
    if result.passed:
        placed = sum(result.placed.values())
        print(f"mapcheck: {result.library} passed, {placed} flops placed ({listing(result.placed)}), no warnings")


def sta_read(library, sta="sta"):
    """Reasons why OpenSTA does not read a library cleanly: a missing file, a warning or an error,
    a crash or time-out, or no line naming the library read; an empty list is a pass."""
    path = Path(library)
    if not path.is_file():
        return ["library file is missing"]
    try:
        proc = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)], capture_output=True,
                              text=True, timeout=TIMEOUT, env={**os.environ, "LIB": str(path)})
    except FileNotFoundError:
        return [f"{sta} is not on PATH"]
    except subprocess.TimeoutExpired:
        return [f"OpenSTA did not finish within {TIMEOUT} s"]
    output = proc.stdout + proc.stderr
    reasons = [line.strip() for line in output.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if proc.returncode != 0:
        reasons.append(f"OpenSTA exited {proc.returncode}")
    if not re.search(r"^qualtick read \S+", output, re.M):
        reasons.append("no line names the library read")
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.mapcheck",
                                     description=f"map {DESIGN.name} onto each library with Yosys dfflibmap")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--read-only", action="store_true",
                        help="only read each library in OpenSTA, for a library that has no flop to map onto")
    args = parser.parse_args(argv)
    if args.read_only:
        failed = 0
        for library in args.libraries:
            reasons = sta_read(library)
            failed += bool(reasons)
            print(f"mapcheck: OpenSTA {'read ' + library + ' with no warning' if not reasons else 'FAILS on ' + library + ': ' + '; '.join(reasons)}")
        return 1 if failed else 0

    passed = 0
    for library in args.libraries:
        print(f"mapcheck: mapping {TOP} onto {library}", flush=True)
        result = check(library, args.yosys)
        report(result)
        passed += result.passed
    print(f"mapcheck: {passed} of {len(args.libraries)} libraries passed")
    return 0 if passed == len(args.libraries) else 1


if __name__ == "__main__":
    sys.exit(main())
