#!/usr/bin/env python3
"""Runs the sequencer's Icarus benches and prints their figure.

    python3 benches/seq/run_seq.py bench [--out DIR]   seq_bench: prints "failures = N"
    python3 benches/seq/run_seq.py reset [--out DIR]   seq_reset: prints "unknown_outputs = N"
    python3 benches/seq/run_seq.py bench --parse LOG   only parses a simulator log

The RTL is rtl/komet_rx_seq.sv of the project this script lies in, so a patched copy of the
project simulates its own RTL. The work folder is --out, else $SIGNOFF_DIR, else
build/seq/<bench>/. The compile and simulator logs are echoed, then the figure, which is
printed only once the whole simulator log has been parsed.

The exit code is 1 when the compile or the simulation fails, when the log lacks the bench's
summary line, when the count of item lines disagrees with it, when the bench reports an
error of its own ("error: ...", such as a time-out or a state it could not reach), or when
any line of the log is not one of the forms below. Failed checks are not an error: they are
the figure, which signoff judges.

Forms of a simulator log line:
    FAIL <time> ns <where>: <what>          seq_bench, one failed check
    UNKNOWN <time> ns <where>: <what>       seq_reset, one unknown output sample
    info: <text>                            commentary
    error: <text>                           the bench could not do its job
    WARNING: <file>:<line>: <text>          Icarus run-time warning, followed by
             Time: <n>  Scope: <scope>      its indented continuation line
    failures = N | unknown_outputs = N      the summary, once, last
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = "rtl/komet_rx_seq.sv"


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple
    figure: str
    item: str  # the first word of an item line


BENCHES = {
    "bench": Bench(
        top="seq_bench",
        sources=(RTL, "benches/seq/seq_ref_model.sv", "benches/seq/seq_harness.sv", "benches/seq/seq_bench.sv"),
        figure="failures",
        item="FAIL",
    ),
    "reset": Bench(
        top="seq_reset",
        sources=(RTL, "benches/seq/seq_reset.sv"),
        figure="unknown_outputs",
        item="UNKNOWN",
    ),
}

SUMMARY = re.compile(r"(failures|unknown_outputs) = (\d+)")
ITEM = re.compile(r"(FAIL|UNKNOWN) -?\d+(\.\d+)? ns \S.*")
WARNING = re.compile(r"WARNING: \S+:\d+: \S.*")
CONTINUATION = re.compile(r"\s+Time: \d+\s+Scope: \S+")


class LogError(Exception):
    """The log can't be read as a finished run of the bench."""


def parse_log(text, which):
    """The figure of a simulator log of bench `which` ('bench' or 'reset'), or LogError."""
    bench = BENCHES[which]
    lines = text.splitlines()
    items, summaries, errors, bad = 0, [], [], []
    after_warning = False
    last = None
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip()
        if not line:
            continue
        last = number
        continuation = after_warning and CONTINUATION.fullmatch(line)
        after_warning = False
        if continuation:
            continue
        if WARNING.fullmatch(line):
            after_warning = True
        elif match := ITEM.fullmatch(line):
            if match[1] != bench.item:
                bad.append((number, line))
            items += 1
        elif line.startswith("info: "):
            pass
        elif line.startswith("error: "):
            errors.append(line)
        elif match := SUMMARY.fullmatch(line):
            summaries.append((number, match[1], int(match[2])))
        else:
            bad.append((number, line))
    if bad:
        number, line = bad[0]
        raise LogError(f"{len(bad)} line(s) can't be parsed, the first at line {number}: {line[:120]!r}")
    if errors:
        raise LogError(f"the bench reported {len(errors)} error(s), the first: {errors[0][:160]}")
    if not summaries:
        raise LogError(f"no summary line '{bench.figure} = N'")
    if len(summaries) > 1:
        raise LogError(f"{len(summaries)} summary lines, expected one")
    number, name, count = summaries[0]
    if name != bench.figure:
        raise LogError(f"summary '{name}', expected '{bench.figure}' for {bench.top}")
    if number != last:
        raise LogError(f"the summary at line {number} is not the last line")
    if items != count:
        raise LogError(f"{items} {bench.item} line(s) against a summary of {count}")
    return count


def work_folder(which, out):
    if out:
        return Path(out)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "seq" / which


def echo(text):
    sys.stdout.write(text if text.endswith("\n") or not text else text + "\n")
    sys.stdout.flush()


def fail(message):
    sys.stdout.flush()
    print(f"run_seq: {message}", file=sys.stderr)
    return 1


def run(which, out):
    bench = BENCHES[which]
    folder = work_folder(which, out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in bench.sources:
        if not (ROOT / source).is_file():
            return fail(f"{ROOT / source} is missing")
    program = folder / f"{bench.top}.vvp"
    program.unlink(missing_ok=True)
    compile_cmd = ["iverilog", "-g2012", "-s", bench.top, "-o", str(program), *bench.sources]
    print(f"run_seq: in {ROOT}: {' '.join(compile_cmd)}")
    try:
        built = subprocess.run(compile_cmd, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        return fail(f"iverilog could not run: {error}")
    (folder / f"{bench.top}.compile.log").write_text(built.stdout + built.stderr)
    echo(built.stdout + built.stderr)
    if built.returncode != 0 or not program.is_file():
        return fail(f"iverilog failed with exit code {built.returncode}")

    log = folder / f"{bench.top}.log"
    print(f"run_seq: vvp -n {program}, log in {log}")
    try:
        done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        return fail(f"vvp could not finish: {error}")
    log.write_text(done.stdout)
    echo(done.stdout)
    if done.returncode != 0:
        return fail(f"vvp failed with exit code {done.returncode}")
    return report(done.stdout, which, log)


def report(text, which, where):
    try:
        count = parse_log(text, which)
    except LogError as error:
        return fail(f"{where}: {error}")
    print(f"{BENCHES[which].figure} = {count}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("which", choices=sorted(BENCHES), help="bench: seq_bench; reset: seq_reset")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/seq/<bench>/)")
    parser.add_argument("--parse", metavar="LOG", help="parse this simulator log and print its figure, simulate nothing")
    args = parser.parse_args(argv)
    if args.parse:
        try:
            text = Path(args.parse).read_text(errors="replace")
        except OSError as error:
            return fail(str(error))
        return report(text, args.which, args.parse)
    return run(args.which, args.out)


if __name__ == "__main__":
    sys.exit(main())
