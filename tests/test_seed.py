"""Equation seeds against ngspice, and the seed command's refusals"""

import math
import os
import tomllib

import pytest

from wood import block as blocks
from wood import kits, seed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "twin_tia.toml")
CASES = os.path.join(os.path.dirname(__file__), "cases")
KITS = ("sky130", "sg13g2")


@pytest.fixture(scope="module")
def seeds(tmp_path_factory):
    """Run the seed once on each kit into a folder of its own."""
    found = {}
    for kit in KITS:
        folder = tmp_path_factory.mktemp(f"seed_{kit}")
        print(f"running wood seed on {kit} in {folder}")
        result = seed.run(kit, SPEC, work=str(folder / "work"))
        written = seed.write(result, "specs/twin_tia.toml", str(folder / "out"))
        found[kit] = result, written
    return found


# Cross-checks against ngspice at tt, 27 C
@pytest.mark.parametrize("kit", KITS)
def test_tia_bandwidth_within_30_percent(seeds, kit):
    result = seeds[kit][0]
    predicted, simulated = result.bw_loaded / 1e6, result.tia_sim["bw_mhz"]
    print(f"{kit}: TIA bandwidth predicted {predicted:.1f} MHz, simulated {simulated:.1f} MHz")
    assert abs(seed.deviation(predicted, simulated)) <= seed.TOLERANCE["tia_bw"]


@pytest.mark.parametrize("kit", KITS)
def test_noise_within_30_percent(seeds, kit):
    result = seeds[kit][0]
    predicted, simulated = result.noise * 1e9, result.noise_sim["in_rms_na"]
    print(f"{kit}: input noise predicted {predicted:.1f} nA, simulated {simulated:.1f} nA")
    assert abs(seed.deviation(predicted, simulated)) <= seed.TOLERANCE["noise"]


@pytest.mark.parametrize("kit", KITS)
def test_cell_bandwidth_within_30_percent(seeds, kit):
    result = seeds[kit][0]
    predicted, simulated = result.bw_predicted / 1e6, result.ac["bw_mhz"]
    print(f"{kit}: TIA with {result.tia_cout * 1e15:.1f} fF on its output"
          f" {result.bw_tia_cell / 1e6:.1f} MHz, drawn CSDA {result.csda_pole_run / 1e6:.1f} MHz,"
          f" cell predicted {predicted:.1f} MHz, simulated {simulated:.1f} MHz")
    assert abs(seed.deviation(predicted, simulated)) <= seed.TOLERANCE["cell_bw"]
    assert ("bandwidth of the cell", predicted, simulated, "MHz", seed.TOLERANCE["cell_bw"]) \
        in seed.checks(result)


@pytest.mark.parametrize("kit", KITS)
def test_equation_two_is_printed_as_the_limit_of_the_exact_referral(seeds, kit):
    result = seeds[kit][0]
    factor = seed.referral_factor(result.rf, result.gm)
    print(f"{kit}: gm Rf = {result.gm * result.rf:.3f}, factor {factor:.3f},"
          f" exact {result.noise * 1e9:.1f} nA, equation (2) {result.noise_limit * 1e9:.1f} nA")
    for part in ("rf", "devices", "dark"):
        ratio = result.noise_parts[part] / result.noise_limit_parts[part]
        assert ratio == pytest.approx(math.sqrt(factor), rel=1e-9)
    assert result.noise_parts["csda"] == result.noise_limit_parts["csda"]
    assert result.noise > result.noise_limit
    assert result.noise <= result.rows["noise_na"] * 1e-9


@pytest.mark.parametrize("kit", KITS)
def test_equation_one_is_the_limit_of_the_loaded_formula(seeds, kit):
    result = seeds[kit][0]
    print(f"{kit}: ro/Rf = {result.ro / result.rf:.3f}, loaded {result.bw_loaded / 1e6:.0f} MHz,"
          f" equation (1) {result.bw_eq1 / 1e6:.0f} MHz")
    limit = seed.loaded_bw(result.gain, result.cin, result.rf, result.ro * 1e-9)
    assert limit == pytest.approx(result.bw_eq1 * (1 + result.gain) / result.gain, rel=1e-6)
    assert result.bw_eq1 > result.bw_loaded


@pytest.mark.parametrize("kit", KITS)
def test_seed_sizing_is_drawable_and_matches_the_committed_one(seeds, kit):
    result, written = seeds[kit]
    sizing_path = next(path for path in written if path.endswith(".toml"))
    with open(sizing_path, "rb") as handle:
        sizing = tomllib.load(handle)
    print(f"{kit}: checking {sizing_path} against the kit's minima")
    blocks.check_sizing(sizing, kits.load(kit), sizing_path)
    assert sizing == result.sizing()

    # The committed seed files must be what the generator writes today
    for path in written:
        committed = os.path.join(ROOT, "blocks", "twin_tia", os.path.basename(path))
        print(f"{kit}: comparing {os.path.relpath(committed, ROOT)} with a fresh run")
        assert open(committed).read() == open(path).read(), \
            f"{committed} is stale; run wood seed --kit {kit} --spec specs/twin_tia.toml"


@pytest.mark.parametrize("kit", KITS)
def test_tails_are_reported_at_the_weak_corner(seeds, kit):
    result = seeds[kit][0]
    print(f"{kit}: tails at ss_rlow, -40 C: p {result.tails['vds_pt'] * 1e3:.1f} mV,"
          f" n {result.tails['vds_nt'] * 1e3:.1f} mV")
    assert 0 < result.tails["vds_pt"] < result.corners["ss_rlow"]["vdd"]
    assert 0 < result.tails["vds_nt"] < result.corners["ss_rlow"]["vdd"]


@pytest.mark.parametrize("kit", KITS)
def test_command_line_writes_the_same_seed(seeds, tmp_path, kit):
    print(f"running python -m wood seed --kit {kit} as a user would")
    import subprocess
    import sys

    output = tmp_path / "out"
    done = subprocess.run(
        [sys.executable, "-m", "wood", "seed", "--kit", kit, "--spec", "specs/twin_tia.toml",
         "--output", str(output), "--work", str(tmp_path / "work")],
        cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-400:] + done.stderr[-400:])
    assert done.returncode == 0
    assert "seed: characterising" in done.stdout
    for path in seeds[kit][1]:
        assert (output / os.path.basename(path)).read_text() == open(path).read()


# Hand checks of the seed's formulas
def test_least_width_meets_the_target_exactly():
    print("solving the loaded-bandwidth quadratic and checking both sides of its root")
    gain, cpd, cgg, gds, rf = 10.0, 300e-15, 2e-15, 50e-6, 2000.0
    target = 700e6
    width = seed.least_width(target, gain, cpd, cgg, gds, rf)
    assert seed.loaded_bw(gain, cpd + cgg * width, rf, 1 / (gds * width)) == pytest.approx(target)
    assert seed.loaded_bw(gain, cpd + cgg * width * 0.99, rf, 1 / (gds * width * 0.99)) < target


def test_least_width_refuses_an_unreachable_target():
    print("asking for more bandwidth than the best width gives")
    gain, cpd, cgg, gds, rf = 10.0, 300e-15, 2e-15, 50e-6, 2000.0
    best = seed.best_width(cpd, cgg, gds, rf)
    peak = seed.loaded_bw(gain, cpd + cgg * best, rf, 1 / (gds * best))
    assert seed.least_width(peak * 1.01, gain, cpd, cgg, gds, rf) is None
    assert seed.least_width(peak * 0.99, gain, cpd, cgg, gds, rf) is not None


def test_two_equal_poles_give_the_textbook_bandwidth():
    print("two equal poles in cascade: sqrt(sqrt(2) - 1) of each")
    assert seed.cascade_bw(1e9, 1e9) == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1))
    assert seed.cascade_bw(1e9, 1e12) == pytest.approx(1e9, rel=1e-5)
    assert seed.cascade_bw(1e12, 1e9) == pytest.approx(1e9, rel=1e-5)


def test_tia_without_output_load_keeps_the_loaded_pole():
    gm, gds, rf, c_in = 26.5e-3, 2.3e-3, 1756.0, 541.5e-15
    expected = seed.loaded_bw(gm / gds, c_in, rf, 1 / gds)
    found = seed.first_fall(lambda frequency: seed.tia_transimpedance(
        gm, gds, rf, c_in, 0.0, frequency))
    print(f"no output load: {found / 1e6:.2f} MHz against the loaded formula's"
          f" {expected / 1e6:.2f} MHz")
    assert found == pytest.approx(expected, rel=1e-6)
    low = abs(seed.tia_transimpedance(gm, gds, rf, c_in, 0.0, 1.0))
    assert low == pytest.approx((gm * rf - 1) / (gm + gds))

    # A light load peaks the response and moves the fall up; a heavy one pulls it down
    light = seed.first_fall(lambda frequency: seed.tia_transimpedance(
        gm, gds, rf, c_in, 100e-15, frequency))
    heavy = seed.first_fall(lambda frequency: seed.tia_transimpedance(
        gm, gds, rf, c_in, 5e-12, frequency))
    print(f"100 fF on the output: {light / 1e6:.1f} MHz, 5 pF: {heavy / 1e6:.1f} MHz")
    assert light > found > heavy


@pytest.mark.parametrize("first,second", [(300e6, 2e9), (2e9, 300e6)])
def test_first_fall_of_two_poles_in_either_order(first, second):
    found = seed.first_fall(lambda frequency: 1 / ((1 + 1j * frequency / first)
                                                   * (1 + 1j * frequency / second)), start=1.0)
    print(f"poles {first / 1e6:g} and {second / 1e6:g} MHz: first fall {found / 1e6:.3f} MHz")
    assert found == pytest.approx(seed.cascade_bw(first, second), rel=1e-6)


@pytest.mark.parametrize("floor,falls", [(0.72, False), (0.70, True)])
def test_first_fall_just_past_the_3_db_level(floor, falls):
    # A pole at 500 MHz and a zero above it leave a floor that may stay above 1/sqrt(2)
    pole = 500e6
    found = seed.first_fall(lambda frequency: (1 + 1j * frequency / (pole / floor))
                            / (1 + 1j * frequency / pole), start=1.0)
    print(f"floor {floor}: first fall {found}")
    assert (found is not None) == falls
    if falls:
        level = abs((1 + 1j * found / (pole / floor)) / (1 + 1j * found / pole))
        assert level == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def bare_seed(tmp_path, kit="sky130"):
    """Return a seed with only the figures that the cell prediction reads."""
    result = seed.Seed.__new__(seed.Seed)
    result.kit_name, result.work = kit, str(tmp_path)
    result.rows, result.corners = seed.locked_rows("twin_tia", kit)
    result.tt = result.corners["tt"]
    result.shape = {"rl_piece_w": 0.35}
    result.l = {"n": 0.15, "p": 0.15}
    result.trip, result.load = 0.9, 30e-15
    result.pair_wn, result.pair_wp, result.pair_nf = 10.0, 50.0, 2
    result.tail_wn, result.tail_wp, result.tail_nf, result.tail_l = 2.0, 10.0, 1, 0.3
    result.rl_l, result.rl_pieces = 7.5, 1
    result.tia_zt, result.csda_gain = 1580.0, 2.0
    result.gm, result.gds_u, result.tia_wn, result.rf = 26.5e-3, 62.75e-6, 36.88, 1756.0
    result.cin, result.cdd_u = 541.5e-15, 2e-15
    return result


@pytest.mark.parametrize("figures", [{"csda_bw": 5e8, "cin": 0.0},
                                     {"csda_bw": -1.0, "cin": 1e-13}])
def test_drawn_csda_run_refuses_a_figure_not_above_zero(tmp_path, monkeypatch, figures):
    from wood import characterise

    monkeypatch.setattr(characterise, "figures_of", lambda *args: dict(figures))
    print(f"drawn CSDA run printing {figures}")
    with pytest.raises(seed.SeedError, match="not above 0"):
        bare_seed(tmp_path).csda_run()


def test_cell_prediction_fails_when_the_tia_never_falls(tmp_path, monkeypatch):
    result = bare_seed(tmp_path)
    result.cin, result.cdd_u = 1e-30, 0.0
    monkeypatch.setattr(result, "csda_run", lambda: {"csda_bw": 5e8, "cin": 1e-30})
    print("a TIA with next to no capacitance has no fall by 1 THz")
    with pytest.raises(seed.SeedError, match="can't be predicted"):
        result.predict()


def test_second_pole_keeps_the_cascade_at_its_target():
    print("the least second pole for a cascade at the target, and just under it")
    first, target = 1673e6, 514.9e6
    found = seed.second_pole(first, target)
    assert seed.cascade_bw(first, found) >= target
    assert seed.cascade_bw(first, found * 0.999) < target
    assert seed.cascade_bw(found, first) == pytest.approx(seed.cascade_bw(first, found))


def test_equation_two_resistor_term_is_4kt_over_r():
    print("integrating equation (2) with a negligible capacitance and quiet devices")
    spectrum = ([1e5, 1e9], [1e-40, 1e-40])
    grid = seed.band_grid()
    densities = [seed.equation_two(1000.0, 1.0, 1e-21, spectrum, 27, frequency)
                 for frequency in grid]
    total = math.sqrt(seed.integrate(grid, [sum(pair) for pair in densities]))
    expected = math.sqrt(4 * seed.BOLTZMANN * 300.15 / 1000.0 * (400e6 - 100e3))
    print(f"integral {total * 1e9:.3f} nA, hand {expected * 1e9:.3f} nA")
    assert total == pytest.approx(expected, rel=1e-3)


# Exact referral of the TIA noise against an ngspice run of its small-signal model
SMALL_SIGNAL = {"gm": 1.6e-3, "ro": 10.6e3, "rf": 2300.0, "cin": 278e-15, "rn": 1000.0,
                "gd": 1.55e-3}


def small_signal_noise(folder, values):
    """Run the small-signal TIA deck with VALUES and return its input noise (A^2/Hz)."""
    from wood.spice import ngspice, wrdata

    lines = open(os.path.join(CASES, "seed_noise_small_signal.spice")).read().splitlines()
    parameters = ".param " + " ".join(f"{name}={value!r}" for name, value in values.items())
    text = "\n".join([lines[0], parameters] + lines[1:]) + "\n"
    ngspice.run(str(folder), text, "small_signal")
    table = wrdata.read(os.path.join(folder, "seed_noise_spectrum.txt"),
                        ["frequency", "inoise_spectrum"])
    return table[:, 0], table[:, 1] ** 2


def drain_spectrum(values):
    """Return the deck's drain noise, gd^2 4kT rn, as a flat spectrum."""
    density = values["gd"] ** 2 * 4 * seed.BOLTZMANN * 300.15 * values["rn"]
    return [1e4, 1e10], [density, density]


def referred(values, frequency, referral):
    spectrum = drain_spectrum(values)
    return sum(referral(values["rf"], values["gm"], values["cin"], spectrum, 27, frequency))


def test_exact_referral_matches_ngspice_small_signal_model(tmp_path):
    values = SMALL_SIGNAL
    factor = seed.referral_factor(values["rf"], values["gm"])
    print(f"small-signal TIA at gm Rf = {values['gm'] * values['rf']:.2f},"
          f" expected factor over equation (2) {factor:.3f}")
    frequencies, simulated = small_signal_noise(tmp_path, values)

    # Spot frequencies across the band
    for target in (1e6, 1e8, 4e8, 1e9):
        index = int(abs(frequencies - target).argmin())
        frequency, found = frequencies[index], simulated[index]
        exact = referred(values, frequency, seed.tia_noise)
        limit = referred(values, frequency, seed.equation_two)
        print(f"{frequency / 1e6:8.1f} MHz: ngspice {math.sqrt(found) * 1e12:.3f} pA/rtHz,"
              f" exact {math.sqrt(exact) * 1e12:.3f}, equation (2) {math.sqrt(limit) * 1e12:.3f},"
              f" ngspice over equation (2) {found / limit:.3f} in power")
        assert exact == pytest.approx(found, rel=0.02)
        assert found / limit == pytest.approx(factor, rel=0.02)
        assert found / limit > 1.5

    # The noise band in rms
    band = (frequencies >= seed.NOISE_BAND[0] * 0.999) & (frequencies <= seed.NOISE_BAND[1])
    grid = [float(frequency) for frequency in frequencies[band]]
    total = math.sqrt(seed.integrate(grid, list(simulated[band])))
    exact = math.sqrt(seed.integrate(grid, [referred(values, f, seed.tia_noise) for f in grid]))
    print(f"{grid[0] / 1e6:g} to {grid[-1] / 1e6:g} MHz: ngspice {total * 1e9:.2f} nA,"
          f" exact {exact * 1e9:.2f} nA")
    assert exact == pytest.approx(total, rel=0.02)


def test_ro_drops_out_of_the_referred_noise(tmp_path):
    print("running the small-signal TIA with ro of 10.6 kOhm and of 1.06 kOhm")
    wide = small_signal_noise(tmp_path / "wide", SMALL_SIGNAL)
    narrow = small_signal_noise(tmp_path / "narrow", dict(SMALL_SIGNAL, ro=1.06e3))
    for index in (10, 30, 40):
        ratio = narrow[1][index] / wide[1][index]
        print(f"{wide[0][index] / 1e6:8.2f} MHz: noise ratio {ratio:.5f}")
        assert ratio == pytest.approx(1.0, rel=1e-3)


def test_exact_referral_is_equation_two_times_the_factor():
    spectrum = ([1e5, 1e9], [1e-23, 1e-21])
    for gm_rf in (1.5, 3.7, 4.34, 40.0):
        rf, gm = 2000.0, gm_rf / 2000.0
        factor = (gm_rf / (gm_rf - 1)) ** 2
        print(f"gm Rf = {gm_rf}: factor {factor:.4f}")
        assert seed.referral_factor(rf, gm) == pytest.approx(factor)
        for frequency in (1e5, 3e7, 1e9):
            exact = seed.tia_noise(rf, gm, 300e-15, spectrum, 27, frequency)
            limit = seed.equation_two(rf, gm, 300e-15, spectrum, 27, frequency)
            for ours, paper in zip(exact, limit):
                assert ours == pytest.approx(paper * factor, rel=1e-9)

    # Equation (2) is the limit for gm Rf >> 1
    assert seed.referral_factor(2000.0, 1e3 / 2000.0) == pytest.approx(1.0, rel=3e-3)


def test_referral_refuses_a_tia_without_gain():
    print("gm Rf at 1, just under it and not a number; just over it is taken")
    spectrum = ([1e5, 1e9], [1e-23, 1e-23])
    for gm_rf in (1.0, 1.0 - 1e-9, 0.0, -2.0, math.nan, math.inf):
        with pytest.raises(seed.SeedError):
            seed.tia_noise(1000.0, gm_rf / 1000.0, 300e-15, spectrum, 27, 1e6)
        with pytest.raises(seed.SeedError):
            seed.referral_factor(1000.0, gm_rf / 1000.0)
    resistor, devices = seed.tia_noise(1000.0, (1.0 + 1e-6) / 1000.0, 300e-15, spectrum, 27, 1e6)
    assert math.isfinite(resistor) and math.isfinite(devices) and resistor > 0


# Widening the CSDA for noise
def falling(scale):
    """A noise that falls from 300 nA at scale 1 towards a floor of 220 nA."""
    return math.hypot(220e-9, math.sqrt(300e-9 ** 2 - 220e-9 ** 2) / math.sqrt(scale))


def test_quiet_scale_meets_the_share_when_it_can():
    scale, met = seed.quiet_scale(falling, 1.0, (250e-9, 280e-9))
    print(f"share of 250 nA: scale {scale:.4f}, ceiling {met}")
    assert met == 0
    assert falling(scale) <= 250e-9 < falling(scale * 0.999)


def test_quiet_scale_falls_back_to_the_row():
    scale, met = seed.quiet_scale(falling, 1.0, (200e-9, 250e-9))
    print(f"share of 200 nA under the 220 nA floor, row 250 nA: scale {scale:.4f}, ceiling {met}")
    assert met == 1
    assert falling(scale) <= 250e-9 < falling(scale * 0.999)

    # Given the other way round, the first ceiling that can be met is taken
    scale, met = seed.quiet_scale(falling, 1.0, (250e-9, 200e-9))
    assert met == 0 and falling(scale) <= 250e-9


def test_quiet_scale_keeps_the_start_when_it_is_quiet_or_no_ceiling_is_reached():
    floor = falling(seed.WIDEST)
    print(f"floor at the widest scale {floor * 1e9:.4f} nA")
    assert seed.quiet_scale(falling, 1.0, (300e-9 * 1.000001, 400e-9)) == (1.0, 0)
    assert seed.quiet_scale(falling, 1.0, (floor * 0.9999, floor * 0.99)) == (1.0, None)
    scale, met = seed.quiet_scale(falling, 1.0, (floor * 0.9999, floor * 1.0001))
    assert met == 1 and 1.0 < scale < seed.WIDEST


RESISTIVE = {"g": [[0.0, 0.0, 1e-3, 0.0], [0.0, -2e-3, 0.0, 1e-3]], "c": [[0.0] * 4, [0.0] * 4]}


def test_csda_response_of_a_resistive_two_port():
    print("a two-port of 1 mS at vb and at out, 2 mS from tiad into out")
    assert seed.csda_response(RESISTIVE, 1.0, math.inf, 0.0, 0, (0, 1)) == pytest.approx(2.0)
    assert seed.csda_response(RESISTIVE, 2.0, math.inf, 0.0, 0, (0, 1)) == pytest.approx(2.0)

    # RL of 1 kOhm: Y = [[2, -1], [-1, 2]] mS, so out = 2 x 2 / (4 - 1) by hand
    gain = seed.csda_response(RESISTIVE, 1.0, 1000.0, 0.0, 0, (0, 1))
    print(f"with RL: {gain.real:.4f}, hand {4 / 3:.4f}")
    assert gain == pytest.approx(4 / 3)


def test_rl_for_gain_finds_the_hand_resistance():
    # Differential drive: |out| = (1 + g) / (1 + 2 g) with g = 1/RL in mS, 0.8 at RL = 3 kOhm
    resistance = seed.rl_for_gain(RESISTIVE, 1.0, 0.0, 0.8)
    print(f"RL for a gain of 0.8: {resistance:.2f} Ohm, hand 3000 Ohm")
    assert resistance == pytest.approx(3000.0, rel=1e-6)


def test_pair_keeps_two_fingers_for_its_halves():
    print("a CSDA pair narrower than one finger still gets two, and wider ones round up")
    assert seed.pair_fingers(3.0, 5.0) == 2
    assert seed.pair_fingers(10.0, 5.0) == 2
    assert seed.pair_fingers(10.01, 5.0) == 3
    assert seed.fingers(3.0, 5.0) == 1


def test_piece_length_round_trip():
    print("a 2 kOhm string of 2 pieces with 100 Ohm heads and 300 Ohm/sq at 1 um")
    measured = {"head": 100.0, "sheet": 300.0, "width": 1.0}
    length, drawn = seed.piece_length(2000.0, 2, measured, 0.5)
    assert length == pytest.approx(3.0)
    assert drawn == pytest.approx(2000.0)
    length, drawn = seed.piece_length(100.0, 2, measured, 0.5)
    assert length == 0.5


def test_sweep_and_spectrum_refuse_points_outside():
    print("reading a sweep and a spectrum just outside their ends")
    rows = [{"vgs": 0.3, "id": 1.0}, {"vgs": 0.6, "id": 3.0}]
    assert seed.interpolate(rows, "id", 0.45) == pytest.approx(2.0)
    with pytest.raises(seed.SeedError):
        seed.interpolate(rows, "id", 0.61)
    with pytest.raises(seed.SeedError):
        seed.interpolate(rows, "id", 0.29)
    spectrum = ([1e5, 1e9], [1e-20, 1e-24])
    assert seed.spectrum_at(spectrum, 1e7) == pytest.approx(1e-22)
    with pytest.raises(seed.SeedError):
        seed.spectrum_at(spectrum, 2e9)


# The command's refusals: one line, exit 2, nothing written
def refuse(tmp_path, capsys, argv):
    output = tmp_path / "out"
    code = seed.main(argv + ["--output", str(output), "--work", str(tmp_path / "work")])
    message = capsys.readouterr().err.strip()
    print(f"exit {code}: {message}")
    assert code == 2
    assert len(message.splitlines()) == 1 and message.startswith("wood: ")
    assert not output.exists()
    return message


def test_unknown_kit_is_refused(tmp_path, capsys):
    assert "nokit" in refuse(tmp_path, capsys, ["--kit", "nokit", "--spec", SPEC])


def test_unknown_block_is_refused(tmp_path, capsys):
    assert "no_such_block" in refuse(tmp_path, capsys, ["--block", "no_such_block",
                                                         "--spec", SPEC])


def test_missing_spec_is_refused(tmp_path, capsys):
    assert "no spec file" in refuse(tmp_path, capsys, ["--spec", str(tmp_path / "none.toml")])


@pytest.mark.parametrize("case, words", [
    ("seed_spec_garbled.toml", "garbled spec"),
    ("seed_spec_unknown_key.toml", "unknown key"),
    ("seed_spec_missing_guard.toml", "no [guard]"),
    ("seed_spec_missing_key.toml", "has no stage_bw"),
    ("seed_spec_zero.toml", "finite number above 0"),
    ("seed_spec_nan.toml", "finite number above 0"),
    ("seed_spec_string.toml", "finite number above 0"),
    ("seed_spec_fraction.toml", "whole number"),
    ("seed_spec_no_kit.toml", "no [shape.sky130]"),
    ("seed_spec_other_block.toml", "not twin_tia"),
])
def test_bad_spec_is_refused(tmp_path, capsys, case, words):
    message = refuse(tmp_path, capsys, ["--spec", os.path.join(CASES, case)])
    assert words in message


def test_spec_value_just_above_zero_is_taken(tmp_path):
    print("a margin of 1e-6 dB passes the spec check, where 0 does not")
    text = open(SPEC).read().replace("zt_db = 10.0", "zt_db = 1e-6")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    assert seed.load_spec(str(path), "sky130")["guard"]["zt_db"] == 1e-6


def test_unwritable_output_is_refused(tmp_path, capsys):
    print("writing the seed under a plain file")
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    code = seed.main(["--kit", "sky130", "--spec", SPEC, "--output", str(blocker / "out"),
                      "--work", str(tmp_path / "work")])
    message = capsys.readouterr().err.strip()
    print(f"exit {code}: {message}")
    assert code == 2
    assert len(message.splitlines()) == 1 and "can't write the seed" in message


# Corner steps: lengths, stack budget and common-mode gain
@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_weak_length_takes_the_strongest_and_the_shorter_on_a_tie(order):
    print(f"lengths in the order {order}")
    drive = {("n", 0.2): 5e-6, ("n", 0.4): 7e-6, ("p", 0.2): 3e-6, ("p", 0.4): 3e-6}
    assert seed.weak_length(drive, "n", list(order)) == 0.4
    assert seed.weak_length(drive, "p", list(order)) == 0.2


@pytest.mark.parametrize("vds_p, vds_n, kept", [
    (0.1, 0.1, True), (0.0999, 0.2, False), (0.2, 0.0999, False), (0.1001, 0.1001, True)])
def test_tail_headroom_just_past_the_guard(vds_p, vds_n, kept):
    print(f"tails at {vds_p * 1e3:.1f} mV (p) and {vds_n * 1e3:.1f} mV (n) against 100 mV")
    assert seed.keeps_headroom({"vds_p": vds_p, "vds_n": vds_n}, 0.1) is kept


@pytest.mark.parametrize("reverse", [False, True])
def test_stack_choice_takes_the_least_area_and_skips_the_uncosted(reverse):
    rows = [{"tail_l": 0.13, "tail_ratio": 0.4, "cost": 120.0},
            {"tail_l": 0.2, "tail_ratio": 0.3, "cost": 80.0},
            {"tail_l": 0.3, "tail_ratio": 0.2, "cost": None}]
    rows = rows[::-1] if reverse else rows
    print(f"candidates in {'reversed' if reverse else 'given'} order")
    assert seed.stack_choice(rows)["cost"] == 80.0
    assert seed.stack_choice([dict(row, cost=None) for row in rows]) is None


def test_stack_choice_breaks_a_tie_by_the_shorter_tail():
    rows = [{"tail_l": 0.3, "tail_ratio": 0.2, "cost": 80.0},
            {"tail_l": 0.2, "tail_ratio": 0.4, "cost": 80.0}]
    assert seed.stack_choice(rows)["tail_l"] == 0.2
    assert seed.stack_choice(rows[::-1])["tail_l"] == 0.2


def test_common_gain_of_a_resistive_two_port():
    # A common-mode volt on both inputs drives 0 into vb and 2 mS into out's 1 mS, so 2 by hand
    gain = seed.common_gain(RESISTIVE)
    print(f"common-mode gain {gain:.4f}, hand 2")
    assert gain == pytest.approx(2.0)


@pytest.mark.parametrize("text, words", [
    ("lengths = []", "lengths must be a list"),
    ("lengths = 0.15", "lengths must be a list"),
    ("lengths = [0.15, -0.2]", "lengths must be a list"),
    ("lengths = [0.15, nan]", "lengths must be a list"),
    ("tail_ratios = [0.4, \"1\"]", "tail_ratios must be a list"),
])
def test_bad_length_lists_are_refused(tmp_path, text, words):
    key = text.split(" =")[0]
    lines = [line for line in open(SPEC).read().splitlines()
             if not line.startswith(f"{key} = ")]
    spec = "\n".join(lines).replace("[shape.sky130]", f"[shape.sky130]\n{text}")
    path = tmp_path / "spec.toml"
    path.write_text(spec + "\n")
    print(f"spec with {text}")
    with pytest.raises(seed.SeedError, match=words):
        seed.load_spec(str(path), "sky130")


def test_a_missing_length_list_is_refused(tmp_path):
    lines = [line for line in open(SPEC).read().splitlines()
             if not line.startswith("tail_ratios = ")]
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(seed.SeedError, match="tail_ratios must be a list"):
        seed.load_spec(str(path), "sky130")
