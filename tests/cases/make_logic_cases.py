"""Writes the logic bench's case files from the block benches' fits, never edited by hand."""

import argparse
import copy
import json
import sys
from fractions import Fraction
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from model import tuning  # noqa: E402

RATIOS = (8, 10, 12)
BANDS = (0, 1, 2, 3)
ANSWERS = (0, 1, 2, 3, "cal_fail")
MARGIN = Fraction(5, 32)
SCALES = [index / 1000 for index in range(200, 1001)]


def load(path):
    params = json.loads(Path(path).read_text())
    missing = [key for key in ("corner", "reference_hz", "bands", "preset") if key not in params]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if len(params["bands"]) != len(BANDS):
        raise ValueError(f"{path} has {len(params['bands'])} bands, not {len(BANDS)}")
    return params


def band_frequency(params, band, scale=1.0):
    item = params["bands"][band]
    return scale * float(tuning.frequency(params["preset"]["swing_v"], item["gain"], item["threshold"],
                                          item["alpha"]))


def answer(params, ratio, margin, scale=1.0):
    """The lowest band that reaches the target with the margin at the preset swing, or CAL_FAIL."""
    target = ratio * params["reference_hz"] * (1 + margin)
    for band in BANDS:
        if band_frequency(params, band, scale) >= target:
            return band
    return "cal_fail"


def answers(params, margin, scale=1.0):
    return {ratio: answer(params, ratio, margin, scale) for ratio in RATIOS}


def slow_scale(typical, others, margin):
    """The gain scale in the middle of the widest range that lets every answer occur."""
    reached = {value for params in others for value in answers(params, margin).values()}
    good = [scale for scale in SCALES
            if reached | set(answers(typical, margin, scale).values()) >= set(ANSWERS)]
    if not good:
        return None
    runs, run = [], [good[0]]
    for scale in good[1:]:
        if scale - run[-1] > 0.0015:
            runs.append(run)
            run = []
        run.append(scale)
    runs.append(run)
    widest = max(runs, key=len)
    return widest[len(widest) // 2]


def case(params, margin, scale, source):
    data = copy.deepcopy(params)
    for item in data["bands"]:
        item["gain"] *= scale
    data["generator"] = "tests/cases/make_logic_cases.py"
    data["fit"] = {"generator": params.get("generator"), "source": source, "gain_scale": scale}
    data["search_margin"] = float(margin)
    data["answers"] = {str(ratio): value for ratio, value in answers(params, margin, scale).items()}
    return data


def main(argv):
    parser = argparse.ArgumentParser(description="logic bench case files from the block benches' fits")
    for corner in ("tt", "ss", "ff"):
        parser.add_argument(f"--{corner}", default=str(HERE / f"blocks_{corner}.json"),
                            help=f"params.json of the blocks bench at {corner}")
    parser.add_argument("--margin", type=Fraction, default=MARGIN, help="search margin, 5/32 by default")
    parser.add_argument("--out", default=str(HERE), help="folder for the case files")
    args = parser.parse_args(argv[1:])

    fitted = {corner: load(getattr(args, corner)) for corner in ("tt", "ss", "ff")}
    scale = slow_scale(fitted["tt"], [fitted["ss"], fitted["ff"]], args.margin)
    if scale is None:
        print("no gain scale of the tt fit lets every answer occur", file=sys.stderr)
        return 1

    cases = {
        "logic_ss": case(fitted["ss"], args.margin, 1.0, Path(args.ss).name),
        "logic_ff": case(fitted["ff"], args.margin, 1.0, Path(args.ff).name),
        "logic_tt_slow": case(fitted["tt"], args.margin, scale, Path(args.tt).name),
    }
    print(f"tt_gain_scale = {scale:.3f}")
    seen = set()
    for name, data in cases.items():
        for band in BANDS:
            print(f"{name}_band{band}_mhz = {band_frequency(data, band) / 1e6:.1f}")
        for ratio, value in data["answers"].items():
            print(f"{name}_n{ratio} = {value}")
            seen.add(value)
        Path(args.out, f"{name}.json").write_text(json.dumps(data, indent=2) + "\n")

    never = [str(value) for value in ANSWERS if value not in seen]
    if never:
        print("never the right answer: " + ", ".join(never), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
