"""Writes the budget's .noise spectra and vco netlists in this folder, never edited by hand, and
its noise plots by device (ngspice raw files) into a folder that the tests give at run time."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# 7 decades from 1 kHz at 20 points a decade, as the budget's .noise runs; 1 pA/rtHz white with
# a flicker corner at 1 MHz
FREQ = np.logspace(3, 10, 141)
DENSITY = 1e-12 * np.sqrt(1 + 1e6 / FREQ)


def write(name, rows, header="frequency        onoise_spectrum"):
    lines = [f" {header} "] + [f" {freq:.9e}  {value:.9e} " for freq, value in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# A noise plot by device: each device's sources in V/rtHz, whose power adds to its total. The
# reference resistor's source names have spaces, and a MOS device lists flicker twice, as
# ngspice's own plots do.
DEVICES = {
    "n.xvco.x1.nsg13_lv_nmos": {"_flicker": [0.0, 2e-9], "_idid": [3e-9]},
    "n.xvco.x2.nsg13_lv_pmos": {"_flicker": [0.0, 3e-9], "_idid": [3e-9]},
    "n.xvco.x3.nsg13_lv_pmos": {"_flicker": [0.0, 2e-9], "_idid": [2e-9]},
    "n.xvco.x4.nsg13_lv_nmos": {"_flicker": [0.0, 1e-9], "_idid": [1e-9]},
    "n.xvco.x5.nsg13_lv_pmos": {"_flicker": [0.0, 0.0], "_idid": [0.0]},
    "n.xvco.x6.nr1": {"_body thermal noise": [1e-9], "_body 1/f noise": [0.0]},
    "n.xvco.x7.nsg13_lv_nmos": {"_idid": [1e-9]},
    "n.xvco.x8.nsg13_lv_nmos": {"_idid": [1e-9]},
    "r.xvco.rfloat0": {"_thermal": [1e-12], "_1overf": [0.0]},
    "n.xd2s.xm1.nsg13_lv_nmos": {"_idid": [1e-9]},
    "rnoise_ref": {"_thermal": [1e-12], "_1overf": [0.0]},
}
POINTS = 5


def raw(folder, name, devices=DEVICES, points=POINTS, extra=(), scale_spectrum=1.0, cut=0):
    vectors = [("frequency", "frequency grid=3", np.logspace(3, 7, points)),
               ("inoise_spectrum", "voltage-density", np.full(points, 1e3))]
    total = np.zeros(points)
    for device, sources in devices.items():
        columns = [(f"onoise_{device}{suffix}", np.full(points, value)) for suffix, values in sources.items()
                   for value in values]
        density = np.sqrt(sum(np.square(column) for _, column in columns))
        vectors.append((f"onoise_{device}", "voltage-density", density))
        vectors += [(vector, "voltage-density", column) for vector, column in columns]
        total += np.square(density)
    vectors += [(vector, "voltage-density", np.full(points, 1e-9)) for vector in extra]
    total += len(extra) * 1e-18
    vectors.append(("onoise_spectrum", "voltage-density", scale_spectrum * np.sqrt(total)))
    lines = ["Title: * noise plot by device, written by tests/cases/make_budget_cases.py", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(vectors)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{vector}\t{kind}" for index, (vector, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        values = [f"{column[point]:.15e}" for _, _, column in vectors]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    if cut:
        lines = lines[:-cut]
    (folder / name).write_text("\n".join(lines) + "\n")


# A vco with one device or more in each group, as the schematic names them, and its extraction
# with the devices renumbered, a device split into two fingers, a shorted dummy and a tie on a
# floating net. Netlist numbers x1 to x8 match the noise plot's devices.
SCHEMATIC = """\
.subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss
XMpair_vbp vbp vdd source_vbp vss sg13_lv_nmos w=2.25u l=0.13u
XMload_base_replica replica vctrl vdd vdd sg13_lv_pmos w=1.9u l=0.26u
XMota_p_vctrl vbn vctrl tail_p vdd sg13_lv_pmos w=8u l=0.26u
XMmirror_n_out vbn mirror_n vss vss sg13_lv_nmos w=1u l=0.5u
XMota_p_tail tail_p bias_p vdd vdd sg13_lv_pmos w=2u l=0.26u
XRreference bias_p reference_low vss rppd w=0.5e-6 l=40e-6
XMpair_n4 clkp outn3 source4 vss sg13_lv_nmos w=2.25u l=0.13u
XMstartup_sense startup vbn vss vss sg13_lv_nmos w=2u l=0.26u
.ends
"""
EXTRACTED = """\
* vco, extracted
.subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss
X1 source_vbp vdd vbp vss sg13_lv_nmos ad=0.4p w=2.25u l=0.13u
X2 replica vctrl vdd vdd sg13_lv_pmos w=1.9u l=0.26u
X3 tail_p vctrl vbn vdd sg13_lv_pmos w=4u l=0.26u
X4 vbn mirror_n vss vss sg13_lv_nmos w=1u l=0.5u
X5 vdd bias_p tail_p vdd sg13_lv_pmos w=2u l=0.26u
X6 bias_p reference_low vss rppd l=40u w=0.5u
X7 clkp outn3 source4 vss sg13_lv_nmos w=2.25u
+ l=0.13u
X8 startup vbn vss vss sg13_lv_nmos w=2u l=0.26u
X9 vbn vctrl tail_p vdd sg13_lv_pmos w=4u l=0.26u
X10 vdd vdd vdd vdd sg13_lv_pmos w=3u l=0.13u
Cw0 vbp 0 1f
Rfloat0 net_1 0 1e15
.ends vco
"""


GENERATED = "* written by tests/cases/make_budget_cases.py\n"


def netlists():
    (HERE / "budget_vco_schematic.spice").write_text(GENERATED + SCHEMATIC)
    (HERE / "budget_vco_extracted.spice").write_text(GENERATED + EXTRACTED)
    # a device that no schematic device matches, and a schematic without the opamp's mirror
    (HERE / "budget_vco_orphan.spice").write_text(GENERATED + EXTRACTED.replace("X8 startup vbn vss", "X8 startup vbp vss"))
    (HERE / "budget_vco_no_mirror.spice").write_text(
        GENERATED + "".join(line + "\n" for line in SCHEMATIC.splitlines() if "mirror" not in line))


def main():
    rows = list(zip(FREQ, DENSITY))
    write("budget_noise.txt", rows)
    write("budget_noise_truncated.txt", rows[:90])
    garbled = [(f"{freq:.9e}", f"{value:.9e}") for freq, value in rows]
    garbled[40] = ("1.000000000e+05", "nan(ind)")
    (HERE / "budget_noise_garbled.txt").write_text(
        " frequency        onoise_spectrum \n" + "".join(f" {a}  {b} \n" for a, b in garbled))
    write("budget_noise_header.txt", rows, header="frequency        inoise_spectrum")

    netlists()


def noise_plots(folder):
    """The noise plots by device, written into folder."""
    folder = Path(folder)
    raw(folder, "budget_devices.raw")
    raw(folder, "budget_devices_truncated.raw", cut=3)
    raw(folder, "budget_devices_unknown.raw", extra=["onoise_n.xvco.x99.nsg13_lv_nmos"])
    raw(folder, "budget_devices_unparsed.raw", extra=["onoise_n.xvco"])
    raw(folder, "budget_devices_spectrum.raw", scale_spectrum=2.0)
    text = (folder / "budget_devices.raw").read_text().splitlines()
    text[-2] = "\t1.0e-9x"
    (folder / "budget_devices_garbled.raw").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
