# ==========================================================================
# plot.py  eye and transimpedance plots
# ==========================================================================
"""Eyes folded over two unit intervals around the sampling instant, and transimpedance curves."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def eye_axes(ax, t, v, ui, start, skip, count, delay):
    t, v = np.asarray(t), np.asarray(v)
    t0 = start + skip * ui + delay - ui
    for k in range(count - 1):
        a = t0 + k * ui
        sel = (t >= a) & (t <= a + 2 * ui)
        ax.plot((t[sel] - a) * 1e12, v[sel] * 1e3, color="tab:blue", lw=0.5, alpha=0.5)
    ax.axvline(ui * 1e12, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("v(outp) - v(outn) (mV)")
    ax.grid(alpha=0.3)


def eye_plot(path, t, v, ui, start, skip, count, delay, title):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    eye_axes(ax, t, v, ui, start, skip, count, delay)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def zt_axes(ax, curves):
    """Transimpedance against frequency; curves: [(label, f, |Zt|)]."""
    for label, f, z in curves:
        ax.semilogx(f, 20 * np.log10(z), label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|v(outp) - v(outn)| / Ipd (dBohm)")
    ax.set_ylim(bottom=40)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)


def zt_plot(path, curves, title):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    zt_axes(ax, curves)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
