"""The tester procedure once on the van der Pol model: a few codes read through COUNT and one through SDO."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from meas import tester, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "tester_demo.sp"
MODEL = ROOT / "build" / "model" / "anavarlc_dco.osdi"
COUNTER = ROOT / "build" / "cosim" / "counter.vvp"
PARAMS = ROOT / "tests" / "cases" / "tester_demo_params.json"
MODEL_PARAMETERS = ("c", "g", "g1", "g3")
SCK_BITS = tester.COUNT_BITS
DIVCLK_STEADY = 0.01
RUN_LIMIT_S = 1200
# REFCLK edges reach the counter within a time step (2 ps) of the source
WINDOW_TOLERANCE_S = 10e-12


class DemoError(RuntimeError):
    pass


def load_params(path):
    """Model parameters by code: {"codes": {"128": {"c": ..., "g": ..., "g1": ..., "g3": ...}}}."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise DemoError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DemoError(f"{path}: not JSON ({error})") from None
    codes = data.get("codes") if isinstance(data, dict) else None
    if not isinstance(codes, dict) or not codes:
        raise DemoError(f"{path}: no 'codes' table")

    params = {}
    for key, values in codes.items():
        if not re.fullmatch(r"\d+", str(key)) or int(key) > 255:
            raise DemoError(f"{path}: '{key}' is not a code")
        if not isinstance(values, dict):
            raise DemoError(f"{path}: code {key} holds no parameters")
        missing = [name for name in MODEL_PARAMETERS if name not in values]
        if missing:
            raise DemoError(f"{path}: code {key} lacks {', '.join(missing)}")
        row = {}
        for name in MODEL_PARAMETERS:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise DemoError(f"{path}: code {key}: {name} = {value!r} is not a number of at least 0")
            row[name] = float(value)
        if row["c"] <= 0:
            raise DemoError(f"{path}: code {key}: c must be positive")
        params[int(key)] = row
    return dict(sorted(params.items()))


def read_vcd(path):
    """Changes of every 1-bit signal in an ngspice eprvcd file: {name: (times, values)}."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DemoError(f"{path}: cannot read ({error.strerror})") from None
    scale = re.search(r"\$timescale\s+1\s*(fs|ps|ns)\s+\$end", text)
    if not scale:
        raise DemoError(f"{path}: no timescale")
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[scale.group(1)]
    names = dict(re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    head, separator, body = text.partition("$enddefinitions")
    if not names or not separator:
        raise DemoError(f"{path}: no signals")

    changes = {ident: ([], []) for ident in names}
    now = 0.0
    for line in body.split("$end", 1)[1].split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            now = int(line[1:]) * unit
            continue
        value, ident = line[0], line[1:]
        if value not in "01xz" or ident not in changes:
            raise DemoError(f"{path}: cannot read '{line[:40]}'")
        changes[ident][0].append(now)
        changes[ident][1].append(value)
    return {names[ident]: (np.array(times), values) for ident, (times, values) in changes.items()}


def level(signal, t):
    times, values = signal
    index = np.searchsorted(times, t, side="right") - 1
    return values[index] if index >= 0 else "x"


def rising(signal):
    times, values = signal
    return np.array([times[i] for i in range(1, len(values)) if values[i] == "1" and values[i - 1] != "1"])


def distinct_times(path):
    """A copy of a wrdata file with one line a time point.

    ngspice writes several points at the same time at the digital events' breakpoints, and the
    reader wants time to increase, so the last point at each time is kept.
    """
    lines = path.read_text().splitlines()
    kept = [lines[0]]
    for line, following in zip(lines[1:], lines[2:] + [""]):
        if line.split()[:1] != following.split()[:1]:
            kept.append(line)
    copy = path.with_name(path.stem + "_distinct" + path.suffix)
    copy.write_text("\n".join(kept) + "\n")
    return copy


def measure(folder, wsel, sdo):
    """Window, model frequency, COUNT and, with SDO, the shifted word of one run."""
    settings = waveform.read_settings(folder / "tester_demo_settings.txt", ("tref", "tstart", "topen", "tdone"))
    data = waveform.read_wrdata(distinct_times(folder / "tester_demo.dat"))
    if "v(p,n)" not in data:
        raise DemoError(f"{folder / 'tester_demo.dat'} lacks v(p,n)")
    digital = read_vcd(folder / "tester_demo.vcd")
    needed = ["drefclk", "dstart", "dsck", "ddivclk", "ddone", "dsdo"] + [f"dc{bit}" for bit in range(tester.COUNT_BITS)]
    missing = [name for name in needed if name not in digital]
    if missing:
        raise DemoError(f"tester_demo.vcd lacks {', '.join(missing)}")

    # window on the REFCLK edges from DONE back, as the counter's sequence places it
    tref = settings["tref"]
    cycles = tester.window_cycles(wsel)
    ref_edges = rising(digital["drefclk"])
    done_rises = rising(digital["ddone"])
    if len(done_rises) != 1:
        raise DemoError(f"DONE rose {len(done_rises)} times")
    t_done = done_rises[0]
    done_edge = np.nonzero((ref_edges <= t_done) & (ref_edges > t_done - 0.25 * tref))[0]
    if len(done_edge) != 1:
        raise DemoError(f"DONE at {t_done * 1e9:.3f} ns follows no REFCLK edge")
    close_index = done_edge[0] - tester.DONE_AFTER_CLOSE_CYCLES
    open_index = close_index - cycles
    start_rises = rising(digital["dstart"])
    first = np.nonzero(ref_edges > start_rises[0])[0] if len(start_rises) else []
    if open_index < 0 or len(first) == 0 or first[0] + 2 != open_index:
        raise DemoError("the window does not open on the third REFCLK edge after START")
    t_open, t_close = ref_edges[open_index], ref_edges[close_index]

    f_model = waveform.frequency(data["time"], data["v(p,n)"], t_open, t_close)

    # DIVCLK must run at f / 16 through the window
    div_edges = rising(digital["ddivclk"])
    periods = np.diff(div_edges[(div_edges >= t_open) & (div_edges <= t_close)])
    if len(periods) < 3 or np.max(np.abs(periods * f_model / tester.DIVIDE - 1)) > DIVCLK_STEADY:
        raise DemoError("DIVCLK does not run at f / 16 through the window")

    bits = [level(digital[f"dc{bit}"], t_done + 0.5e-9) for bit in range(tester.COUNT_BITS)]
    if any(bit not in "01" for bit in bits):
        raise DemoError(f"COUNT has unknown bits when read: {''.join(reversed(bits))}")
    count = sum(int(bit) << index for index, bit in enumerate(bits))
    window = t_close - t_open
    figures = {
        "count": count,
        "f_model": f_model,
        "window": window,
        "count_err": count - f_model * window / tester.DIVIDE,
    }

    if sdo:
        # the tester samples SDO on each rising SCK edge
        sck_rises = rising(digital["dsck"])
        sck_rises = sck_rises[sck_rises > t_done]
        if len(sck_rises) != SCK_BITS:
            raise DemoError(f"{len(sck_rises)} rising SCK edges after DONE, need {SCK_BITS}")
        shifted = [level(digital["dsdo"], edge - 1e-15) for edge in sck_rises]
        if any(bit not in "01" for bit in shifted):
            raise DemoError(f"SDO unknown when sampled: {''.join(shifted)}")
        figures["sdo_word"] = int("".join(shifted), 2)
        figures["sdo_bits"] = "".join(shifted)
    return figures


def write_run(folder, code, values, wsel, sdo):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("tester_demo.dat", "tester_demo.vcd", "tester_demo_settings.txt"):
        (folder / stale).unlink(missing_ok=True)
    deck = TEMPLATE.read_text().replace("$ROOT", str(ROOT))
    (folder / "tester_demo.sp").write_text(deck)
    lines = [f"* code {code}"]
    lines += [f".param {name}={values[name]:.9g}" for name in MODEL_PARAMETERS]
    lines += [f".param wsel={wsel}", f".param sck_on={1 if sdo else 0}"]
    (folder / "tester_demo_params.sp").write_text("\n".join(lines) + "\n")


def simulate(folder):
    started = time.perf_counter()
    with open(folder / "ngspice.log", "w") as log:
        try:
            run = subprocess.run(["ngspice", "-b", "tester_demo.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            return f"ngspice ran over {RUN_LIMIT_S} s", time.perf_counter() - started
    wall = time.perf_counter() - started
    text = (folder / "ngspice.log").read_text(errors="replace")
    if run.returncode != 0:
        return f"ngspice exited with {run.returncode}", wall
    problem = re.search(r"(?im)^.*\b(error|aborted|timestep too small)\b.*$", text)
    if problem:
        return problem.group(0).strip()[:120], wall
    return None, wall


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS), help="model parameters by code (JSON)")
    parser.add_argument("--wsel", type=int, default=4)
    parser.add_argument("--sdo-code", type=int, help="code also read through SDO (default: the middle one)")
    parser.add_argument("--out", default=str(ROOT / "build" / "tester_demo"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    try:
        params = load_params(args.params)
        tester.window_cycles(args.wsel)
    except (DemoError, tester.TesterError) as error:
        sys.exit(f"tester_demo: {error}")
    for needed, how in ((MODEL, "make model"), (COUNTER, "make cosim")):
        if not needed.is_file():
            sys.exit(f"tester_demo: {needed} is missing ({how})")
    codes = list(params)
    sdo_code = codes[len(codes) // 2] if args.sdo_code is None else args.sdo_code
    if sdo_code not in params:
        sys.exit(f"tester_demo: code {sdo_code} is not in {args.params}")

    out = pathlib.Path(args.out)
    folders = {code: out / f"code{code}" for code in codes}
    for code in codes:
        write_run(folders[code], code, params[code], args.wsel, code == sdo_code)

    started = time.perf_counter()
    cpu_before = os.times()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(codes, pool.map(simulate, (folders[code] for code in codes))))
    cpu_after = os.times()
    wall = time.perf_counter() - started
    cpu = (cpu_after.children_user - cpu_before.children_user) + (cpu_after.children_system - cpu_before.children_system)

    resolution = tester.resolution(args.wsel)
    print(f"params = {args.params}")
    print(f"wsel = {args.wsel}, window = {tester.window_seconds(args.wsel) * 1e9:.0f} ns, "
          f"resolution = {resolution / 1e6:.4g} MHz")
    print(f"{'code':>5} {'count':>6} {'f_model_ghz':>12} {'f_read_ghz':>11} {'diff_mhz':>9} {'count_err':>9} {'run_s':>6}")
    failed = []
    for code in codes:
        problem, seconds = results[code]
        if problem:
            failed.append(f"code {code}: {problem} (see {folders[code] / 'ngspice.log'})")
            continue
        try:
            figures = measure(folders[code], args.wsel, code == sdo_code)
            f_read = tester.frequency(figures["count"], args.wsel)
        except (DemoError, waveform.WaveformError, tester.TesterError) as error:
            failed.append(f"code {code}: {error}")
            continue
        diff = f_read - figures["f_model"]
        print(f"{code:5d} {figures['count']:6d} {figures['f_model'] / 1e9:12.6f} {f_read / 1e9:11.6f} "
              f"{diff / 1e6:9.3f} {figures['count_err']:9.3f} {seconds:6.1f}")
        if abs(diff) >= resolution:
            failed.append(f"code {code}: read {diff / 1e6:.3f} MHz from the model, more than one count")
        if abs(figures["window"] - tester.window_seconds(args.wsel)) > WINDOW_TOLERANCE_S:
            failed.append(f"code {code}: window of {figures['window'] * 1e9:.4f} ns")
        if "sdo_word" in figures:
            print(f"      SDO at code {code}: {figures['sdo_bits']} = {figures['sdo_word']}")
            if figures["sdo_word"] != figures["count"]:
                failed.append(f"code {code}: SDO gave {figures['sdo_word']}, COUNT {figures['count']}")
    print(f"wall = {wall:.1f} s, cpu = {cpu:.1f} s, {len(codes)} runs, {args.jobs} at a time")

    for failure in failed:
        print(f"FAIL {failure}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
