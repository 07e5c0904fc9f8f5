"""A small stand-in for simq.model.Loop, used only to exercise the logic before the fitted model exists."""

import math

TRIM_STEP = 0.0044
PUMP_STEP_V = 0.1
FILTER_SHARE = 0.05
DELAY_MID = 230e-12
BAND_RATIO = 1.16
DELAY_SLOPE = 0.4287
TAPS = {1: 10 / 36, 2: 24 / 36, 3: 13 / 36, 4: 21 / 36}


class ModelError(ValueError):
    pass


def fit_for(corner):
    scale = {"tt": 1.0, "ss": 1.15, "ff": 0.8}[corner]
    vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    return {"corner": corner, "vdd": vdd, "delay_scale": scale, "source": "stand-in"}


def load_fit(source):
    if not isinstance(source, dict) or "delay_scale" not in source:
        raise ModelError("stand-in fit lacks delay_scale")
    return dict(source)


class Loop:
    def __init__(self, fit, fin, *, vctrl=None, vdcc=None, lane0_error_deg=0.0,
                 sensor_offset_deg=(0.0, 0.0), duty_in=0.45):
        self.vdd = fit["vdd"]
        self.scale = fit["delay_scale"]
        self.period = 1.0 / fin
        self.vctrl = self.vdd / 2 if vctrl is None else float(vctrl)
        self.vdcc = self.vdd / 2 if vdcc is None else float(vdcc)
        self.lane0_error_deg = lane0_error_deg
        self.sensor_offset_deg = tuple(sensor_offset_deg)
        self.duty = duty_in
        self.time = 0.0
        self.filtered_vctrl = self.vctrl
        self.filtered_latch = 0.0
        self.filtered_xor = 0.0
        self.delay = 0.0
        self.phase_deg = 0.0
        self._update_delay(4)

    def _update_delay(self, band):
        self.delay = self.scale * DELAY_MID * BAND_RATIO ** band * math.exp(-DELAY_SLOPE * (self.vctrl - 0.85))
        self.phase_deg = 360.0 * self.delay / self.period + self.lane0_error_deg

    def half_period(self, *, band, trim, swap, preset, dcc_en, sel, pd):
        self.time += self.period / 2
        if pd:
            return
        if preset:
            self.vctrl = self.vdd * 9 / 17
        self._update_delay(band)
        share = (self.delay / self.period) % 1.0
        xor_duty = 2 * share if share < 0.5 else 2 - 2 * share
        if not preset:
            step = PUMP_STEP_V * (2 * xor_duty - 1 + trim * TRIM_STEP)
            self.vctrl = min(max(self.vctrl + step, 0.0), self.vdd)
        error = self.phase_deg - 90.0
        reading = (error if not swap else -error) + self.sensor_offset_deg[1 if swap else 0]
        self.filtered_latch += FILTER_SHARE * (reading - self.filtered_latch)
        self.filtered_xor += FILTER_SHARE * ((xor_duty - 0.5) - self.filtered_xor)
        self.filtered_vctrl += FILTER_SHARE * (self.vctrl - self.filtered_vctrl)
        if dcc_en:
            self.duty += 0.05 * (0.5 - self.duty)

    def clk8_cycle(self, *, band, trim, swap, preset, dcc_en, sel, pd):
        for _ in range(16):
            self.half_period(band=band, trim=trim, swap=swap, preset=preset, dcc_en=dcc_en, sel=sel, pd=pd)
        if sel in TAPS:
            return int(self.filtered_vctrl > TAPS[sel] * self.vdd)
        if sel == 5:
            return int(self.filtered_xor > 0)
        return int(self.filtered_latch > 0)
