"""Known answers for the EM comparison in tools/em.py, on synthetic networks (no Palace, no gmsh)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import em  # noqa: E402
import spiral  # noqa: E402

F = 30.1e9
W = 2 * math.pi * F


def pair_branches(y, omega, a=(0, 1), b=(2, 3)):
    """The tests' reference for the pi form the cell's model has. Series branches of two coupled loops A (a[0] to a[1]) and B (b[0] to b[1]) from a nodal Y
    matrix, A's start over B's start. The terms used (A's ends, B's ends, and A's start with B's
    end and A's end with B's start) hold no capacitance of the model's pi form, so the inverse is
    the branch impedance matrix R + jwL with jwM off the diagonal."""
    gamma_ab = -(y[a[0], b[1]] + y[a[1], b[0]]) / 2
    gamma = np.array([[-y[a[0], a[1]], gamma_ab], [gamma_ab, -y[b[0], b[1]]]])
    z = np.linalg.inv(gamma)
    la, lb, m = z[0, 0].imag / omega, z[1, 1].imag / omega, z[0, 1].imag / omega
    return {"l_a": la, "r_a": z[0, 0].real, "q_a": z[0, 0].imag / z[0, 0].real,
            "l_b": lb, "r_b": z[1, 1].real, "q_b": z[1, 1].imag / z[1, 1].real,
            "m": m, "k": m / math.sqrt(la * lb)}


def series_branch(y, omega, i, j):
    """L, R and Q of the branch between nodes i and j of a pi network."""
    z = -1 / y[i, j]
    return {"l": z.imag / omega, "r": z.real, "q": z.imag / z.real}


def write_port_s(path, freqs, s):
    """Palace's port-S.csv layout, for the synthetic networks below."""
    n = s.shape[-1]
    names = ["f (GHz)"]
    for j in range(n):
        for i in range(n):
            names += [f"|S[{i + 1}][{j + 1}]| (dB)", f"arg(S[{i + 1}][{j + 1}]) (deg.)"]
    lines = [",".join(f"{name:>24}" for name in names)]
    for k, f in enumerate(freqs):
        row = [f / 1e9]
        for j in range(n):
            for i in range(n):
                row += [20 * math.log10(abs(s[k, i, j])), math.degrees(np.angle(s[k, i, j]))]
        lines.append(",".join(f"{v:+.12e}" for v in row))
    Path(path).write_text("\n".join(lines) + "\n")


def pair_y(freqs, la=300e-12, lb=320e-12, k=0.74, ra=2.5, rb=3.1, c_end=(20e-15, 15e-15, 30e-15, 25e-15),
           c_cross=(40e-15, 35e-15), order=(0, 1, 2, 3)):
    """Nodal Y of two coupled loops A (node 0 to 1) and B (node 2 to 3), a shunt capacitor at each
    node and a cross capacitor at each end (0 to 2, 1 to 3); rows and columns in the given order."""
    m = k * math.sqrt(la * lb)
    incidence = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]], dtype=float)
    out = []
    for f in freqs:
        w = 2 * math.pi * f
        z = np.array([[ra + 1j * w * la, 1j * w * m], [1j * w * m, rb + 1j * w * lb]])
        y = incidence @ np.linalg.inv(z) @ incidence.T
        y += np.diag([1j * w * c for c in c_end])
        for (i, j), c in zip(((0, 2), (1, 3)), c_cross):
            y[i, i] += 1j * w * c
            y[j, j] += 1j * w * c
            y[i, j] -= 1j * w * c
            y[j, i] -= 1j * w * c
        out.append(y[np.ix_(order, order)])
    return np.array(out)


def test_s_and_y_round_trip_with_unequal_impedances():
    y = pair_y([F])
    z0 = [50, 100, 100, 50]
    assert np.allclose(em.s_to_y(em.y_to_s(y, z0), z0), y, rtol=1e-10, atol=1e-14)


def test_one_port_reflection_by_hand():
    # 25 ohm on a 50 ohm port: S11 = -1/3
    s = em.y_to_s(np.array([[[1 / 25]]]), [50])
    assert s[0, 0, 0] == pytest.approx(-1 / 3)


def test_pair_values_come_back_through_the_csv(tmp_path):
    freqs = [26e9, F, 40e9]
    z0 = [50, 50, 100, 50]
    write_port_s(tmp_path / "port-S.csv", freqs, em.y_to_s(pair_y(freqs), z0))
    s = em.read_port_s(tmp_path / "port-S.csv", ["A1", "A2", "B1", "B2"], freqs)
    got = pair_branches(em.s_to_y(s, z0)[1], W)
    assert got["l_a"] == pytest.approx(300e-12, rel=1e-6)
    assert got["l_b"] == pytest.approx(320e-12, rel=1e-6)
    assert got["k"] == pytest.approx(0.74, rel=1e-6)
    assert got["r_a"] == pytest.approx(2.5, rel=1e-5)
    assert got["r_b"] == pytest.approx(3.1, rel=1e-5)
    assert got["q_a"] == pytest.approx(W * 300e-12 / 2.5, rel=1e-5)


def test_pair_in_the_other_port_order():
    # ports numbered B2, A2, B1, A1: node 0 of the network is port 3, and so on
    y = pair_y([F], order=(3, 1, 2, 0))[0]
    got = pair_branches(y, W, a=(3, 1), b=(2, 0))
    assert got["l_a"] == pytest.approx(300e-12, rel=1e-9)
    assert got["l_b"] == pytest.approx(320e-12, rel=1e-9)
    assert got["k"] == pytest.approx(0.74, rel=1e-9)
    swapped = pair_branches(y, W, a=(2, 0), b=(3, 1))
    assert swapped["l_a"] == pytest.approx(320e-12, rel=1e-9)
    assert swapped["r_a"] == pytest.approx(3.1, rel=1e-9)


def test_loop_b_taken_backwards_gives_negative_coupling():
    # without cross capacitors, since the terms used then pass through them
    y = pair_y([F], c_cross=(0.0, 0.0))[0]
    assert pair_branches(y, W, a=(0, 1), b=(3, 2))["k"] == pytest.approx(-0.74, rel=1e-9)


def test_series_branch_of_a_pi():
    w = W
    z = 1.9 + 1j * w * 240e-12
    y = np.array([[1 / z + 1j * w * 18e-15, -1 / z], [-1 / z, 1 / z + 1j * w * 12e-15]])
    got = series_branch(y, w, 0, 1)
    assert got["l"] == pytest.approx(240e-12, rel=1e-12)
    assert got["r"] == pytest.approx(1.9, rel=1e-12)


def hybrid_s(phase_err_deg, balance_db, s11=0.05, iso=0.08, loss_db=0.6):
    """An ideal-ish coupler's first column: TQ leads TI by 90 deg plus phase_err_deg."""
    total = 10 ** (-loss_db / 10)
    ratio = 10 ** (balance_db / 20)
    through = math.sqrt(total / (1 + ratio ** 2)) * np.exp(-1j * math.radians(50))
    coupled = through * ratio * np.exp(1j * math.radians(90 + phase_err_deg))
    s = np.zeros((4, 4), dtype=complex)
    s[:, 0] = [s11, through, coupled, iso]
    return s


@pytest.mark.parametrize("phase, balance", [(0.7, -0.3), (-2.0, 0.45)])
def test_coupler_figures(phase, balance):
    got = em.coupler_figures(hybrid_s(phase, balance))
    assert got["phase_err_deg"] == pytest.approx(phase, abs=1e-9)
    assert got["balance_db"] == pytest.approx(balance, abs=1e-9)
    assert got["loss_db"] == pytest.approx(0.6, abs=1e-9)
    assert got["s11_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-9)
    assert got["iso_db"] == pytest.approx(-20 * math.log10(0.08), abs=1e-9)


def test_coupler_outputs_exchanged():
    # TI and TQ swapped: TQ lags by 90 deg, so the error is near 180 deg, not near zero
    s = hybrid_s(0.7, -0.3)[[0, 2, 1, 3]][:, [0, 2, 1, 3]]
    got = em.coupler_figures(s)
    assert abs(got["phase_err_deg"]) == pytest.approx(180 - 0.7, abs=1e-9)
    assert got["balance_db"] == pytest.approx(0.3, abs=1e-9)


def test_renormalise_keeps_the_network():
    y = pair_y([F])
    s50 = em.y_to_s(y, [50] * 4)
    s_mixed = em.renormalise(s50, [50] * 4, [50, 100, 100, 50])
    assert np.allclose(s_mixed, em.y_to_s(y, [50, 100, 100, 50]), atol=1e-12)


@pytest.fixture
def good_csv(tmp_path):
    freqs = [26e9, F]
    path = tmp_path / "port-S.csv"
    write_port_s(path, freqs, em.y_to_s(pair_y(freqs), [50] * 4))
    return path, freqs


def test_missing_result_fails(tmp_path):
    with pytest.raises(ValueError, match="no result file"):
        em.read_port_s(tmp_path / "port-S.csv", ["a"], [F])


@pytest.mark.parametrize("garble", ["nan", "truncate", "drop_column", "drop_row", "twice", "text", "empty"])
def test_garbled_result_fails(good_csv, garble):
    path, freqs = good_csv
    lines = path.read_text().splitlines()
    if garble == "nan":
        cells = lines[2].split(",")
        cells[3] = "nan"
        lines[2] = ",".join(cells)
    elif garble == "truncate":
        lines[2] = lines[2][: len(lines[2]) // 2]
    elif garble == "drop_column":
        lines = [",".join(line.split(",")[:-2]) for line in lines]
    elif garble == "drop_row":
        lines = lines[:2]
    elif garble == "twice":
        lines.append(lines[2])
    elif garble == "text":
        lines[1] = lines[1].replace(lines[1].split(",")[5], "NULL")
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        em.read_port_s(path, ["A1", "A2", "B1", "B2"], freqs)


def test_cell_variant_brings_out_the_isolated_port():
    dut, dropped = em.model_variant(em.CELL.read_text(), ("rppd",), ("ISO",))
    assert dut.splitlines()[0] == ".subckt em_dut RF TI TQ ISO GND"
    assert dropped == ["XRISO"]
    assert "rppd" not in dut


def test_cell_variant_refuses_what_is_not_there():
    with pytest.raises(ValueError, match="no node"):
        em.model_variant(em.CELL.read_text(), ("rppd",), ("NOWHERE",))
    with pytest.raises(ValueError, match="holds no"):
        em.model_variant(em.CELL.read_text(), ("rhigh",), ())


def test_model_in_ngspice_gives_the_cells_equations(tmp_path):
    # the loops alone, at 27 C: the extraction must return the closed forms of tools/spiral.py
    dut, pins, ports = em.loops_variant(em.CELL.read_text())
    y = em.model_y(dut, pins[:-1], [F], tmp_path)[0]
    at = {node: i for i, node in enumerate(pins[:-1])}
    got = pair_branches(y, W, a=(at[ports[0][0]], at[ports[0][1]]), b=(at[ports[1][0]], at[ports[1][1]]))
    geo = spiral.read_cell_params()
    d, w = geo["geo_pair_dout"] * 1e-6, geo["geo_pair_w"] * 1e-6
    l_cf, k_cf, _ = spiral.pair_closed_form(d - w, w, 3e-6, 2e-6, 5.3e-6, d)
    r_tm2, _, _ = spiral.skin_resistance(4 * (d - w), w, 0.011, 3e-6, F)
    assert got["l_a"] == pytest.approx(l_cf, rel=1e-5)
    assert got["l_b"] == pytest.approx(l_cf, rel=1e-5)
    assert got["k"] == pytest.approx(k_cf, rel=1e-5)
    assert got["r_a"] == pytest.approx(r_tm2, rel=1e-4)
    tail = series_branch(y, W, at[ports[2][0]], at[ports[2][1]])
    td, tw = geo["geo_tail_dout"] * 1e-6, geo["geo_tail_w"] * 1e-6
    assert tail["l"] == pytest.approx(spiral.mohan(1, td, tw, 0.0), rel=1e-5)


def test_floating_ports_of_the_model_through_the_extraction(tmp_path):
    # the same loops seen as the EM model sees them, across their gaps: L, k and R come back
    # within 1.5 % of the elements, the rest being the model's lumped capacitance
    dut, pins, ports = em.loops_variant(em.CELL.read_text())
    z = em.model_z(dut, pins, ports, list(em.LOOP_FREQS), tmp_path)
    got = em.loop_figures(z, list(em.LOOP_FREQS))
    y = em.model_y(dut, pins[:-1], [F], tmp_path)[0]
    at = {node: i for i, node in enumerate(pins[:-1])}
    exact = pair_branches(y, W, a=(at[ports[0][0]], at[ports[0][1]]), b=(at[ports[1][0]], at[ports[1][1]]))
    assert got["A"]["l"] == pytest.approx(exact["l_a"], rel=0.005)
    assert got["k"] == pytest.approx(exact["k"], rel=0.005)
    assert got["A"]["r"] == pytest.approx(exact["r_a"], rel=0.015)
    assert got["B"]["r"] == pytest.approx(exact["r_b"], rel=0.015)
    assert got["k_tail"] < 0.01


def test_loops_variant_needs_the_loops():
    text = em.CELL.read_text().replace("XTAILQ", "XOTHER")
    with pytest.raises(ValueError, match="XTAILQ"):
        em.loops_variant(text)


def floating_z(l, c, r_by_omega, omegas):
    return [np.linalg.inv(np.linalg.inv(r_by_omega[k] + 1j * w * l) + 1j * w * c) for k, w in enumerate(omegas)]


def test_loops_l_r_and_c_come_back():
    l = np.array([[300e-12, 220e-12], [220e-12, 320e-12]])
    c = np.array([[30e-15, -10e-15], [-10e-15, 25e-15]])
    r_low = np.array([[1.5, 0.02], [0.02, 1.8]])
    r_high = np.array([[2.6, 0.1], [0.1, 3.1]])
    omegas = (2 * math.pi * 5e9, W)
    z_low, z_high = floating_z(l, c, (r_low, r_high), omegas)
    got_l, got_c, got_low, got_high = em.loops_lrc(z_low, z_high, *omegas)
    assert np.allclose(got_l, l, rtol=1e-6)
    assert np.allclose(got_c, c, rtol=1e-5)
    assert np.allclose(got_high, r_high, rtol=1e-5, atol=1e-6)
    # at 30 GHz the capacitance alone makes the port's Z read far from R + jwL
    assert abs(z_high[0, 0].imag / W - 300e-12) > 30e-12


def test_loop_figures_name_each_loop():
    # loops A, B, tail I, tail Q; tail Q weakly coupled to loop B
    l = np.diag([330e-12, 335e-12, 268e-12, 271e-12])
    l[0, 1] = l[1, 0] = 0.74 * math.sqrt(330e-12 * 335e-12)
    l[1, 3] = l[3, 1] = 0.02 * math.sqrt(335e-12 * 271e-12)
    c = np.diag([20e-15, 30e-15, 12e-15, 14e-15])
    r_low = np.diag([1.2, 1.4, 1.0, 1.1])
    r_high = np.diag([2.4, 2.9, 2.0, 2.2])
    omegas = (2 * math.pi * em.LOOP_FREQS[0], W)
    z = np.array(floating_z(l, c, (r_low, r_high), omegas))
    got = em.loop_figures(z, list(em.LOOP_FREQS))
    assert got["A"]["l"] == pytest.approx(330e-12, rel=1e-3)
    assert got["B"]["r"] == pytest.approx(2.9, rel=1e-3)
    assert got["TAILQ"]["l"] == pytest.approx(271e-12, rel=1e-3)
    assert got["TAILI"]["q"] == pytest.approx(W * 268e-12 / 2.0, rel=1e-3)
    assert got["k"] == pytest.approx(0.74, rel=1e-3)
    assert got["k_tail"] == pytest.approx(0.02, rel=0.05)


def test_a_missing_figure_fails():
    loops = {name: {"l": 3e-10, "r": 2.0, "q": 25.0} for name in ("A", "B", "TAILI", "TAILQ")}
    loops.update({"k": 0.7, "k_tail": 0.01})
    coupler = {f: hybrid_figures for f, hybrid_figures in
               ((f, em.coupler_figures(hybrid_s(0.1, 0.1))) for f in em.FIGURE_FREQS)}
    assert len(em.figures_table(loops, loops, coupler, coupler)) > 20
    broken = {f: dict(v) for f, v in coupler.items()}
    broken[30.1e9]["iso_db"] = float("nan")
    with pytest.raises(ValueError, match="missing"):
        em.figures_table(loops, loops, broken, coupler)


def test_touchstone_holds_the_network(tmp_path):
    import skrf

    freqs = [26e9, F]
    z0 = [50, 100, 100, 50]
    s = em.y_to_s(pair_y(freqs), z0)
    path = em.write_touchstone(tmp_path / "hybrid", freqs, s, z0)
    back = skrf.Network(str(path))
    assert np.allclose(back.z0[0].real, 50.0)
    assert np.allclose(em.renormalise(back.s, [50.0] * 4, z0), s, atol=1e-9)


def test_figures_of_one_run_alone():
    loops = {name: {"l": 3e-10, "r": 2.0, "q": 25.0} for name in ("A", "B", "TAILI", "TAILQ")}
    loops.update({"k": 0.7, "k_tail": 0.01})
    rows = em.figures_table(loops, loops, None, None)
    assert len(rows) == 14 and all(row[3] == 0 for row in rows)
    with pytest.raises(ValueError, match="no figures"):
        em.figures_table(None, None, None, None)


def spine_layout():
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    spine = (-3.0, 0.0, 3.0, 120.0)
    em.add_box(layout, top, em.M1, spine)
    return layout, top, spine


def test_shield_is_a_fishbone_on_the_spine():
    layout, top, spine = spine_layout()
    em.shield(layout, top, (-50.0, 10.0, 50.0, 110.0), spine)
    metal = em.region(layout, top, em.M1)
    assert metal.count() == 1
    # ten strips 6 um wide at a 10 um pitch, each cut in two by the spine, and no loop
    assert (metal - em.region_of(layout, spine)).count() == 20
    assert all(polygon.holes() == 0 for polygon in metal.each())


def test_shield_off_the_spine_fails():
    layout, top, spine = spine_layout()
    with pytest.raises(ValueError, match="one piece"):
        em.shield(layout, top, (10.0, 10.0, 50.0, 110.0), spine)
