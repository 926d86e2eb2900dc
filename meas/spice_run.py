"""ngspice runs shared by the sweep and model benches: decks, tables, netlist look-ups."""

import math
import os
import re
import subprocess

import numpy as np

from meas import waveform

LINES = ([f"rf{r}" for r in range(8)] + [f"rp{r}" for r in range(8)]
         + [f"c{c}" for c in range(8)] + ["dh", "dq"])

# drive frequency of the driven benches, 100 points a period
F_DRIVE = 5.5e9
POINTS = 100


class SpiceError(RuntimeError):
    pass


# ---- tank arithmetic

def tank_frequency(l_diff, c_side, r_diff=0.0):
    """Oscillation frequency of a differential coil (series R) across a tank of c_side a side.

    The two sides are in series across the coil, so the differential capacitance is c_side / 2.
    With the coil's series resistance the tank's admittance is real where
    w^2 = 1 / (L C) - (R / L)^2.
    """
    c_diff = np.asarray(c_side, dtype=float) / 2.0
    if l_diff <= 0 or np.any(c_diff <= 0) or r_diff < 0:
        raise SpiceError("tank needs a positive inductance and capacitance")
    w2 = 1.0 / (l_diff * c_diff) - (r_diff / l_diff) ** 2
    if np.any(w2 <= 0):
        raise SpiceError("the coil's resistance leaves the tank overdamped")
    return np.sqrt(w2) / (2.0 * math.pi)


def series(c_a, c_b):
    return c_a * c_b / (c_a + c_b)


def phasor(t, x, freq, t0, cycles):
    """Fundamental of x over whole cycles from t0, as X with x = Re(X exp(j w t)).

    t must be a uniform grid (linearized) with a whole number of points a period.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    period = 1.0 / freq
    t1 = t0 + cycles * period
    dt = t[1] - t[0]
    if t[0] > t0 + dt / 2 or t[-1] < t1 - dt / 2:
        raise SpiceError(f"window {t0:.4g} to {t1:.4g} s lies outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s); the run may have been cut short")
    first = int(round((t0 - t[0]) / dt))
    count = int(round(cycles * period / dt))
    if abs(count * dt - cycles * period) > 1e-3 * dt:
        raise SpiceError("the time grid does not hold a whole number of points a cycle")
    tw = t[first:first + count]
    xw = x[first:first + count]
    if not np.allclose(np.diff(tw), dt, rtol=1e-6, atol=0):
        raise SpiceError("time grid is not uniform")
    return 2.0 * np.mean(xw * np.exp(-2j * math.pi * freq * tw))


# ---- simulator output

def read_table(path, scale):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) whose first column is scale, with
    lower-case names."""
    try:
        table = waveform.read_wrdata(path, scale)
    except waveform.WaveformError as error:
        raise SpiceError(str(error)) from None
    lowered = {name.lower(): values for name, values in table.items()}
    if len(lowered) != len(table):
        raise SpiceError(f"{path}: repeated column in the header")
    return lowered


def column(table, name, path="table"):
    try:
        return table[name.lower()]
    except KeyError:
        raise SpiceError(f"{path}: no column {name}") from None


# ---- netlist

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SpiceError(f"not a SPICE number: {text}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def subckt_body(netlist, name):
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends\b", netlist)
    if not match:
        raise SpiceError(f"netlist has no subcircuit {name}")
    return match.group(1)


def coil_values(netlist):
    """Differential inductance and series resistance of the coil subcircuit."""
    body = subckt_body(netlist, "coil")
    inductance = resistance = 0.0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "l":
            inductance += spice_number(fields[3])
        elif kind == "r":
            resistance += spice_number(fields[3])
    if inductance <= 0:
        raise SpiceError("coil subcircuit has no inductor")
    return inductance, resistance


def core_net(netlist, name, core="xcore"):
    """Name of a core net below the core instance, for the schematic or an extracted core.

    name is the schematic's path inside the core, for example bp or xu10/k. The schematic core
    holds the cell as an instance (net xcore.xu10.k); an extracted core is flat, and its nets
    read like xu10_k (net xcore.xu10_k).
    """
    body = subckt_body(netlist, "core").lower()
    if "/" not in name:
        return f"{core}.{name}"
    cell, net = name.split("/")
    if re.search(rf"(?m)^\s*{cell}\s", body):
        return f"{core}.{cell}.{net}"
    flat = f"{cell}_{net}"
    if re.search(rf"(?<![\w.]){flat}(?![\w.])", body):
        return f"{core}.{flat}"
    raise SpiceError(f"core has neither an instance {cell} nor a net {flat}")


# ---- decks and runs

def deck_header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def timing():
    period = 1.0 / F_DRIVE
    return period, period / POINTS


def simulate(folder, name, deck, outputs):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    before = os.times()
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted|"
                                        r"timestep too small", run.stdout + run.stderr):
        raise SpiceError(f"ngspice failed on {name}.sp (exit {run.returncode}); see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"ngspice wrote no {output} for {name}.sp; see {name}.log")
    after = os.times()
    return (after.children_user + after.children_system
            - before.children_user - before.children_system)
