import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = [
    ("sequencer_tb", "failures"),
    ("sequencer_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} lines in the simulation's output, one expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{name}: unparsed value '{values[0]}'")
    return int(values[0])


def simulate(bench, rtl, out):
    image = out / f"{bench}.vvp"
    log = out / f"{bench}.log"
    source = ROOT / "tests" / "logic" / f"{bench}.sv"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(rtl)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench} stopped with code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description="sequencer bench and reset test in Icarus")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sequencer.sv")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()

    if not args.rtl.is_file():
        sys.exit(f"no RTL at {args.rtl}")
    args.out.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for bench, name in BENCHES:
            text = simulate(bench, args.rtl.resolve(), args.out.resolve())
            figures[name] = figure(text, name)
            for line in text.splitlines():
                if not line.startswith(f"{name} = ") and "$finish" not in line:
                    print(line)
    except (BenchError, OSError) as error:
        sys.exit(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
