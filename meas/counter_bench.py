"""Counter testbench in Icarus: builds rtl/counter_tb.sv into build/ and prints its figures."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/counter.sv", "rtl/counter_tb.sv"]
FIGURES = ("failures", "reset_unknowns")


def parse(log):
    """Figures from the testbench log; raises ValueError when one is missing or repeated."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"testbench log has {len(values)} lines '{name} = N'")
        found[name] = int(values[0])
    return found


def main():
    build = ROOT / "build" / "counter"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "counter_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *SOURCES],
                                 cwd=ROOT, capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.stderr.write(compile_run.stdout + compile_run.stderr)
        sys.exit("counter_bench: iverilog failed")

    sim = subprocess.run(["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True, timeout=300)
    (build / "counter_tb.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        sys.stderr.write(sim.stdout + sim.stderr)
        sys.exit("counter_bench: vvp failed")
    try:
        figures = parse(sim.stdout)
    except ValueError as error:
        sys.stderr.write(sim.stdout)
        sys.exit(f"counter_bench: {error}")

    for line in sim.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
