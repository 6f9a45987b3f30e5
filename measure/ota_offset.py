"""Offset and trim step of the three otas."""
import os

from measure.common import MeasureError, emit, main, read_table

OTAS = ("o1", "o2", "ob")
CODES = (0, 63, 64, 127)


def check_codes(codes):
    # check the rows hold codes 0, 63, 64 and 127 in order
    if len(codes) != len(CODES) or any(abs(c - k) > 1e-6 for c, k in zip(codes, CODES)):
        raise MeasureError(f"codes {codes}, expected {list(CODES)}")


def trim(v, i):
    """Figures of one ota from its input-referred output v (V) and differential trim current i (A)
    at CODES. The offset is taken at zero differential trim current, along the line through codes
    0 and 127, so the trim DAC's own mid-code error stays out of it."""
    v0, v63, v64, v127 = v
    span = v127 - v0
    di = i[3] - i[0]
    if span == 0 or di == 0:
        raise MeasureError("the trim moves nothing")
    slope = span / di
    vmid = (v63 + v64) / 2
    vos = vmid - slope * (i[1] + i[2]) / 2
    return {
        "vos_mv": vos * 1e3,
        "vos_mid_mv": vmid * 1e3,
        "step_mv": span / 127 * 1e3,
        "mid_step_mv": (v64 - v63) * 1e3,
        "span_mv": min(abs(v0 - vmid), abs(v127 - vmid)) * 1e3,
        "mv_per_ua": slope * 1e-3,
    }


def figures(d):
    """Every figure of one run, by name."""
    check_codes(d["code"])
    out = {}
    for name in OTAS:
        for k, x in trim(d[f"vi_{name}"], d[f"i_{name}"]).items():
            out[f"{name}_{k}"] = x
    return out


def run(folder):
    cols = ["code"] + [f"vi_{n}" for n in OTAS] + [f"i_{n}" for n in OTAS]
    d = read_table(os.path.join(folder, "ota_offset.dat"), cols)
    for name, value in figures(d).items():
        emit(name, value)


if __name__ == "__main__":
    main(run)
