"""Known-answer tests of the Jarlin model and its bench's readers."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import iv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import jarlin_model as model  # noqa: E402
from measure import BadRun  # noqa: E402

# Block files of one model bench run at tt on the extracted netlists, cut to what the readers use
CASES = ROOT / "tests" / "cases" / "model_blocks"


def inversion_term(big_x):
    """(X + exp(-X))^2, equation (7) over IZ without the saturation term."""
    return (big_x + np.exp(-big_x)) ** 2


def derivative(function, point, order, step=1e-2):
    """Central finite difference of order 1 to 3."""
    if order == 1:
        return (function(point + step) - function(point - step)) / (2 * step)
    if order == 2:
        return (function(point + step) - 2 * function(point) + function(point - step)) / step ** 2
    return (function(point + 2 * step) - 2 * function(point + step) + 2 * function(point - step)
            - function(point - 2 * step)) / (2 * step ** 3)


@pytest.mark.parametrize("big_x", [0.2, 0.97, 2.0, 4.0])
def test_bessel_terms_reduce_to_the_taylor_series(big_x):
    x = 1e-3
    a = model.inversion_harmonics(big_x, x)
    assert a[1] == pytest.approx(derivative(inversion_term, big_x, 1) * x, rel=1e-4)
    assert a[2] == pytest.approx(derivative(inversion_term, big_x, 2) * x ** 2 / 4, rel=1e-3)
    assert a[3] == pytest.approx(derivative(inversion_term, big_x, 3) * x ** 3 / 24, rel=1e-2, abs=1e-15)
    assert a[3] == pytest.approx(model.third_harmonic_factor(big_x) * x ** 3, rel=1e-2, abs=1e-15)


def test_third_harmonic_factor_nulls_and_peak():
    # equation (34) and the peak of equation (46)
    assert abs(model.third_harmonic_factor(0.451)) < 2e-4
    assert abs(model.third_harmonic_factor(2.742)) < 2e-4
    assert model.third_harmonic_factor(0.97) == pytest.approx(0.0162, rel=0.02)


def test_bessel_terms_match_a_fourier_series_at_a_large_swing():
    big_x, x = 0.97, 0.5
    phase = 2 * np.pi * np.arange(4096) / 4096
    current = inversion_term(big_x + x * np.cos(phase))
    fourier = [2 * np.mean(current * np.cos(k * phase)) for k in (1, 2, 3)]
    assert model.inversion_harmonics(big_x, x)[1:] == pytest.approx(fourier, rel=1e-5)


def test_saturation_term_at_the_swing_of_out():
    # the gate and the drain move together, so the product of the two series is one exponential
    big_y, x, y = -30.0, 0.45, 0.4 / 0.02586
    terms = model.saturation_harmonics(big_y, x, y)
    exact = -np.exp(big_y) * np.array([iv(0, 2 * x + y)] + [2 * iv(k, 2 * x + y) for k in (1, 2, 3)])
    # the sums stop at order 5, which leaves out a few tenths of a percent at y = 15
    assert terms == pytest.approx(exact, rel=1e-2)
    # the small-argument form of equation (12) is far too low here
    assert iv(3, y) > 1000 * (y / 2) ** 3 / 6


@pytest.mark.parametrize("model_dbc, transistor_dbc", [(-85.0, -87.5), (-90.0, -87.5)])
def test_hd3_error_has_no_sign(model_dbc, transistor_dbc):
    assert model.hd3_error_db(model_dbc, transistor_dbc) == pytest.approx(2.5)


def test_closed_loop_gain():
    assert model.closed_loop_gain(20, 20, 1e12) == pytest.approx(20)
    assert model.closed_loop_gain(20, 20, 99) == pytest.approx(19.8)
    # R2a four units in series instead of five
    assert model.closed_loop_gain(16, 20, 1e12) == pytest.approx((17 * 20 / 21 + 16) / 2)


def test_network_offset_from_the_unit_budget():
    # the network's generator quotes 0.286% a unit and 0.11 mV at the input
    assert model.unit_mismatch() == pytest.approx(2.86e-3, rel=0.01)
    assert model.network_offset_v(0.9) == pytest.approx(0.11e-3, rel=0.05)


def drain_stage(pmos_drain, sink_drain):
    inversion = model.Inversion(25e-6, 1.65, 0.47, model.thermal_voltage(27))
    return model.Stage(inversion, 0.71, 0.9, 0.9, np.array(pmos_drain, dtype=float),
                       np.array(sink_drain, dtype=float), 52.5e3)


def flat_loop(impedance=50.0, gain=1e3):
    frequency = np.array([1.0, 1e9])
    return model.Loop(frequency, np.full(2, impedance + 0j), frequency, np.full(2, gain + 0j))


def test_hd3_of_a_cubic_drain_current():
    # A drain current c3 v^3 at OUT gives c3 V^3/4 at 3f, on the closed-loop impedance. The
    # PMOS has no linear drain conductance here, since its product with the load's slope
    # would add third-order terms of its own.
    cubic = 1e-6
    stage = drain_stage([197e-6, 0, 0, -cubic], [91e-6, 2e-6])
    loop = flat_loop()
    result = model.hd3(stage, loop)
    impedance = 50.0 / (1 + 1e3)
    expected = 20 * np.log10(cubic * 0.4 ** 3 / 4 * impedance / 0.4)
    assert 20 * np.log10(result["parts"]["drain"]) == pytest.approx(expected, abs=0.5)
    # twice the cubic term is 6 dB more
    double = model.hd3(drain_stage([197e-6, 0, 0, -2 * cubic], [91e-6, 2e-6]), loop)
    assert 20 * np.log10(double["parts"]["drain"] / result["parts"]["drain"]) == pytest.approx(6.02, abs=0.3)


def test_frequency_outside_a_sweep_fails():
    loop = flat_loop()
    with pytest.raises(model.ModelError):
        loop.gain(2e9)
    with pytest.raises(model.ModelError):
        loop.gain(0.5)


def test_noise_shares_add_up_and_refer_to_the_input():
    device = model.Device("x1", "fa", "gp", "tail", "sky130_fd_pr__pfet_01v8", 20, 1.5)
    noise = {
        "inoise_spectrum": 5e-9,
        "onoise_spectrum": 1e-7,
        "onoise.m.xdut.xamp.x1.msky130_fd_pr__pfet_01v8": 8e-8,
        "onoise.m.xdut.xamp.x1.msky130_fd_pr__pfet_01v8.id": 6e-8,
        "onoise.m.xdut.xamp.x1.msky130_fd_pr__pfet_01v8.1overf": np.sqrt(8e-8 ** 2 - 6e-8 ** 2),
        "onoise_r.xdut.xrnet.x3.x0.rbody_thermal": 6e-8,
    }
    shares = model.noise_shares(noise, [device], {"x3": "R1a"})
    assert shares[("input pair", "thermal")] == pytest.approx(3e-9)
    assert shares[("input pair", "flicker")] == pytest.approx(np.sqrt(8e-8 ** 2 - 6e-8 ** 2) / 20)
    assert shares[("R1a", "resistor")] == pytest.approx(3e-9)
    noise["onoise_spectrum"] = 2e-7
    with pytest.raises(model.ModelError):
        model.noise_shares(noise, [device], {"x3": "R1a"})


@pytest.fixture
def blocks(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(CASES, folder)
    return {name: folder / name for name in ("operating_point", "stage", "rnet")}


def test_block_files_read(blocks):
    stage, fit_error = bench.stage_model(blocks, 1.8, 0.9, model.thermal_voltage(27))
    assert fit_error < 0.05
    assert stage.vsg0 == pytest.approx(0.71, abs=1e-3)
    assert stage.feedback_resistance == pytest.approx(52.5e3, rel=1e-3)


@pytest.mark.parametrize("file_name", ["stage/gate_sweep.txt", "stage/sink_sweep.txt", "operating_point/bias.txt",
                                       "rnet/run.log"])
def test_missing_block_file_fails(blocks, file_name):
    (blocks["stage"].parent / file_name).unlink()
    with pytest.raises(BadRun):
        bench.stage_model(blocks, 1.8, 0.9, model.thermal_voltage(27))


@pytest.mark.parametrize("file_name", ["stage/gate_sweep.txt", "stage/drain_sweep.txt", "operating_point/bias.txt"])
def test_garbled_block_file_fails(blocks, file_name):
    path = blocks["stage"].parent / file_name
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] += " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BadRun):
        bench.stage_model(blocks, 1.8, 0.9, model.thermal_voltage(27))


def test_garbled_device_table_fails(tmp_path):
    (tmp_path / "devices.txt").write_text("device gm id\nx1 1e-4\n")
    with pytest.raises(BadRun):
        bench.read_table(tmp_path, "devices.txt", ["device", "gm", "id"])
    (tmp_path / "devices.txt").write_text("device gm id\nx1 1e-4 nan\n")
    with pytest.raises(BadRun):
        bench.read_table(tmp_path, "devices.txt", ["device", "gm", "id"])


def test_garbled_noise_summary_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e4\n")
    with pytest.raises(BadRun):
        bench.read_summary(tmp_path, "noise.txt")
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e4 x\n")
    with pytest.raises(BadRun):
        bench.read_summary(tmp_path, "noise.txt")


# Start-up file of the run folders

def test_spiceinit_holds_the_kits_settings():
    lines = bench.spiceinit().splitlines()
    assert lines[0] == "set num_threads=1"
    assert "set ngbehavior=hsa" in lines
    assert "set ng_nomodcheck" in lines


def test_spiceinit_copies_the_kits_set_lines(tmp_path, monkeypatch):
    spinit = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("* a kit of our own\nset ngbehavior=hs\n\nset ng_nomodcheck\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bench.spiceinit() == "set num_threads=1\nset ngbehavior=hs\nset ng_nomodcheck\n"


def test_simulate_writes_the_spiceinit(tmp_path, monkeypatch):
    written = {}

    def ngspice(command, cwd, **options):
        written["spiceinit"] = (Path(cwd) / ".spiceinit").read_text()
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(bench.subprocess, "run", ngspice)
    bench.simulate("operating_point", "* deck\n.end\n", tmp_path)
    assert written["spiceinit"].splitlines() == ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]


def test_spiceinit_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BadRun):
        bench.spiceinit()
    spinit = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("* ngspice initialization\n")
    with pytest.raises(BadRun):
        bench.spiceinit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BadRun):
        bench.spiceinit()


# Network units by their nets

NETWORK_CASES = ROOT / "tests" / "cases" / "rnet_names"


@pytest.mark.parametrize("form, names", [
    ("schematic", ["xdummy_1", "xr1a_1", "xr2a_1", "xr1b_1", "xr2b_1", "xr1a_2", "xr2a_2", "xr1b_2", "xr2b_2"]),
    ("extracted", [f"x{index}" for index in range(9)]),
])
def test_network_units_traced_in_both_forms(form, names):
    elements = bench.network_elements(NETWORK_CASES / f"{form}.spice")
    groups = [None, "R1a", "R2a", "R1b", "R2b", "R1a", "R2a", "R1b", "R2b"]
    expected = {name: group for name, group in zip(names, groups) if group}
    assert {name: group for name, group in elements.items() if group != "network wiring"} == expected
    wiring = [name for name, group in elements.items() if group == "network wiring"]
    assert sorted(wiring) == ([] if form == "schematic" else sorted(f"rw{index}" for index in range(15)))


def test_network_without_a_unit_fails(tmp_path):
    lines = (NETWORK_CASES / "extracted.spice").read_text().splitlines()
    netlist = tmp_path / "jarlin_rnet.spice"
    netlist.write_text("\n".join(line for line in lines if not line.startswith(("X3 ", "X7 "))) + "\n")
    with pytest.raises(BadRun):
        bench.network_elements(netlist)
    netlist.write_text(".subckt jarlin_amp INP INN OUT\n.ends\n")
    with pytest.raises(BadRun):
        bench.network_elements(netlist)
