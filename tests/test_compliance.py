import pytest

import compliance

BIAS = 62.5e-6


def rows(low_edge, high_edge, step=0.01, start=0.2, stop=3.1, offset_a=10e-6, offset_b=-5e-6):
    """A sweep whose currents stay flat between the edges and run away outside them."""
    points = []
    count = int(round((stop - start) / step)) + 1
    for index in range(count):
        voltage = start + index * step
        excess = max(0.0, low_edge - voltage, voltage - high_edge)
        points.append((voltage, offset_a + excess * 1e-4, offset_b - excess * 2e-4, BIAS))
    return points


def write(path, points):
    path.write_text("".join(f" {v:.10e} {a:.10e} {b:.10e} {i:.10e}\n" for v, a, b, i in points))


def test_span_known_answer():
    low, high = compliance.span(rows(0.6, 2.4), 1.65)
    assert low == pytest.approx(0.59, abs=0.011)
    assert high == pytest.approx(2.41, abs=0.011)


def test_span_stops_at_the_first_departure():
    points = rows(0.6, 2.4)
    points[100] = (points[100][0], points[100][1] + 5 * BIAS, points[100][2], BIAS)
    low, high = compliance.span(points, 1.65)
    assert low == pytest.approx(points[101][0])
    assert high == pytest.approx(2.41, abs=0.011)


def test_worst_edges_in_both_orders(tmp_path):
    for order in ((0.5, 0.8, 0.6), (0.8, 0.5, 0.6)):
        edges = dict(zip(compliance.CASES, order))
        for case in compliance.CASES:
            write(tmp_path / f"compliance_{case}", rows(edges[case], 3.3 - edges[case]))
        result = compliance.figures(tmp_path, 3.3)
        assert result["compliance_low_v"] == pytest.approx(0.79, abs=0.011)
        assert result["compliance_high_v"] == pytest.approx(2.51, abs=0.011)
        assert result["compliance_headroom_v"] == pytest.approx(0.79, abs=0.011)


def test_missing_case_fails(tmp_path):
    write(tmp_path / "compliance_1", rows(0.6, 2.4))
    write(tmp_path / "compliance_0", rows(0.6, 2.4))
    with pytest.raises(OSError):
        compliance.figures(tmp_path, 3.3)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "compliance_1"
    write(path, rows(0.6, 2.4))
    path.write_text(path.read_text().replace(" 6.2500000000e-05\n", "\n", 1))
    with pytest.raises(ValueError, match="unreadable"):
        compliance.read_sweep(path)


def test_sweep_missing_the_centre_fails():
    with pytest.raises(ValueError, match="misses"):
        compliance.span(rows(0.6, 2.4, stop=1.2), 1.65)
