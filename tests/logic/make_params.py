"""Write tests/cases/logic_params.json, the fixed typical parameters of the logic bench."""

import json
import math
import os

import numpy as np

UI_PS = 100.0
STEP_PS = 1.0

# Pulse at the sampler input at typ, design bench of the CTLE: peak 206.2 mV at 409.3 ps
# after the centre of the sent bit, cursors at whole UI from the peak.
PEAK_AFTER_CENTRE_PS = 409.3
CURSORS_MV = {-2: 0.0, -1: 4.9, 0: 206.2, 1: -23.7, 2: -28.2, 3: -2.6, 4: 0.0}

# Oscillator map at typ, the model bench's map on the schematic with the bias block (signoff sim
# of the model bench at typ with the fine DAC on its own reference)
POINTS = [
    [0, 128, 6.19689], [6, 128, 5.60771], [12, 128, 5.12872], [13, 128, 5.05128],
    [14, 0, 4.67977], [14, 128, 4.98004], [14, 255, 5.29267], [15, 128, 4.90639],
    [18, 128, 4.72588], [24, 128, 4.37912], [31, 128, 4.01653],
]

# Ring at a fixed band and mid code at -40, 25 and 105 C, make vco-temp on the ring with the
# temperature slope in its main sources, the 11.9 fF band bank and the fine DAC on its own
# reference (tt band 13, ss band 3, ff band 28)
TEMPERATURE_GHZ = {
    "tt": [[-40, 4.9548], [25, 5.0480], [105, 5.0500]],
    "ss": [[-40, 4.9443], [25, 5.0088], [105, 4.9832]],
    "ff": [[-40, 4.9212], [25, 5.0430], [105, 5.0696]],
}

# Fine DAC reference after its bypass opens, model bench at typ: the gate line falls by the
# cells' leakage drop with a time constant of 1.77 us, so the ring starts 144 ppm above its
# final frequency and slows towards it. Quoted at the first settle's end, 320 refclk cycles
# after bias_ready.
DAC_REFERENCE = {"tau_us": 1.77, "residual_ppm": 144.0, "residual_at_us": 2.048}

# I-to-Q phase and I duty error at the sampler clock pins, model bench at typ (clocking parent
# with its loads and the Q clock's matched load); the duty error came out as 2.9e-5
IQ_PHASE_DEG = 89.96
I_DUTY_ERROR = 0.0


def hermite(times, knots, values):
    """Catmull-Rom curve through the cursor values."""
    slopes = np.gradient(values, knots)
    result = np.zeros_like(times)
    for index in range(len(knots) - 1):
        low, high = knots[index], knots[index + 1]
        inside = (times >= low) & (times <= high)
        span = high - low
        u = (times[inside] - low) / span
        result[inside] = ((2 * u**3 - 3 * u**2 + 1) * values[index]
                          + (u**3 - 2 * u**2 + u) * span * slopes[index]
                          + (-2 * u**3 + 3 * u**2) * values[index + 1]
                          + (u**3 - u**2) * span * slopes[index + 1])
    return result


def pulse():
    peak_ps = UI_PS / 2 + PEAK_AFTER_CENTRE_PS
    knots = np.array([peak_ps + UI_PS * cursor for cursor in sorted(CURSORS_MV)])
    values = np.array([CURSORS_MV[cursor] for cursor in sorted(CURSORS_MV)])
    times = np.arange(knots[0], knots[-1] + STEP_PS / 2, STEP_PS)
    return float(knots[0]), hermite(times, knots, values)


def bathtub(t0_ps, mv, noise_mv):
    """Peak-distortion eye against sampling phase with Gaussian noise, for the figures
    command's own tests. The model writes the real one."""
    times = t0_ps + np.arange(len(mv)) * STEP_PS
    peak = times[int(np.argmax(mv))]
    points = []
    for offset in np.arange(-0.5, 0.501, 0.05):
        at = peak + offset * UI_PS + UI_PS * np.arange(-6, 7)
        cursors = np.interp(at, times, mv, left=0.0, right=0.0)
        half_eye = cursors[6] - np.abs(np.delete(cursors, 6)).sum()
        if half_eye <= 0:
            log10_ber = -0.3
        else:
            q = half_eye / noise_mv
            log10_ber = max(math.log10(0.5 * math.erfc(q / math.sqrt(2)) + 1e-300), -40.0)
        points.append([round(float(offset), 3), round(log10_ber, 3)])
    return points


def main():
    t0_ps, mv = pulse()
    noise_mv = 1.23
    params = {
        "note": ("Written by tests/logic/make_params.py. No model run existed when it was "
                 "written, so the typical-corner values come from the design notes of the CTLE "
                 "and the oscillator: the pulse is a cubic curve through the cursors of the CTLE "
                 "design bench at typ, the noise is "
                 "its .noise figure at the sampler input, the map points are the vco bench at "
                 "typ, the VCC pushing is the clocking parent at typ (5.034 GHz at 2.49 V, "
                 "4.966 GHz at 2.51 V). The I-to-Q phase was added later from the model bench at typ. "
                 "Phase noise and random jitter are assumed. The supply "
                 "ripple is left at zero so that the cases judge the logic; with the measured "
                 "pushing, 1 mV at 10 MHz alone moves the sampling phase by about 0.11 UI, which "
                 "the model bench carries. The bathtub is a peak-distortion estimate made here, "
                 "not the model's. The ring's drift over temperature is make vco-temp at tt, ss "
                 "and ff (band and mid code fixed), and the DAC reference's settling comes from "
                 "the first run of its filtered reference (time constant 1.5 to 2.6 us, residual "
                 "80 to 200 ppm after the bypass opens), at the slow and large ends."),
        "corner": "typ",
        "source": "schematic with wire loads",
        "ui_ps": UI_PS,
        "pulse": {"t0_ps": round(t0_ps, 3), "step_ps": STEP_PS, "mv": [round(float(v), 3) for v in mv]},
        "noise_mv_rms": noise_mv,
        "rj_ui_rms": 0.01,
        "sampler_offsets_mv": [0.0, 0.0, 0.0, 0.0],
        "oscillator": {
            "points": POINTS,
            "phase_noise_dbc_hz_1mhz": -90.0,
            "pushing_ppm_per_mv": -680.0,
            "ripple_mv": 0.0,
            "ripple_mhz": 10.0,
            "iq_phase_deg": IQ_PHASE_DEG,
            "i_duty_error": I_DUTY_ERROR,
            "temperature": {"corner": "tt", "corners": TEMPERATURE_GHZ},
            "dac_reference": DAC_REFERENCE,
        },
        "bathtub": bathtub(t0_ps, mv, noise_mv),
    }
    path = os.path.join(os.path.dirname(__file__), "..", "cases", "logic_params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
