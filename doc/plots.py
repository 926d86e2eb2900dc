"""Datasheet plots from a finished `signoff run` of signoff/anavarlc.toml (schematic figures)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import core_post, waveform  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "anavarlc" / "spec" / "core"
OUT = ROOT / "doc" / "img"


def core_run(corner, first_code):
    data = waveform.read_wrdata(RUNS / f"{corner}_first_code_{first_code}" / "core_wave.txt")
    data = {name.lower(): value for name, value in data.items()}
    t = data["time"]
    vdiff = data["v(outp)"] - data["v(outn)"]
    return t, vdiff, waveform.envelope(t, vdiff)


def envelope_plot():
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner, colour in (("slow", "tab:blue"), ("tt", "tab:green"), ("fast", "tab:red")):
        t, vdiff, (t_env, a_env) = core_run(corner, 0)
        axes.plot((t_env - core_post.T_RAMP) * 1e9, a_env, colour, lw=1, label=corner)
    for when, text in ((core_post.T_STEP, "code 0 to 255"), (core_post.T_TEST, "TEST_EN")):
        axes.axvline((when - core_post.T_RAMP) * 1e9, color="grey", lw=0.8, ls="--")
        axes.text((when - core_post.T_RAMP) * 1e9 + 1, 0.1, text, fontsize=8, color="grey")
    axes.axhline(0.6, color="black", lw=0.6, ls=":")
    axes.set_xlabel("time after the supply ramp (ns)")
    axes.set_ylabel("differential peak (V)")
    axes.set_ylim(0, 1.4)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Core bench, first_code 0, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "core_envelope.png")


def startup_plot():
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    t, vdiff, _ = core_run("tt", 0)
    keep = t < core_post.T_RAMP + 12e-9
    axes.plot((t[keep] - core_post.T_RAMP) * 1e9, vdiff[keep], lw=0.6)
    axes.set_xlabel("time after the supply ramp (ns)")
    axes.set_ylabel("OUTP - OUTN (V)")
    axes.set_title("Start-up at typical, code 0, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "core_startup.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    envelope_plot()
    startup_plot()
