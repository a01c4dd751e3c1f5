"""Writes the Gray report cases of tests/test_flow_reports.py from one report of flow/gray.tcl.

python3 tests/cases/flow/make_gray_cases.py REPORT, with the 6_gray.rpt of a flow run (the
committed cases come from make flow at the commit that added flow/gray.tcl).
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def main(report):
    lines = Path(report).read_text().splitlines()
    head, body = lines[0], lines[1:]
    worst = min(body, key=lambda line: float(line.split()[-1]))
    rest = [line for line in body if line != worst]
    write("gray_met.rpt", [head] + rest[:4] + [worst] + rest[4:])
    write("gray_worst_first.rpt", [head, worst] + rest)
    write("gray_worst_last.rpt", [head] + rest + [worst])
    # one endpoint in the middle made negative, so that the sign and the worst are both read
    negative = rest[:3] + [rest[3].rsplit(" ", 1)[0] + " -0.2150"] + rest[4:]
    write("gray_violated.rpt", [head, worst] + negative)
    write("gray_short.rpt", [head, worst] + rest[:-1])
    write("gray_no_count.rpt", [worst] + rest)
    write("gray_zero.rpt", ["gray endpoints = 0"])
    write("gray_garbled.rpt", [head, worst] + rest[:4] + [rest[4].rsplit(" ", 1)[0]] + rest[5:])
    write("gray_twice.rpt", [head, worst] + rest[:-1] + [worst])


if __name__ == "__main__":
    main(sys.argv[1])
