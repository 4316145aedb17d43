#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bandwidth.py : loop bandwidth and margin of the model, no noise runs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from pllbench import loopmodel, response, spice  # noqa: E402


def main():
    corner = spice.Corner()
    found = loopmodel.measured(corner, corner.folder / "bandwidth", with_lock_points=True)
    p = found["parameters"]

    print(f"band_code = {found['code']}")
    print(f"lock_vint_v = {found['vint']:.4f}")
    print(f"kp_mhz_per_v = {p.kp_hz_per_v / 1e6:.2f}")
    print(f"ip_ua = {p.ip_a * 1e6:.2f}")
    print(f"r_kohm = {p.r_ohm / 1e3:.3f}")
    print(f"ip_r_v = {p.ip_a * p.r_ohm:.4f}")
    print("\n".join(response.response_lines(found["response"])))
    print("\n".join(loopmodel.loaded_lines(found)))

    # the same worst lock point as the model bench's rows
    worst = loopmodel.worst_lock_point(found)
    print("\n".join(loopmodel.worst_lines(worst)))
    print("\n".join(loopmodel.lock_point_lines(worst, found["surface"])))
    for vint, each in worst["sets"].items():
        model.save(each, corner.folder / f"{loopmodel.lock_name(vint)}.json")
    spice.print_cpu()


if __name__ == "__main__":
    main()
