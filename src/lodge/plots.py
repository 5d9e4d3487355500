"""PNG figures beside report.md (matplotlib, Agg backend, fixed metadata so files are reproducible)."""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402

_META = {"Software": None}  # no version/date stamp in the PNG: same inputs, same bytes


def _save(fig, path: Path) -> Path:
    path = Path(path)
    fig.tight_layout()
    fig.savefig(path, dpi=110, metadata=_META)
    plt.close(fig)
    return path


def ron_curves(curves: dict, path: Path, span=None, title="Ron(Vin)", ylim_ohm=None) -> Path:
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for label, (vin, ron) in curves.items():
        ax.semilogy(vin, ron, label=label)
    if span:
        ax.axvspan(*span, color="0.9", zorder=0, label="input span")
    if ylim_ohm:
        ax.set_ylim(*ylim_ohm)
    ax.set_xlabel("Vin (V)")
    ax.set_ylabel("Ron (ohm)")
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, ncol=2)
    return _save(fig, path)


def spectra(records: dict, plan, path: Path, title="Spectrum of held samples") -> Path:
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for label, samples in records.items():
        power = measure.spectrum(samples)
        db = 10 * np.log10(np.maximum(power / power[plan.m], 1e-20))
        freq = np.arange(len(power)) / len(samples) * 10.0  # MHz at fs = 10 MS/s
        metrics = measure.spectral_metrics(samples, plan.m)
        ax.plot(freq[1:], db[1:], marker=".", label=f"{label}: SFDR {metrics['sfdr_db']:.1f} dB")
    ax.set_xlabel("frequency (MHz), fs = 10 MS/s")
    ax.set_ylabel("dBc")
    ax.set_ylim(-140, 5)
    ax.set_title(f"{title} (N = {plan.n}, M = {plan.m}, fin = {plan.fin_hz / 1e6:.4f} MHz)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    return _save(fig, path)


def xy(curves: dict, path: Path, xlabel: str, ylabel: str, title: str, logx=False, logy=False, hlines=None,
       markers=True) -> Path:
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for label, (x, y) in curves.items():
        ax.plot(x, y, marker="o" if markers else None, label=label)
    for label, value in (hlines or {}).items():
        ax.axhline(value, color="k", linestyle="--", linewidth=1, label=label)
    ax.set_xscale("log" if logx else "linear")
    ax.set_yscale("log" if logy else "linear")
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    return _save(fig, path)


def histogram(values: np.ndarray, path: Path, xlabel: str, title: str, limit: float | None = None) -> Path:
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.hist(values, bins=min(12, max(4, len(values) // 3)), color="C0", edgecolor="k")
    if limit is not None:
        for v in (-limit, limit):
            ax.axvline(v, color="r", linestyle="--", linewidth=1)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("seeds")
    ax.set_title(title)
    ax.grid(True, alpha=0.3)
    return _save(fig, path)
