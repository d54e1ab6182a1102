"""SNDR of coherent sine records."""

import numpy as np

from . import MeasurementError


def sndr_db(codes, signal_bin=None):
    """Return the SNDR in dB of a coherent record, with the signal bin found if not given."""
    samples = np.asarray(codes, dtype=float)
    count = len(samples)
    if count < 8:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    ac = samples - samples.mean()
    power = np.abs(np.fft.rfft(ac)) ** 2 / count**2
    power[1:(count + 1) // 2] *= 2
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:])) + 1
    if not 0 < signal_bin < len(power):
        raise MeasurementError(f"signal bin {signal_bin} outside the spectrum")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("no signal in the record")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def spectrum_dbfs(codes, full_scale_codes=256):
    """Return bin numbers and the one-sided power of each bin in dB of a full-scale sine."""
    samples = np.asarray(codes, dtype=float)
    count = len(samples)
    ac = samples - samples.mean()
    power = np.abs(np.fft.rfft(ac)) ** 2 / count**2
    power[1:(count + 1) // 2] *= 2
    full_scale = (full_scale_codes / 2) ** 2 / 2
    return np.arange(len(power)), 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def plot_spectrum(codes, path, title):
    """Write a PNG of the record's spectrum."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bins, level = spectrum_dbfs(codes)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(bins[1:], level[1:], marker="o", markersize=3, linewidth=1)
    axes.set_xlabel("bin")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-100, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
