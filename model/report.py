# ------------------------------------------------------------------------------
# report.py : figures of the model bench
# ------------------------------------------------------------------------------

from . import loop, noise, ripple


def report(p):
    """Printed lines of the model bench, as name = value."""
    fc, margin = loop.crossover(p)
    lines = [
        f"bandwidth_mhz = {fc / 1e6:.3f}",
        f"phase_margin_deg = {margin:.2f}",
    ]

    shares = noise.jitter(p)
    lines.append(f"jitter_ps = {shares['total']:.4f}")
    lines += [f"jitter_share_{name}_ps = {shares[name]:.4f}" for name in noise.SOURCES]

    paths = ripple.ripple_pp_ps(p)
    lines.append(f"ripple_jitter_pp_ps = {paths['total']:.4f}")
    lines += [f"ripple_share_{name}_pp_ps = {paths[name]:.4f}" for name in ripple.PATHS]
    return lines
