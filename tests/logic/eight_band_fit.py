"""Eight-band fit in the model's format, written by hand for tests of the logic's runner."""

import math

VDD = 1.8
POINTS = [round(0.1 * k, 2) for k in range(19)]
CURRENT = 100e-6
LSB = 0.0044
TRIM_CODES = list(range(-8, 8))


def delay_s(band, vctrl, scale=1.0):
    return scale * 230e-12 * 1.16 ** band * math.exp(-0.4287 * (vctrl - 0.85))


def fit(scale=1.0):
    bands = list(range(8))
    delays = [[delay_s(band, v, scale) for v in POINTS] for band in bands]
    return {
        "corner": "tt", "vdd": VDD, "source": "hand-written", "run": "tests/logic/eight_band_fit.py",
        "delay": {"bands": bands, "vctrl_v": POINTS, "rise_s": delays, "fall_s": delays},
        "pump": {"bands": bands, "vctrl_v": POINTS,
                 "up_a": [[CURRENT] * len(POINTS) for _ in bands],
                 "down_a": [[CURRENT] * len(POINTS) for _ in bands]},
        "trim": {"bands": bands, "codes": TRIM_CODES, "vctrl_v": 0.85,
                 "current_a": [[code * LSB * CURRENT for code in TRIM_CODES] for _ in bands],
                 "icp_a": [CURRENT for _ in bands]},
        "preset": {"search_v": VDD * 9 / 17, "tau_s": 2e-9, "release_step_v": -0.05},
        "loop_capacitor": {"capacitance_f": 1.5e-12, "vctrl_v": 0.85},
        "detector": {"fin_hz": [500e6, 800e6], "offset_deg": [0.0, 0.0]},
        "dcc": {"fin_hz": [500e6], "vdcc_v": [0.5, 0.9, 1.3], "duty": [[0.40, 0.48, 0.56]],
                "duty_in": 0.45, "input_gain": [1.0], "rate_v_per_s": -12.5e6,
                "balance_duty": 0.5, "preset_v": 0.9},
        "sensor": {"nominal": True, "latch_poles_s": [8e-9, 12e-9], "xor_poles_s": [8e-9, 12e-9],
                   "vctrl_pole_s": 7.5e-9,
                   "taps": {"001": 10 / 36, "010": 24 / 36, "011": 13 / 36, "100": 21 / 36}},
    }
