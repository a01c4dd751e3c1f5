"""Static phase error's mismatch by device group, at pfdcp's bounding points (make mismatch_shares)."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pfdcp.sp"
KIT_MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# pfdcp's bounding points: band code and band bits (band0, band1) on
POINTS = {"b0_hi": {"band": 0, "place": 2, "bits": ()}, "b3_lo": {"band": 3, "place": 0, "bits": ("band0", "band1")}}

# Groups of the integral unit and the detector. A role is a set of devices moved together: the
# parallel band segments of one current device, each with the band bit that turns it on. Moving
# every conducting segment by the sigma of their summed area is the same, for independent mismatch
# of equal-length devices at one bias, as moving each by its own sigma. The band segments' series
# switches and the amplifiers' tails carry no signal and are left out.
UNIT_GROUPS = {
    "sink": [(("XM1", None), ("XM2", "band0"), ("XM4", "band1"))],
    "dn_source": [(("XM6", None),), (("XM7", None),)],
    "hold_amplifier": [((f"XM{number}", None),) for number in range(8, 12)],
    "dump_amplifier": [((f"XM{number}", None),) for number in range(23, 27)],
    "dump": [(("XM21", None),), (("XM22", None),)],
    "switches": [((f"XM{number}", None),) for number in range(13, 21)],
}


def detector_roles(first, last, *more):
    numbers = list(range(first, last + 1)) + list(more)
    return [((f"XM{number}", None),) for number in sorted(numbers)]


DETECTOR_GROUPS = {
    "up_chain": detector_roles(66, 77),
    "dn_chain": detector_roles(78, 89),
    "reset_path": detector_roles(41, 65),
    "up_input": detector_roles(5, 22, 1, 2),
    "dn_input": detector_roles(23, 40, 3, 4),
}

# Controls: the park nodes' gate capacitors carry no DC current, so their shifts measure only the
# numerical floor of a share.
CONTROLS = ("chargepump", [(("XM28", None),), (("XM29", None),)])

# Each role is moved by three sigma and its shift divided by three. One sigma left a numerical
# floor near 1 ps a run at b3_lo at tt, against shares of 1 to 10 ps. A role whose run at three
# sigma finds no zero of charge is run again at one sigma.
SIGMAS = 3

# A share above this at three sigma may come from a cliff rather than a slope (at ss a latch
# device moved by three sigma turns the up pulse into a runt), so the role is run again at one
# sigma and that share is kept.
STEEP_PS = 10.0

# measures that pfdcp's search may miss, as in the bench's may_fail
MAY_FAIL = ("up_rise", "up_fall", "dn_rise", "dn_fall", "ring_a", "ring_b")

GROUPS = {**{name: ("chargepump", roles) for name, roles in UNIT_GROUPS.items()},
          **{name: ("pfd", roles) for name, roles in DETECTOR_GROUPS.items()}}


class MismatchError(RuntimeError):
    pass


# Kit coefficients and sigma

def kit_coefficients(text):
    """The kit's threshold mismatch coefficients in V um, by device type.

    sg13g2_moslv_mismatch.lib gives sg13g2_lv_nmos_delvto_mm = 0.0039 and sg13g2_lv_pmos_delvto_mm
    = 0.0022, which sg13g2_moslv_mod_mismatch.lib divides by sqrt(m*l*w*1e12) for one sigma of
    delvto, so they are 3.9 and 2.2 mV um."""
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
        if not match:
            raise MismatchError(f"no sg13g2_lv_{kind}_delvto_mm in the kit's mismatch parameters")
        found[kind] = float(match.group(1))
    return found


def threshold_sigma(coefficient, width_um, length_um, multiplier=1):
    """One sigma of threshold in V for a device of the given drawn size."""
    area = multiplier * width_um * length_um
    if not coefficient > 0 or not area > 0:
        raise MismatchError(f"no sigma for coefficient {coefficient} and area {area} um2")
    return coefficient / math.sqrt(area)


# Netlists

def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not match:
        raise MismatchError(f"size {value!r} is not in microns")
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


def subcircuit(text, cell):
    """The lines of one .subckt, from its header to its .ends."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            for end in range(start + 1, len(lines)):
                if lines[end].lower().startswith(".ends"):
                    return start, end
            raise MismatchError(f"subcircuit {cell} has no .ends")
    raise MismatchError(f"the netlist has no subcircuit {cell}")


def devices(text, cell):
    """The MOS devices of one cell: name to (pins, type, W um, L um, m)."""
    start, end = subcircuit(text, cell)
    found = {}
    for line in text.splitlines()[start + 1:end]:
        words = line.split()
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise MismatchError(f"{cell} {words[0]} has no w or l")
        found[words[0].upper()] = {"pins": words[1:5], "kind": words[5][-4:], "w": microns(sizes["w"]),
                                   "l": microns(sizes["l"]), "m": int(sizes.get("m", "1"))}
    return found


def shifted(text, cell, shifts):
    """The netlist with each named device of the cell made weaker by its threshold shift in V.

    The kit's device wrapper fixes delvto=0 inside, so an instance cannot set it. A source in
    series with the gate moves the channel the same way: down for NMOS and up for PMOS."""
    start, end = subcircuit(text, cell)
    lines = text.splitlines()
    known = devices(text, cell)
    missing = sorted(set(shifts) - set(known))
    if missing:
        raise MismatchError(f"{cell} has no device " + ", ".join(missing))
    added = []
    for index in range(start + 1, end):
        words = lines[index].split()
        name = words[0].upper() if words else ""
        if name not in shifts:
            continue
        shift = shifts[name]
        if not shift > 0:
            raise MismatchError(f"{cell} {name}: the shift must be positive, got {shift}")
        gate = f"{words[2]}_shift_{name.lower()}"
        sign = -1 if known[name]["kind"] == "nmos" else 1
        added.append(f"vshift_{name.lower()} {gate} {words[2]} {sign * shift:.6g}")
        words[2] = gate
        lines[index] = " ".join(words)
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def lengthened_reset(text, squares):
    """The detector's rppd reset resistor drawn at the given number of squares, its width kept."""
    start, end = subcircuit(text, "pfd")
    lines = text.splitlines()
    found = [index for index in range(start + 1, end) if len(lines[index].split()) > 4 and lines[index].split()[4] == "rppd"]
    if len(found) != 1:
        raise MismatchError(f"the detector holds {len(found)} rppd resistors, not one")
    words = lines[found[0]].split()
    sizes = dict(word.split("=", 1) for word in words[5:] if "=" in word)
    length = squares * microns(sizes["w"])
    lines[found[0]] = " ".join(f"l={length:.6g}u" if word.startswith("l=") else word for word in words)
    return "\n".join(lines) + "\n"


def reset_squares(text):
    start, end = subcircuit(text, "pfd")
    for line in text.splitlines()[start + 1:end]:
        words = line.split()
        if len(words) > 4 and words[4] == "rppd":
            sizes = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            return microns(sizes["l"]) / microns(sizes["w"])
    raise MismatchError("the detector has no rppd reset resistor")


def role_shift(role, cell_devices, point, coefficients):
    """Every conducting segment's shift in V at the point: one sigma of their summed area."""
    bits = POINTS[point]["bits"]
    active = [name for name, bit in role if bit is None or bit in bits]
    lengths = {cell_devices[name]["l"] for name, _ in role}
    kinds = {cell_devices[name]["kind"] for name, _ in role}
    if len(lengths) != 1 or len(kinds) != 1:
        raise MismatchError("a role's segments differ in length or type: " + ", ".join(name for name, _ in role))
    width = sum(cell_devices[name]["w"] * cell_devices[name]["m"] for name in active)
    sigma = threshold_sigma(coefficients[kinds.pop()], width, lengths.pop())
    return {name: sigma for name, _ in role}


# Shares

def rss(values):
    values = list(values)
    if not values:
        raise MismatchError("no values to sum")
    return math.sqrt(sum(value * value for value in values))


def shares(nominal, moved, sigmas=1):
    """Each role's shift of the static error in ps at each point for one sigma: moved less
    nominal, over the number of sigmas that it was moved (one number, or one for each role)."""
    result = {}
    for role, points in moved.items():
        steps = sigmas[role] if isinstance(sigmas, dict) else sigmas
        result[role] = {}
        for point, value in points.items():
            if point not in nominal:
                raise MismatchError(f"no nominal error at {point}")
            result[role][point] = (value - nominal[point]) / steps
    return result


def group_shares(role_shares, groups):
    """Each group's share in ps at each point, the root-sum-square of its roles' shifts."""
    result = {}
    for group, roles in groups.items():
        result[group] = {}
        for point in POINTS:
            values = []
            for role in roles:
                if role not in role_shares or point not in role_shares[role]:
                    raise MismatchError(f"no shift for {role} at {point}")
                values.append(role_shares[role][point])
            result[group][point] = rss(values)
    return result


def leading(group_values, point):
    """The group with the largest share at the point."""
    if not group_values:
        raise MismatchError("no groups")
    return max(group_values, key=lambda group: abs(group_values[group][point]))


def sample_sigma(values):
    """Sample standard deviation of the mismatch samples' errors."""
    values = list(values)
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sigma_from_spread(low, high):
    """Sigma from signoff's 3sigma statistic, which prints the mean less and plus three sigma."""
    if not high >= low:
        raise MismatchError(f"the spread's low end {low} lies above its high end {high}")
    return (high - low) / 6


def read_errors(text, points=tuple(POINTS)):
    """The static phase error at each bounding point that a pfdcp log prints."""
    found = {}
    for point in points:
        values = re.findall(rf"^spe_{point}_ps = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise MismatchError(f"the log prints spe_{point}_ps {len(values)} times, not once")
        value = float(values[0])
        if not math.isfinite(value):
            raise MismatchError(f"spe_{point}_ps is {values[0]}")
        found[point] = value
    return found


def recorded_sigma(folder, corner):
    """Each point's sigma over signoff's recorded pfdcp mismatch samples at a corner, from the
    bench's run folder (CORNER_sample_N/run.log)."""
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise MismatchError(f"no pfdcp sample logs at {corner} under {folder}")
    errors = [read_errors(path.read_text(errors="replace")) for path in logs]
    return {point: sample_sigma(error[point] for error in errors) for point in POINTS}, len(logs)


# Runs

def bench_body(points):
    """pfdcp's deck without its includes, as a mismatch sample that runs only the given points."""
    lines = BENCH.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.lower().startswith(".include") and line.lower().strip() != ".end")
    replacements = {
        "let sampled = abs(probe_a - probe_b) gt 1e-9*abs(probe_a)": "let sampled = 1",
        "set point_names = ( b0_hi b3_lo )": "set point_names = ( " + " ".join(points) + " )",
        "set point_bands = ( 0 3 )": "set point_bands = ( " + " ".join(str(POINTS[p]["band"]) for p in points) + " )",
        "set point_places = ( 2 0 )": "set point_places = ( " + " ".join(str(POINTS[p]["place"]) for p in points) + " )",
    }
    for old, new in replacements.items():
        if body.count(old) != 1:
            raise MismatchError(f"pfdcp's deck no longer holds {old!r} once")
        body = body.replace(old, new)
    return body


def cases(netlist, coefficients, groups=tuple(GROUPS)):
    """Runs as (name, shifts by cell, points): the nominal, then every role once at each point,
    or once for both where its shift is the same at both."""
    unknown = sorted(set(groups) - set(GROUPS))
    if unknown or not groups:
        raise MismatchError("no group " + ", ".join(unknown) if unknown else "no group to run")
    found = [("nominal", {}, tuple(POINTS))]
    chosen = {group: GROUPS[group] for group in groups}
    for group, (cell, roles) in {**chosen, "control": CONTROLS}.items():
        cell_devices = devices(netlist, cell)
        for role in roles:
            by_point = {point: role_shift(role, cell_devices, point, coefficients) for point in POINTS}
            if by_point["b0_hi"] == by_point["b3_lo"]:
                found.append((f"{group}.{role[0][0].lower()}", {cell: by_point["b0_hi"]}, tuple(POINTS)))
            else:
                for point in POINTS:
                    found.append((f"{group}.{role[0][0].lower()}", {cell: by_point[point]}, (point,)))
    return found


def fatal_lines(text):
    """ngspice's error lines in a log, less the measures that the search may miss."""
    allowed = re.compile(r"^Error: measure\s+(" + "|".join(MAY_FAIL) + r")\s")
    return [line for line in text.splitlines()
            if (line.startswith(("Error", "ERROR")) and not allowed.match(line))
            or "aborted" in line or "Timestep too small" in line]


def run_case(at, folder, netlist, case, sigmas, reuse=None):
    """One case's errors at its points, moved by the given number of sigmas. With reuse, a log
    of the same cells in that folder is read instead of running again."""
    name, shifts, points = case
    text = netlist
    for cell, moves in shifts.items():
        text = shifted(text, cell, {device: sigmas * shift for device, shift in moves.items()})
    tag = f"{name.replace('.', '_')}_{'_'.join(points)}" + ("" if sigmas == SIGMAS else f"_{sigmas}sigma")
    earlier = Path(reuse) / f"{tag}.log" if reuse else None
    if earlier and earlier.is_file() and (Path(reuse) / f"{tag}.cells.spice").read_text() == text:
        log = earlier.read_text(errors="replace")
    else:
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / f"{tag}.cells.spice"
        cells.write_text(text)
        deck = spice.deck(f"pfdcp mismatch share {tag}", {**at, "netlist": cells}, bench_body(points), top=False)
        (folder / f"{tag}.sp").write_text(deck)
        with open(folder / f"{tag}.log", "w") as output:
            status = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=20 * 60).returncode
        log = (folder / f"{tag}.log").read_text(errors="replace")
        fatal = fatal_lines(log)
        if status != 0 or fatal:
            raise MismatchError(f"{tag}: ngspice failed ({status}): " + "; ".join(fatal[:3]))
    return name, read_errors(log, points)


def main(argv):
    parser = argparse.ArgumentParser(description="static phase error's share of each device group's one sigma of threshold")
    parser.add_argument("--resets", default="today 60", help="'today' and reset lengths in squares")
    parser.add_argument("--samples", default="", help="signoff's pfdcp run folder (spec/pfdcp of a run) with its mismatch samples")
    parser.add_argument("--figure-spread", default="",
                        help="static_phase_error's recorded mean less and plus 3 sigma at this corner, 'LOW,HIGH' in ps")
    parser.add_argument("--record", default=str(ROOT / "build" / "mismatch"), help="folder for the summary JSON")
    parser.add_argument("--groups", default="", help="groups to run, comma-separated; all when empty")
    parser.add_argument("--reuse", default="", help="an earlier run's folder, whose logs of the same cells are read again")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    at = spice.corner()
    netlist = Path(at["netlist"]).read_text()
    coefficients = kit_coefficients(KIT_MISMATCH.read_text())
    today = reset_squares(netlist)
    sigma30, count = None, 0
    if args.samples:
        sigma30, count = recorded_sigma(args.samples, at["name"])
    figure_sigma = None
    if args.figure_spread:
        try:
            low, high = (float(value) for value in args.figure_spread.split(","))
        except ValueError:
            raise MismatchError(f"--figure-spread {args.figure_spread!r} is not LOW,HIGH") from None
        figure_sigma = sigma_from_spread(low, high)

    chosen = tuple(args.groups.split(",")) if args.groups else tuple(GROUPS)
    resets = args.resets.split()
    if not resets:
        raise MismatchError("no reset to run")
    for reset in resets:
        squares = today if reset == "today" else float(reset)
        label = "today" if reset == "today" else f"{reset}sq"
        text = lengthened_reset(netlist, squares)
        folder = at["dir"] / label
        reuse = Path(args.reuse) / label if args.reuse else None

        # Every case runs before a failure is raised, so that one failed search keeps the others' logs.
        def attempt(case):
            for sigmas in (SIGMAS, 1):
                try:
                    return (*run_case(at, folder, text, case, sigmas, reuse), sigmas)
                except (MismatchError, subprocess.TimeoutExpired) as error:
                    failure = error
                if case[0] == "nominal":
                    break
            return case[0], failure, None

        every = cases(text, coefficients, chosen)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(attempt, every))
        failed = [f"{name}: {error}" for name, error, _ in results if isinstance(error, Exception)]
        if failed:
            raise MismatchError(f"{len(failed)} runs failed at reset {label}: " + "; ".join(failed))
        nominal = next(errors for name, errors, _ in results if name == "nominal")
        role_values, fallbacks = {}, []
        for name, errors, sigmas in results:
            if name != "nominal":
                role_values.setdefault(name, {}).update(shares(nominal, {name: errors}, sigmas)[name])
                if sigmas != SIGMAS:
                    fallbacks.append(f"{name} at {', '.join(errors)}")
                    print(f"{label}: {name} found no zero of charge at {SIGMAS} sigma at {', '.join(errors)}, so it was run at {sigmas}")

        steep = {name for name, values in role_values.items() if any(abs(value) > STEEP_PS for value in values.values())}
        again = [case for case in every if case[0] in steep]
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            slopes = list(pool.map(lambda case: run_case(at, folder, text, case, 1, reuse), again))
        for name, errors in slopes:
            for point, share in shares(nominal, {name: errors}, 1)[name].items():
                print(f"{label}: {name} moves the error {role_values[name][point]:.4g} ps a sigma at {SIGMAS} sigma "
                      f"and {share:.4g} ps at one sigma at {point}; the latter is kept")
                role_values[name][point] = share
            fallbacks.append(f"{name} at {', '.join(errors)}")
        controls = [role_values.pop("control." + role[0][0].lower()) for role in CONTROLS[1]]
        groups = {group: [role for role in role_values if role.split(".")[0] == group] for group in chosen}
        group_values = group_shares(role_values, groups)

        print(f"reset_{label}_squares = {squares:.4g}")
        for point in POINTS:
            print(f"{label}_nominal_{point}_ps = {nominal[point]:.4g}")
            for role, values in role_values.items():
                print(f"{label}_shift_{role.replace('.', '_')}_{point}_ps = {values[point]:.4g}")
            for group, values in group_values.items():
                print(f"{label}_share_{group}_{point}_ps = {values[point]:.4g}")
            total = rss(values[point] for values in group_values.values())
            print(f"{label}_rss_{point}_ps = {total:.4g}")
            if sigma30 is not None and label == "today":
                print(f"{label}_sigma30_{point}_ps = {sigma30[point]:.4g}")
                print(f"{label}_sigma30_samples = {count}")
            floor = rss(control[point] for control in controls) / math.sqrt(len(controls))
            print(f"{label}_floor_{point}_ps = {floor:.4g}")
            print(f"{label}_floor_rss_{point}_ps = {floor * math.sqrt(len(role_values)):.4g}")
            print(f"{label}: {leading(group_values, point)} leads at {point}")
        if sigma30 is None:
            print(f"{label}: the 30-sample sigma at each point needs the samples' logs (--samples); RSS alone is given")
        if figure_sigma is not None and label == "today":
            # static_phase_error is the larger of the two points in each sample
            worst = max(POINTS, key=lambda point: abs(nominal[point]))
            print(f"{label}_sigma30_figure_ps = {figure_sigma:.4g}")
            print(f"{label}: static_phase_error's sigma over its samples, of which {worst} is the larger point at the nominal")

        record = Path(args.record)
        record.mkdir(parents=True, exist_ok=True)
        (record / f"{at['name']}_{label}.json").write_text(json.dumps({
            "corner": at["name"], "reset_squares": squares, "nominal": nominal, "roles": role_values,
            "groups": group_values, "rss": {point: rss(v[point] for v in group_values.values()) for point in POINTS},
            "controls": controls, "sigmas": SIGMAS, "one_sigma": fallbacks, "sigma30": sigma30, "samples": count,
            "sigma30_figure": figure_sigma if label == "today" else None}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MismatchError, spice.SimulationError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
