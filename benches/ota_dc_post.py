"""OTA DC transfer post script: gm at zero input, gm flatness, HD3, offset.

Reads $SIGNOFF_DIR/ota_dc.dat (wrdata: vid iout; vid in V, iout in A,
positive when the OTA sources current into OUT).  Prints gm0_ns,
gm_dev_pct (|v| <= 150 mV), gm_dev165_pct (|v| <= 165 mV), hd3_dbc
(200 mVpp) and offset_mv; exits non-zero on any failure.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from recon.measure import gm0, gm_dev_pct, hd3_dbc, offset_mv, read_wrdata  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "ota_dc.dat"), ["vid", "iout"])
    v, i = d["vid"], d["iout"]
    figures = {
        "gm0_ns": gm0(v, i) * 1e9,
        "gm_dev_pct": gm_dev_pct(v, i, 0.150),
        "gm_dev165_pct": gm_dev_pct(v, i, 0.165),
        "hd3_dbc": hd3_dbc(v, i, 0.100),
        "offset_mv": offset_mv(v, i),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"ota_dc_post: {exc}", file=sys.stderr)
        sys.exit(1)
