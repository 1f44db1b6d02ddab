"""lisca waveform files and plot captions"""

import argparse
import math
import shlex
import subprocess
import sys
import textwrap
from pathlib import Path

TIME = "time"
REPO = Path(__file__).resolve().parent.parent
# the sources that a bench run depends on
SOURCES = ("cells", "benches")


def fail(tool, message):
    print(f"{tool}: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


def read_wrdata(tool, path, needed):
    """columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by lower-case name"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        fail(tool, f"cannot read {path}: {error.strerror}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        fail(tool, f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != TIME:
        fail(tool, f"{path}: first column is not time (wr_singlescale, wr_vecnames)")
    if len(set(names)) != len(names):
        fail(tool, f"{path}: repeated column names {' '.join(names)}")
    missing = [name for name in needed if name not in names]
    if missing:
        fail(tool, f"{path} has no {' '.join(missing)} (columns: {' '.join(names)})")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            fail(tool, f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        for name, text in zip(names, fields):
            try:
                value = float(text)
            except ValueError:
                fail(tool, f"{path} line {number}: '{text}' in {name} is not a number")
            if not math.isfinite(value):
                fail(tool, f"{path} line {number}: {name} is not finite")
            columns[name].append(value)
    times = columns[TIME]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        fail(tool, f"{path}: time does not increase")
    return columns


def source_commit(tool):
    """short commit of HEAD, marked when the cells or benches differ from it"""
    def git(*arguments):
        try:
            result = subprocess.run(["git", "-C", str(REPO), *arguments],
                                    capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError) as error:
            fail(tool, f"cannot read the commit (git {' '.join(arguments)}): {error}; "
                       "give it with --commit")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", *SOURCES):
        commit += " with uncommitted changes to cells or benches"
    return commit


def caption(what, run, commit, command):
    """the caption line: what, the run, the circuits' commit and the command"""
    return f"{what}, {run}, circuits of commit {commit}, from {command}"


def finish(tool, fig, what, run, commit, command, out):
    """the caption as the figure's title, wrapped, then the PNG"""
    text = caption(what, run, commit, command)
    fig.suptitle("\n".join(textwrap.wrap(text, 120)), fontsize=9)
    fig.tight_layout()
    save_png(tool, fig, out)


def save_png(tool, fig, out):
    """writes fig as a palette PNG, a third of the size of matplotlib's own"""
    import io
    from PIL import Image

    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    image.quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(out, optimize=True)
    print(f"{tool}: wrote {out} ({out.stat().st_size // 1024} kB)", flush=True)


def arguments(description, written_by, out, script):
    """the plot scripts' command line: the data file, the PNG and the
    caption's run, commit and command; returns the arguments and the
    command to name in the caption"""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("dat", help=f"the data file written by {written_by}")
    parser.add_argument("-o", "--out", default=out)
    parser.add_argument("--run", default="tt, 27 C, schematic",
                        help="corner, temperature and view for the caption")
    parser.add_argument("--commit", default=None, help="commit of the circuits for the caption")
    parser.add_argument("--command", default=None, help="command named in the caption")
    args = parser.parse_args()
    return args, args.command or shlex.join(["python3", script] + sys.argv[1:])
