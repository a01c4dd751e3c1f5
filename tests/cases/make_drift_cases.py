"""Writes the drift case's synthetic ring records in this folder, never edited by hand."""

import copy
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
VS_MIN, VS_MAX = 0.45, 0.684
THRESHOLD, ALPHA = 0.3, 2.0

# band 1 at vs_max: 720 MHz at 0 C and 480 MHz at 100 C, so 600 MHz is met there at 50 C
SHAPE = (VS_MAX - THRESHOLD) ** ALPHA / VS_MAX
BAND_SCALES = (0.5, 1.0, 1.5, 1.7)


def end(temp, band1_hz):
    gain = band1_hz / SHAPE
    return {"temp": temp, "preset_swing_v": VS_MAX,
            "bands": [{"gain": gain * scale, "threshold": THRESHOLD, "alpha": ALPHA} for scale in BAND_SCALES]}


def main():
    record = {"generator": "tests/cases/make_drift_cases.py", "corner": "tt", "vdd": 1.2,
              "window": {"vs_min": VS_MIN, "vs_max": VS_MAX},
              "ends": [end(0.0, 720e6), end(100.0, 480e6)]}
    text = json.dumps(record, indent=2) + "\n"
    (HERE / "drift_edge.json").write_text(text)

    # the hot end without its preset level
    missing = copy.deepcopy(record)
    del missing["ends"][1]["preset_swing_v"]
    (HERE / "drift_missing.json").write_text(json.dumps(missing, indent=2) + "\n")

    # cut inside the second end, as a run stopped while writing
    (HERE / "drift_truncated.json").write_text(text[:text.index('"alpha"', len(text) // 2) + 9])

    # the fit bench's files and the startup bench's summary lines, as make drift_fits reads them
    for item in record["ends"]:
        temp = item["temp"]
        fit = {"generator": "model/drift_fit.py", "corner": "tt", "vdd": 1.2, "temp": temp,
               "window": record["window"],
               "bands": [{**band, "error_pct": 0.1, "freq": [1e8, 2e8, 3e8, 4e8]} for band in item["bands"]]}
        (HERE / f"drift_fit_{temp:.0f}.json").write_text(json.dumps(fit, indent=2) + "\n")
        (HERE / f"drift_startup_{temp:.0f}.log").write_text(
            f"startup tt temp={temp:.1f}: t_probe=2.4e-07, startup_ns=671.06, preset_error_mv=-2.5\n"
            f"Not a sign-off.\n")
    (HERE / "drift_startup_garbled.log").write_text(
        "startup tt temp=100.0: t_probe=2.4e-07, startup_ns=671.06, preset_error_mv=-2.x5\n")


if __name__ == "__main__":
    main()
