"""The ring's band fits at signoff's corner and temperature, for the drift case."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, fits, spice, tuning  # noqa: E402
from model import measure as waveforms  # noqa: E402


def main():
    at = spice.corner()
    folder = at["dir"]
    vs_min, vs_max = blocks.window(at["vdd"])

    # The preset run of the model bench stops on a too small timestep at tt, 125 C, so the
    # preset level comes from the startup bench at the same temperature instead.
    band_fits, band_cpu = blocks.bands(at, folder / "bands")

    ring = {
        "generator": "model/drift_fit.py",
        "corner": at["name"],
        "vdd": at["vdd"],
        "temp": at["temp"],
        "window": {"vs_min": vs_min, "vs_max": vs_max},
        "bands": [{name: item[name] for name in ("gain", "threshold", "alpha", "error_pct", "freq")}
                  for item in band_fits],
    }
    (folder / "ring.json").write_text(json.dumps(ring, indent=2) + "\n")

    for band, item in enumerate(band_fits):
        print(f"band{band}_low_mhz = {item['freq'][0] / 1e6:.6g}")
        print(f"band{band}_high_mhz = {item['freq'][-1] / 1e6:.6g}")
        print(f"fit_error_band{band}_pct = {item['error_pct']:.6g}")
    print(f"bands_cpu_s = {band_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, tuning.FitError, fits.FitError, waveforms.MeasureError) as error:
        print(f"drift fit failed: {error}", file=sys.stderr)
        sys.exit(1)
