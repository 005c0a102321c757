"""Model tests"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from waimon import blocks, records, spice, stage1
from waimon.constants import photodiode_leakage, thermal_voltage
from waimon.model import (
    Channel,
    Injectors,
    ModelError,
    Noise,
    Ota,
    Resistor,
    endpoint_nonlinearity,
)

CASES = Path(__file__).resolve().parent / "cases" / "model"

# Park's own example: IA = 20 nA, IB = 2 nA
PARK = stage1.Stage1(n=1.4, vt=0.025852, ia=20e-9, ib=2e-9, load_ratio=0.7, sink_a=0.0, mirror_p=1.0, mirror_n=1.0)


def numeric_gm(function, stage, step=1e-7):
    return float((function(stage, step) - function(stage, -step)) / (2 * step))


# Stage 1 closed form

def test_pair_gm_matches_equation_20():
    print("stage1: Gm at zero input against (20)")
    assert numeric_gm(stage1.pair_difference, PARK) == pytest.approx(stage1.pair_gm(PARK), rel=1e-6)


def test_pair_gm_matches_equation_21():
    print("stage1: Gm at zero input against (21), from iD3 / iD1")
    id1 = PARK.ia / 2 + PARK.ib
    id3 = PARK.ia / 2
    expected = -PARK.ia / (2 * PARK.n * PARK.vt) / (1 - id3 / id1)
    assert stage1.pair_gm(PARK) == pytest.approx(expected, rel=1e-12)


def test_pair_gm_known_answer():
    print("stage1: Gm of Park's example is -1.6578 uS, and -0.9670 uS with IB doubled")
    assert stage1.pair_gm(PARK) == pytest.approx(-1.6577883e-6, rel=1e-6)
    doubled = replace(PARK, ib=2 * PARK.ib)
    assert numeric_gm(stage1.pair_difference, doubled) == pytest.approx(-0.96704317e-6, rel=1e-6)
    assert stage1.pair_gm(doubled) == pytest.approx(-0.96704317e-6, rel=1e-6)


def test_pair_falls_as_its_gate_rises():
    print("stage1: iD1 falls and iD2 rises with vid, as in Park's table 1")
    id1_up, id2_up = stage1.pair_currents(PARK, 5e-3)
    id1_down, id2_down = stage1.pair_currents(PARK, -5e-3)
    assert id1_up < id1_down
    assert id2_up > id2_down
    assert stage1.pair_difference(PARK, 5e-3) < 0
    assert stage1.pair_difference(PARK, 5e-3) == pytest.approx(-stage1.pair_difference(PARK, -5e-3), rel=1e-9)


def test_tanh_form_equals_quadratic_root():
    print("stage1: tanh form of (19) against (17) to (19)")
    vid = np.linspace(-0.1, 0.1, 81)
    assert stage1.pair_difference_tanh(PARK, vid) == pytest.approx(stage1.pair_difference(PARK, vid), abs=1e-15)


def test_large_bleed_gives_plain_pair():
    print("stage1: with IB far above IA the stage is a plain pair of tail IA, inverted")
    stage = replace(PARK, ib=1e-3)
    vid = np.linspace(-0.1, 0.1, 41)
    plain = -stage.ia * np.tanh(vid / (2 * stage.n * stage.vt))
    assert stage1.pair_difference(stage, vid) == pytest.approx(plain, rel=1e-4, abs=1e-14)


def test_pair_x_solves_equation_17():
    print("stage1: x = iD1 / iD2 is a root of (17), and its known values")
    vid = np.linspace(-0.05, 0.05, 11)
    x = stage1.pair_x(PARK, vid)
    e = np.exp(vid / (PARK.n * PARK.vt))
    residual = PARK.ib * x**2 + (PARK.ia + PARK.ib) * (e - 1) * x - PARK.ib * e
    assert np.max(np.abs(residual) / (PARK.ib * e)) < 1e-12
    assert np.all(x > 0)
    known = stage1.pair_x(PARK, np.array([0.0, 0.01, -0.01, 0.02]))
    assert known == pytest.approx([1.0, 0.34296884, 2.9157168, 0.20876218], rel=1e-7)
    id1, id2 = stage1.pair_currents(PARK, 0.01)
    assert id1 / id2 == pytest.approx(0.34296884, rel=1e-7)


def test_load_boost_by_equation_32():
    print("stage1: iD7 - iD8 = iod1 / (1 - k), the sinks cancelling")
    stage = replace(PARK, sink_a=50e-9)
    vid = np.linspace(-0.02, 0.02, 9)
    id7, id8 = stage1.load_currents(stage, vid)
    assert id7 - id8 == pytest.approx(stage1.pair_difference(stage, vid) / (1 - stage.load_ratio), rel=1e-9)
    id7, id8 = stage1.load_currents(stage, np.array([0.01, -0.01]))
    assert id7 - id8 == pytest.approx([-39.139027e-9, 39.139027e-9], rel=1e-6)
    assert stage1.load_difference(stage, 0.02) == pytest.approx(-52.366815e-9, rel=1e-6)


def test_load_without_cross_pair_passes_pair_currents():
    print("stage1: with k = 0 each diode carries its pair current and its sink")
    stage = replace(PARK, load_ratio=0.0, sink_a=30e-9)
    id1, id2 = stage1.pair_currents(stage, 3e-3)
    id7, id8 = stage1.load_currents(stage, 3e-3)
    assert (id7, id8) == pytest.approx((id1 + 30e-9, id2 + 30e-9), rel=1e-12)


def test_output_mirrors_scale_and_subtract():
    print("stage1: x gets mirror_p iD7 less mirror_n iD8")
    stage = replace(PARK, mirror_p=0.1, mirror_n=0.12, sink_a=2e-6)
    id7, id8 = stage1.load_currents(stage, 0.0)
    assert stage1.output_current(stage, 0.0) == pytest.approx(0.1 * id7 - 0.12 * id8, rel=1e-12)
    swapped = replace(stage, mirror_p=0.12, mirror_n=0.1)
    assert stage1.output_current(swapped, 0.0) == pytest.approx(-stage1.output_current(stage, 0.0), rel=1e-12)


def test_sweep_error_known_answer():
    print("stage1: worst difference against the sweep, in both orders, and a bad sweep refused")
    swept = np.array([-200e-9, -100e-9, 0.0, 100e-9, 240e-9])
    predicted = swept * np.array([1.0, 1.1, 1.0, 1.0, 1.0])
    assert stage1.sweep_error(predicted, swept) == pytest.approx(10e-9 / 240e-9)
    assert stage1.sweep_error(predicted[::-1], swept[::-1]) == pytest.approx(10e-9 / 240e-9)
    assert stage1.sweep_error(2 * swept, swept) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        stage1.sweep_error(predicted[:3], swept)
    with pytest.raises(ValueError):
        stage1.sweep_error(swept, np.zeros(5))


# Channel model

def ideal_channel(**changes):
    channel = Channel(
        resistor=Resistor(r0=6250.0, vc1=0.0, tc1=0.0, tc2=0.0, t0=27.0, segments=8),
        ota=Ota(offset=0.0, gain=1e12),
        injectors=Injectors(low_error=0.0, high_error=0.0),
        noise=Noise(total_vrms=0.0),
        temp_c=25.0,
    )
    return replace(channel, **changes)


def test_ideal_channel_gives_vref_plus_i_rf():
    print("model: OUT = VREF + (I + leakage) Rf with an ideal OTA")
    channel = ideal_channel()
    currents = np.array([20e-9, 2e-6, 20e-6])
    expected = 1.2 + (currents + 5e-12) * 50e3
    assert channel.transfer(currents) == pytest.approx(expected, abs=1e-9)


def test_offset_sign_moves_out_down():
    print("model: an input error vinp - vinn of +1 mV lowers OUT by 1 mV")
    base = ideal_channel().out(2e-6)
    shifted = ideal_channel(ota=Ota(offset=1e-3, gain=1e12)).out(2e-6)
    assert shifted - base == pytest.approx(-1e-3, abs=1e-9)


def test_finite_gain_error():
    print("model: with gain A, OUT = VREF + I Rf - (OUT - VREF) / A")
    channel = ideal_channel(ota=Ota(offset=0.0, gain=1e4))
    ideal = 1.2 + (20e-6 + 5e-12) * 50e3
    expected = 1.2 + (ideal - 1.2) / (1 + 1e-4)
    assert channel.out(20e-6) == pytest.approx(expected, abs=1e-9)


def test_resistor_temperature_and_voltage():
    print("model: Rf against temperature and mean voltage")
    resistor = Resistor(r0=1000.0, vc1=1e-3, tc1=2e-3, tc2=1e-5, t0=27.0, segments=4)
    assert resistor.segment(1.2, 37.0) == pytest.approx(1000 * (1 + 0.02 + 0.001), rel=1e-12)
    assert resistor.segment(2.2, 27.0) == pytest.approx(1001.0, rel=1e-12)
    assert resistor.drop(1.2, 2.2, 27.0) == pytest.approx(4 * 1000.5, rel=1e-12)


def test_photodiode_leakage_doubles_every_10_c():
    print("model: photodiode leakage 5 pA at 25 C, 320 pA at 85 C")
    assert photodiode_leakage(25.0) == pytest.approx(5e-12, rel=1e-12)
    assert photodiode_leakage(85.0) == pytest.approx(320e-12, rel=1e-12)
    assert photodiode_leakage(15.0) == pytest.approx(2.5e-12, rel=1e-12)


def test_thermal_voltage_known_values():
    print("model: kT/q is 25.865 mV at 27 C, 20.091 mV at -40 C")
    assert thermal_voltage(27.0) == pytest.approx(25.864926e-3, rel=1e-7)
    assert thermal_voltage(-40.0) == pytest.approx(20.091313e-3, rel=1e-7)


def test_unsolved_draw_is_refused():
    print("model: a draw whose OUT has no root is refused, not returned with a warning")
    unsolvable = Ota(offset=np.array([0.0, 0.5]), gain=1e12, curvature=1.0)
    with pytest.raises(ModelError, match="1 of 2 draws"):
        ideal_channel(ota=unsolvable).out(0.0)
    with pytest.raises(ModelError):
        ideal_channel(ota=Ota(offset=0.5, gain=1e12, curvature=1.0)).out(0.0)


def test_solved_draws_with_curvature():
    print("model: with curvature 1 per V, OUT - VREF solves d + d^2 = I Rf")
    channel = ideal_channel(ota=Ota(offset=np.array([0.0, 0.0]), gain=1e12, curvature=np.array([0.0, 1.0])))
    outputs = channel.out(20e-6 - 5e-12)
    assert outputs - 1.2 == pytest.approx([1.0, 0.6180340], abs=1e-7)


def test_drawn_offsets_broadcast():
    print("model: an array of offsets gives an array of outputs")
    channel = ideal_channel(ota=Ota(offset=np.array([0.0, 1e-3, -2e-3]), gain=1e12))
    outputs = channel.out(2e-6)
    assert outputs - outputs[0] == pytest.approx([0.0, -1e-3, 2e-3], abs=1e-9)


def test_test_modes_inject_and_park_the_photodiode():
    print("model: test readings carry the injected current only")
    channel = ideal_channel(injectors=Injectors(low_error=0.01, high_error=-0.02))
    assert channel.reading("zero") == pytest.approx(1.2, abs=1e-12)
    assert channel.reading("low") == pytest.approx(1.2 + 101e-9 * 50e3, abs=1e-12)
    assert channel.reading("high") == pytest.approx(1.2 + 9.8e-6 * 50e3, abs=1e-12)
    with pytest.raises(ValueError):
        channel.reading("nokit")


def test_endpoint_nonlinearity_known_bow():
    print("model: a parabola's deviation from its chord is a quarter of its curvature term")
    currents = np.linspace(0.0, 1.0, 201)
    outputs = 2.0 * currents + 0.004 * currents * (1 - currents)
    assert endpoint_nonlinearity(currents, outputs, 0.0, 1.0) == pytest.approx(0.001, rel=1e-9)
    order = np.random.default_rng(1).permutation(len(currents))
    assert endpoint_nonlinearity(currents[order], outputs[order], 0.0, 1.0) == pytest.approx(0.001, rel=1e-9)
    reverse = slice(None, None, -1)
    assert endpoint_nonlinearity(currents[reverse], outputs[reverse], 0.0, 1.0) == pytest.approx(0.001, rel=1e-9)
    with pytest.raises(ValueError):
        endpoint_nonlinearity(currents, outputs, 2.0, 3.0)


# Block-run readers

def test_values_read_and_refused():
    print("spice: named values, and a missing or non-finite one refused")
    log = (CASES / "values.log").read_text()
    assert spice.values(log, ["first", "second"]) == {"first": 1.25, "second": -3e-6}
    with pytest.raises(spice.SimulationError):
        spice.values(log, ["first", "third"])
    with pytest.raises(spice.SimulationError):
        spice.values((CASES / "values_nan.log").read_text(), ["second"])


def test_table_shape_checked(tmp_path):
    print("spice: a data file of the wrong shape or with text refused")
    path = tmp_path / "data.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    assert spice.table(path, 2, 2)[:, 3] == pytest.approx([2, 4])
    with pytest.raises(spice.SimulationError):
        spice.table(path, 1)
    with pytest.raises(spice.SimulationError):
        spice.table(path, 2, 3)
    path.write_text("0 1 0 x\n")
    with pytest.raises(spice.SimulationError):
        spice.table(path, 2)
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "missing.txt", 2)


def test_rf_string_walked_in_order():
    print("blocks: the Rf string from fb to rb, Rz left out")
    chain = blocks.rf_segments((CASES / "core_rf.spice").read_text())
    assert len(chain) == 4
    assert chain[0][:2] == ("fb", "net_a")
    assert chain[-1][:2] == ("rb", "net_c")


@pytest.mark.parametrize("name", ["core_rf_open.spice", "core_rf_unequal.spice"])
def test_rf_string_broken_or_unequal_refused(name):
    print(f"blocks: {name} refused")
    with pytest.raises(spice.SimulationError):
        blocks.rf_segments((CASES / name).read_text())


def test_rf_and_source_strings_apart():
    print("blocks: Rf and the source resistor both start at fb, each walked to its own end")
    text = (CASES / "core_rf_rs.spice").read_text()
    chain = blocks.rf_segments(text)
    assert [segment[:2] for segment in chain] == [("fb", "net_a"), ("net_b", "net_a"), ("net_b", "net_c"), ("rb", "net_c")]
    source = blocks.rs_segments(text)
    assert [segment[:2] for segment in source] == [("net_d", "fb"), ("net_d", "net_e"), ("ls", "net_e")]
    roles = blocks.core_roles(text)
    assert [roles[name] for name in ("x0", "x3", "x13", "x15", "x4")] == ["Rf", "Rf", "Rs", "Rs", "Rz"]


def test_no_source_resistor_is_empty():
    print("blocks: a core without a source resistor has an empty Rs string")
    assert blocks.rs_segments((CASES / "core_rf.spice").read_text()) == []


def test_core_roles_from_nets():
    print("blocks: core devices grouped by the nets they touch")
    roles = blocks.core_roles((CASES / "core_rf.spice").read_text())
    assert roles["x0"] == "Rf"
    assert roles["x4"] == "Rz"
    assert "x5" not in roles
    assert roles["x6"] == "input pair M1, M2"
    assert roles["x7"] == "cross-coupled pair M3, M4"
    assert roles["x8"] == "tail MT"
    assert roles["x9"] == "stage 2 MP"
    assert roles["x10"] == "shifters MSA, MSB"
    assert roles["x11"] == "dummies"
    assert roles["x12"] == "output mirrors M9, M10, MN1, MN2"


# A three-point ASCII rawfile with one device, one of its parts and one bench resistor
RAW_NAMES = [
    "frequency\tfrequency grid=3",
    "inoise_spectrum\tvoltage-density",
    "onoise_spectrum\tvoltage-density",
    "onoise_n.xdut.xopen.xcore.x0.nr1\tvoltage-density",
    "onoise_n.xdut.xopen.xcore.x0.nr1_body thermal noise\tvoltage-density",
    "onoise_rvref\tvoltage-density",
]
RAW_POINT = [1.0e-3, 5.0e-8, 4.0e-8, 4.0e-8, 3.0e-8]


def write_raw(path, points=3, cut=False):
    lines = [
        "Title: * test",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(RAW_NAMES)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}" for index, name in enumerate(RAW_NAMES)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{10.0 ** (point + 1):e}")
        lines += [f"\t{value:e}" for value in RAW_POINT]
    if cut:
        lines = lines[:-4]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_groups_and_parts(tmp_path):
    print("blocks: device totals kept, their parts dropped, and each grouped")
    vectors = blocks.read_ascii_raw(write_raw(tmp_path / "noise.raw"))
    assert vectors["frequency"] == pytest.approx([10.0, 100.0, 1000.0])
    densities = blocks.device_densities(vectors)
    assert sorted(densities) == ["n.xdut.xopen.xcore.x0.nr1", "rvref"]
    roles = {"x0": "Rf"}
    assert blocks.noise_group("n.xdut.xopen.xcore.x0.nr1", roles) == "Rf"
    assert blocks.noise_group("n.xdut.xopen.xbias.xmr.nsg13_hv_nmos", roles) == "bias"
    assert blocks.noise_group("n.xdut.xopen.xs_pd1.xmn.nsg13_hv_nmos", roles) == "switches"
    assert blocks.noise_group("rvref", roles) == "bench"
    total = sum(density**2 for density in densities.values())
    assert total == pytest.approx(vectors["onoise_spectrum"] ** 2, rel=1e-12)


def test_cut_rawfile_refused(tmp_path):
    print("blocks: a rawfile cut short, or a missing one, refused")
    with pytest.raises(spice.SimulationError):
        blocks.read_ascii_raw(write_raw(tmp_path / "noise_cut.raw", cut=True))
    with pytest.raises(spice.SimulationError):
        blocks.read_ascii_raw(tmp_path / "missing.raw")


def test_missing_environment_refused(monkeypatch):
    print("blocks: a command bench without its corner refused")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError):
        blocks.corner_from_environment()


def test_ota_fit_known_answer():
    print("blocks: offset, gain and curvature of a known input error recovered")
    vo = np.array([1.2005, 1.21, 1.25, 1.4, 1.6, 1.8, 2.0, 2.3])
    dv = vo - 1.2
    ota = blocks.fit_ota(vo, -1.5e-3 + dv / 3e4 + 2e-5 * dv**2)
    assert ota.offset == pytest.approx(-1.5e-3, abs=1e-12)
    assert ota.gain == pytest.approx(3e4, rel=1e-6)
    assert ota.curvature == pytest.approx(2e-5, rel=1e-6)


def test_ota_fit_refuses_a_falling_error():
    print("blocks: an input error that falls as OUT rises is refused")
    vo = np.linspace(1.2, 2.3, 8)
    with pytest.raises(spice.SimulationError, match="wrong sign"):
        blocks.fit_ota(vo, 1e-3 - (vo - 1.2) / 3e4)


@pytest.mark.parametrize(
    "vo, error",
    [
        ([1.2, 1.5, 1.4, 1.8, 2.0], [0.0, 1e-5, 2e-5, 3e-5, 4e-5]),
        ([1.2, 1.5, 1.8], [0.0, 1e-5, 2e-5]),
        ([1.2, 1.5, 1.8, 2.0], [0.0, 1e-5, float("nan"), 3e-5]),
        ([1.2, 1.5, 1.8, 2.0], [0.0, 1e-5, 2e-5]),
    ],
)
def test_ota_fit_refuses_bad_points(vo, error):
    print("blocks: an OTA fit on unordered, too few, non-finite or unequal points refused")
    with pytest.raises(spice.SimulationError):
        blocks.fit_ota(vo, error)


def test_fit_currents_bracket_the_agreement_points():
    print("blocks: the OTA's fit currents bracket each agreement current and meet none")
    core = np.array(blocks.CORE_CURRENTS)
    for current in blocks.AGREEMENT_CURRENTS:
        assert np.min(np.abs(core / current - 1)) > 0.05
        assert np.any(core < current) and np.any(core > current)
    assert np.all(np.diff(core) > 0)


# Records

def test_model_file_read():
    print("records: a model file gives its channel")
    channel = records.load_channel(CASES / "model_good.json")
    assert channel.resistor.drop(1.2, 1.2, 27.0) == pytest.approx(50e3)
    assert channel.ota.offset == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("name", ["model_garbled.json", "model_no_ota.json", "model_cut.json", "model_missing.json"])
def test_bad_model_file_refused(name):
    print(f"records: {name} refused")
    with pytest.raises(records.RecordError):
        records.load_channel(CASES / name)


def test_correction_record_without_spread_refused():
    print("records: corrected error needs two mismatch runs")
    channel = records.load_channel(CASES / "model_good.json")
    with pytest.raises(records.RecordError):
        records.correction_record(channel, [channel])


def test_correction_record_known_bias():
    print("records: with no noise or spread, the error is that of the injectors and the leakage")
    channel = records.load_channel(CASES / "model_good.json")
    quiet = replace(channel, noise=Noise(total_vrms=0.0))
    result = records.correction_record(quiet, [quiet, quiet], draws=20)
    currents = result["currents"]
    leakage = 5e-12 * 2**0.2

    # Two-point fit through injector currents that are off by e1 and e2
    low = 100e-9 * (1 - 0.001)
    high = 10e-6 * (1 - 0.0008)
    gain = (high - low) / (10e-6 - 100e-9)
    expected = ((currents + leakage - low) / gain + 100e-9) / currents - 1
    two_point = result["two_point"]
    assert expected[0] == pytest.approx(0.0059919, abs=1e-6)
    assert two_point["mean"] == pytest.approx(expected, abs=1e-7)
    assert np.all(two_point["sigma"] < 1e-9)
    assert not two_point["refused"] and not two_point["flagged"]
    assert two_point["quantile"] == pytest.approx(np.abs(expected), abs=1e-7)

    # Three-point fit, with only the leakage and e2 left
    expected = (currents + leakage) / (1 - 0.0008) / currents - 1
    three_point = result["three_point"]
    assert expected[0] == pytest.approx(0.0019503, abs=1e-6)
    assert three_point["mean"] == pytest.approx(expected, abs=1e-7)
    assert not three_point["refused"] and not three_point["flagged"]


@pytest.mark.parametrize("order", [1, -1])
def test_error_statistics_pick_the_worst_in_either_order(order):
    print("records: the worst error is the largest magnitude, whatever its sign or place")
    errors = np.array([[0.03, -0.05, 0.01, np.nan], [-0.002, 0.004, 0.001, 0.5]])[:, ::order]
    accepted = np.array([True, True, True, False])[::order]
    statistics = records.error_statistics(errors, accepted, ["refused"], [], 4)
    assert statistics["worst"] == pytest.approx([0.05, 0.004], abs=1e-15)
    assert statistics["mean"] == pytest.approx([-0.01 / 3, 0.001], abs=1e-15)
    with pytest.raises(records.RecordError):
        records.error_statistics(errors, np.zeros(4, dtype=bool), [], [], 4)


def seed_runs(channel, low_errors, high_errors, offsets):
    return [
        replace(channel, ota=replace(channel.ota, offset=offset), injectors=Injectors(low_error=low, high_error=high))
        for low, high, offset in zip(low_errors, high_errors, offsets)
    ]


def test_draws_keep_the_runs_correlation():
    print("records: offset and injector errors drawn jointly keep the runs' relations")
    channel = records.load_channel(CASES / "model_good.json")
    low = np.array([-0.01, -0.004, 0.0, 0.006, 0.01])
    runs = seed_runs(channel, low, 0.5 * low - 0.001, 1e-3 - 0.1 * low)
    offset, low_drawn, high_drawn, mean, covariance = records.draw_inputs(runs, 4000, np.random.default_rng(1))
    assert high_drawn == pytest.approx(0.5 * low_drawn - 0.001, abs=1e-9)
    assert offset == pytest.approx(1e-3 - 0.1 * low_drawn, abs=1e-9)
    assert mean == pytest.approx([0.96e-3, 0.0004, -0.0008], abs=1e-12)
    assert np.std(low_drawn) == pytest.approx(np.std(low, ddof=1), rel=0.05)
    assert records.correlation(covariance, 1, 2) == pytest.approx(1.0, abs=1e-9)
    assert records.correlation(covariance, 0, 1) == pytest.approx(-1.0, abs=1e-9)
    assert records.correlation(np.zeros((3, 3)), 1, 2) is None


@pytest.mark.parametrize("sign, expected", [(1, 0.005 * 1.0), (-1, 0.005 * 39.384)])
def test_two_point_error_at_5n_follows_the_injectors_correlation(sign, expected):
    print(f"records: e2 = {sign:+d} e1 gives the two-point 5 nA spread of -20.19 e1 + 19.19 e2")
    channel = replace(records.load_channel(CASES / "model_good.json"), noise=Noise(total_vrms=0.0))
    low = np.array([-0.005, 0.0, 0.005])
    result = records.correction_record(channel, seed_runs(channel, low, sign * low, [0.0] * 3), draws=2000)
    assert result["currents"][0] == pytest.approx(5e-9)
    assert result["two_point"]["sigma"][0] == pytest.approx(expected, rel=0.05)
    assert result["three_point"]["sigma"][0] == pytest.approx(0.005, rel=0.05)
    assert not result["two_point"]["refused"]


def test_records_report_written(tmp_path):
    print("records: the report gives both fits and the injectors' correlation")
    channel = records.load_channel(CASES / "model_good.json")
    low = np.array([-0.005, 0.0, 0.005])
    runs = seed_runs(channel, low, -low, [0.0, 1e-3, -1e-3])
    entry = {"nominal": channel, "seeds": runs, "failed": []}
    corrections = {
        "typical": {
            "noisy": records.correction_record(channel, runs, draws=200),
            "quiet": records.correction_record(channel, runs, draws=200, reading_noise=False),
        }
    }
    path = tmp_path / "records.md"
    records.write_report({"typical": entry}, {}, corrections, path, "runs")
    text = path.read_text()
    assert "### Three-point fit, without reading noise" in text
    assert "### Two-point fit, with reading noise" in text
    assert "| typical | 0.000 +- 1.000 | 0.000 +- 0.500 | 0.000 +- 0.500 | -1.000 | 42.00 |" in text
