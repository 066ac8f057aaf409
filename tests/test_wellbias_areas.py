# ------------------------------------------------------------------------------
# test_wellbias_areas.py : PNP emitter areas of the well-bias bench
# ------------------------------------------------------------------------------

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUIT = os.path.join(ROOT, "circuits", "alpbuf_input.sp")
BENCH = os.path.join(ROOT, "benches", "wellbias.sp")

# The pair and clamp drains sit near vss and never forward bias.
DRAINS = {"dp1", "dp2", "clamp"}


def _statements(path):
    statements = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                statements.append(line)
    return statements


def well_areas(path, well="wellp"):
    """p+ area in um2 of every net of the given well, from ad and as."""
    areas = {}
    for statement in _statements(path):
        fields = statement.split()
        if not fields[0].lower().startswith("x") or len(fields) < 6 or "pfet" not in fields[5]:
            continue
        drain, _, source, body = fields[1:5]
        if body != well:
            continue
        values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", statement))
        for net, key in ((drain, "ad"), (source, "as")):
            if key not in values:
                raise ValueError(f"{fields[0]} has no {key}")
            areas[net] = areas.get(net, 0.0) + float(values[key])
    return areas


def bench_areas(path):
    areas = {}
    for statement in _statements(path):
        match = re.match(r"\.param\s+area_(\w+)\s*=\s*([\d.eE+-]+)", statement)
        if match and match.group(1) != "unit":
            areas[match.group(1)] = float(match.group(2))
    return areas


def test_bench_areas_match_the_circuit():
    circuit = {net: area for net, area in well_areas(CIRCUIT).items() if net not in DRAINS}
    bench = bench_areas(BENCH)
    assert circuit, "no p+ net found in wellp"
    assert sorted(bench) == sorted(circuit)
    for net, area in circuit.items():
        assert bench[net] == pytest.approx(area, rel=1e-3), net


def test_area_reader_sums_drains_and_sources(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(
        "XA mid g tail wellp sky130_fd_pr__pfet_01v8 w=10 l=1 ad=3 as=2 pd=1 ps=1\n"
        "XB out g mid wellp sky130_fd_pr__pfet_01v8 w=10 l=1\n"
        "+ ad=5 as=7 pd=1 ps=1\n"
        "XC out g tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=11 as=13 pd=1 ps=1\n")
    assert well_areas(str(path)) == {"mid": 10.0, "tail": 2.0, "out": 5.0}


def test_area_reader_fails_without_junction_areas(tmp_path):
    path = tmp_path / "bare.sp"
    path.write_text("XA mid g tail wellp sky130_fd_pr__pfet_01v8 w=10 l=1\n")
    with pytest.raises(ValueError):
        well_areas(str(path))
