"""Loop fit bench: the blocks that set the loop gain at 500 MHz, and the fitted linear loop"""

import sys
from pathlib import Path

import blocks
import fits
import measure
import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_linear  # noqa: E402

TARGET = 500e6


def main():
    env = spice.corner()
    print(f"loop fit at {env['name']}: survey, filter, tuning gain and sampler at {TARGET / 1e6:.0f} MHz",
          flush=True)

    # the same block runs and fit as the blocks bench, at one target and without the pump
    # The survey stops at the first band well below the target: its bands run as in the whole survey, and the
    # slower ones served only the other targets and the cold start.
    codes = blocks.bracketing_codes((TARGET,), env["name"])
    # This bench prints no large-signal row, so its sampler sweep stops once the figures near the zero are read, and
    # it reads no next band, which only a band that misses the target would use.
    _, _, filtered, gains, sampled = blocks.loop_blocks(env, targets=(TARGET,), with_pump=False, survey_codes=codes,
                                                        large_signal=None, next_band=False)
    params = blocks.loop_params(gains[TARGET], sampled[TARGET], filtered)
    figures = loop_linear.loop_figures(params)

    tag = f"{TARGET / 1e6:.0f}"
    print(f"band_{tag} = {gains[TARGET]['code']}")
    print(f"kv_rel_{tag} = {gains[TARGET]['kv_rel']:.4f}")
    print(f"kv_drift_{tag}_ppm = {gains[TARGET]['drift'] * 1e6:.1f}")
    print(f"slope_{tag}_v_per_ns = {sampled[TARGET]['slope'] / 1e9:.3f}")
    print(f"hold_share_{tag} = {sampled[TARGET]['hold_share']:.4f}")
    print(f"window_share_{tag} = {sampled[TARGET]['window_share']:.4f}")
    print(f"filter_r_kohm = {filtered['r'] / 1e3:.3f}")
    print(f"crossover_{tag}_mhz = {figures['crossover_hz'] / 1e6:.4f}")
    print(f"phase_margin_{tag}_deg = {figures['phase_margin_deg']:.2f}")
    print(f"bw_{tag}_mhz = {figures['bandwidth_hz'] / 1e6:.4f}")
    print(f"peaking_{tag}_db = {figures['peaking_db']:.3f}")


if __name__ == "__main__":
    spice.run_bench(main, (loop_linear.LoopError, fits.FitError, blocks.BenchError, measure.MeasureError))
