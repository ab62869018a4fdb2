"""Two-tone transient of the receive chain at two tone levels 5 dB apart, for the
iip3_levels bench.

benches/iip3.sp runs once at each level in a folder of its own, with only pin_dbm
changed, and benches/post/two_tone.py reads each run. Each level's intercept is printed
with the slope of the third-order products against the fundamental between the levels.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.model import run_model  # noqa: E402
from benches.post import two_tone  # noqa: E402

DECK = ROOT / "benches" / "iip3.sp"
LEVELS = (-40.0, -35.0)
POWER_LINE = re.compile(r"^\.param\s+pin_dbm\s*=\s*\S+[ \t]*$", re.MULTILINE)


def label(level):
    """Folder and figure tag of a level, m40 for -40 dBm."""
    return f"{'m' if level < 0 else 'p'}{abs(level):g}"


class Level(run_model.Runner):
    """The model bench's runner for one level, without its time-out: the transient takes
    tens of minutes and the bench's own minutes bound it."""

    def power_deck(self, level):
        path = self.deck("iip3", DECK)
        text, count = POWER_LINE.subn(f".param pin_dbm={level:g}", path.read_text())
        if count != 1:
            raise run_model.RunError(f"{DECK} holds {count} '.param pin_dbm' lines, not one")
        path.write_text(text)
        return path

    def run(self, path):
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.work, capture_output=True, text=True)
        log = path.with_suffix(".log")
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise run_model.RunError(f"{path.name}: ngspice exited with {done.returncode}, see {log}")
        for line in log.read_text().splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE):
                raise run_model.RunError(f"{log}: {line.strip()}")
        return log


def measure(work, level):
    runner = Level(Path(work) / label(level))
    log = runner.run(runner.power_deck(level))
    stated = two_tone.stated_power(log)
    if abs(stated - level) > 1e-6:
        raise two_tone.Refused(f"{log}: the deck ran at {stated:g} dBm, not {level:g} dBm")
    return two_tone.figures(*two_tone.read(runner.work / "twotone.txt"), stated)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.out:
            raise run_model.RunError("no run folder: give --out or set SIGNOFF_DIR")
        found = {level: measure(args.out, level) for level in LEVELS}
        slopes = two_tone.slopes(found[LEVELS[0]], found[LEVELS[1]])
    except (run_model.RunError, two_tone.Refused, OSError) as error:
        print(f"iip3_levels bench: {error}", file=sys.stderr)
        return 1
    for level in LEVELS:
        tag = label(level)
        for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db", "pout_im3_low_dbm", "pout_im3_high_dbm"):
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{tag}_{unit} = {found[level][name]:.4f}")
    for name, value in slopes.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
