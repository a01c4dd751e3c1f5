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


if __name__ == "__main__":
    main()
