#!/usr/bin/env python3
# ============================================================================
# plot_channel.py : trace loss and step plots for the channel note
# ============================================================================
# usage: tools/plots/plot_channel.py [LOSS_RUN [STEP_RUN]]
# Run bench/sim on channel_loss.sp and channel_step.sp at tt first.
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

top = Path(__file__).resolve().parents[2]
loss_run = Path(sys.argv[1]) if len(sys.argv) > 1 else top / "build/sim/channel_loss_tt"
step_run = Path(sys.argv[2]) if len(sys.argv) > 2 else top / "build/sim/channel_step_tt"
plots = top / "doc/plots"


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def plot_loss():
    columns = read_columns(loss_run / "channel_loss.dat")
    frequency = columns["frequency"]
    loss = -columns["s21_db"]
    coupled = -columns["s21_coupled_db"]
    loss_800 = np.interp(800e6, frequency, loss)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency / 1e9, loss, label="single line (trace1)")
    axes.semilogx(frequency / 1e9, coupled, "--", label="victim (trace3)")
    axes.plot(0.8, loss_800, "o", color="black")
    axes.annotate(f"{loss_800:.2f} dB at 800 MHz", (0.8, loss_800),
                  xytext=(10, -15), textcoords="offset points")
    axes.set_xlim(0.01, 5)
    axes.set_xticks([0.01, 0.1, 0.4, 0.8, 1.6, 5])
    axes.set_xticklabels(["0.01", "0.1", "0.4", "0.8", "1.6", "5"])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Interposer trace between 50 ohm ports")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(plots / "channel_loss.png")
    plt.close(figure)


def plot_step():
    columns = read_columns(step_run / "channel_step.dat")
    time_ns = columns["time"] * 1e9

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(time_ns, columns["v(far_step)"] * 1e3, label="400 mV step")
    axes.plot(time_ns, columns["v(far_pulse)"] * 1e3, label="625 ps pulse")
    axes.axhline(400, color="gray", linewidth=0.5)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlim(0, 3)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("far-end pad (mV)")
    axes.set_title("Trace from 40 ohm, 80 ps driver, 200 fF at each end")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(plots / "channel_step.png")
    plt.close(figure)


plots.mkdir(parents=True, exist_ok=True)
plot_loss()
plot_step()
