"""Datasheet plots from the run folders of a finished `signoff run signoff/anavarlc.toml`."""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import core_post, waveform  # noqa: E402

OUT = ROOT / "doc" / "img"
CORNERS = (("slow", "tab:blue"), ("tt", "tab:green"), ("fast", "tab:red"))
SIZE = (7, 3.2)


def read_codes(path):
    if not path.is_file():
        raise SystemExit(f"plots: missing {path}")
    table = np.loadtxt(path)
    if table.shape != (256, 3):
        raise SystemExit(f"plots: {path} holds {table.shape}, not 256 codes")
    return table[:, 0].astype(int), table[:, 1]


def core_run(spec, corner, first_code):
    path = spec / "core" / f"{corner}_first_code_{first_code}" / "core_wave.txt"
    if not path.is_file():
        raise SystemExit(f"plots: missing {path}")
    data = {name.lower(): value for name, value in waveform.read_wrdata(path).items()}
    t = data["time"]
    vdiff = data["v(outp)"] - data["v(outn)"]
    return t, vdiff, waveform.envelope(t, vdiff)


def save(figure, name, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def frequency_plot(spec, label):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, colour in CORNERS:
        codes, freqs = read_codes(spec / "sweep" / f"{corner}_sample_1" / "codes.txt")
        axes.plot(codes, freqs / 1e9, colour, lw=1, label=corner)
    for edge in (5.15, 5.85):
        axes.axhline(edge, color="black", lw=0.6, ls=":")
    axes.set_xlim(0, 255)
    axes.set_xlabel("code D[7:0]")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("Frequency against code, sweep bench, mismatch sample 1", fontsize=9)
    save(figure, "frequency_code.png", label)


def step_plot(spec, label):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, colour in CORNERS:
        codes, freqs = read_codes(spec / "sweep" / f"{corner}_sample_1" / "codes.txt")
        order = np.argsort(codes)
        axes.plot(codes[order][:-1], np.diff(freqs[order]) / 1e6, colour, lw=0.8, label=corner)
    for edge in (2, 15):
        axes.axhline(edge, color="black", lw=0.6, ls=":")
    axes.set_xlim(0, 255)
    axes.set_ylim(0, 16)
    axes.set_xlabel("code n (step from n to n + 1)")
    axes.set_ylabel("step (MHz)")
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title("Step size, sweep bench, mismatch sample 1", fontsize=9)
    save(figure, "step_code.png", label)


def envelope_plot(spec, label):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, colour in CORNERS:
        _, _, (t_env, a_env) = core_run(spec, corner, 0)
        axes.plot((t_env - core_post.T_RAMP) * 1e9, a_env, colour, lw=1, label=corner)
    for when, text in ((core_post.T_STEP, "code 0 to 255"), (core_post.T_TEST, "TEST_EN")):
        axes.axvline((when - core_post.T_RAMP) * 1e9, color="grey", lw=0.8, ls="--")
        axes.text((when - core_post.T_RAMP) * 1e9 + 1, 0.1, text, fontsize=8, color="grey")
    for edge in (0.7, 0.9):
        axes.axhline(edge, color="black", lw=0.6, ls=":")
    axes.set_xlabel("time after the supply ramp (ns)")
    axes.set_ylabel("differential peak (V)")
    axes.set_ylim(0, 1.4)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Amplitude loop, core bench, first_code 0, extracted core", fontsize=9)
    save(figure, "core_envelope.png", label)


def startup_plot(spec, label):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    t, vdiff, _ = core_run(spec, "tt", 0)
    keep = t < core_post.T_RAMP + 12e-9
    axes.plot((t[keep] - core_post.T_RAMP) * 1e9, vdiff[keep], lw=0.6)
    axes.set_xlabel("time after the supply ramp (ns)")
    axes.set_ylabel("OUTP - OUTN (V)")
    axes.set_title("Start-up at typical, code 0, extracted core", fontsize=9)
    save(figure, "core_startup.png", label)


def phase_noise_plot(spec, label):
    path = spec / "model" / "tt" / "model_params.json"
    if not path.is_file():
        raise SystemExit(f"plots: missing {path}")
    record = json.loads(path.read_text())
    leeson, terms = record["leeson"], record["phase_noise"]
    offsets = np.logspace(4, 8, 81)
    f0, q = leeson["f0"], leeson["q_loaded"]
    floor = 2 * leeson["noise_factor"] * leeson["kt"] / leeson["p_sig"]
    noise = 10 * np.log10(floor * (1 + (f0 / (2 * q * offsets)) ** 2))
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.semilogx(offsets, noise, color="tab:blue", lw=0.6, ls=":")

    # the bench's terms at its three offsets
    points = terms["offsets"]
    names = {"pair": "pair, tank, feeds (Leeson)", "vb": "VB", "loop": "amplitude loop",
             "top_bound": "top source (bound)"}
    colours = {"pair": "tab:blue", "vb": "tab:green", "loop": "tab:orange", "top_bound": "tab:grey"}
    for name, values in terms["terms_dbc"].items():
        axes.semilogx(points, values, "o-", ms=3, lw=0.8, color=colours.get(name),
                      label=names.get(name, name))
    axes.semilogx(points, terms["total_dbc"], "s-", ms=3, lw=1.4, color="black", label="total")
    axes.plot([1e6], [-110], "rx")
    axes.annotate("limit, 1 MHz", (1e6, -110), (1.5e6, -100), fontsize=8)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(f"Phase-noise estimate by term at {f0 / 1e9:.3f} GHz, typical, model bench",
                   fontsize=9)
    save(figure, "phase_noise.png", label)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "anavarlc"),
                        help="the configuration's run folder")
    parser.add_argument("--label", required=True, help="the run named under each plot")
    args = parser.parse_args()
    spec = pathlib.Path(args.run) / "spec"
    OUT.mkdir(parents=True, exist_ok=True)
    for plot in (frequency_plot, step_plot, envelope_plot, startup_plot, phase_noise_plot):
        plot(spec, args.label)
