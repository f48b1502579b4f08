"""Area model and areamodel bench"""

import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from wood import area
from wood import block as blocks
from wood import kits
from wood.benches import areamodel

ROOT = blocks.root()
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = os.path.join(ROOT, "blocks/twin_tia/twin_tia_sky130.spice")
CONFIG = "signoff/twin_tia_sky130.toml"
HAND = os.path.join(CASES, "matching_sizing_sky130_hand.toml")
BUILT = os.path.join(ROOT, "build/gds/twin_tia.gds")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

SKY130 = kits.load("sky130")
SG13G2 = kits.load("sg13g2")

# An SG13G2 point in the twin TIA's groups (um)
SG13G2_SIZING = {
    "tia": {"wn": 20.0, "wp": 40.0, "ln": 0.13, "lp": 0.13, "nf": 8},
    "csda_pair": {"wn": 10.0, "wp": 20.0, "ln": 0.13, "lp": 0.13, "nf": 4},
    "csda_tail": {"wn": 16.0, "wp": 32.0, "ln": 0.5, "lp": 0.5, "nf": 8},
    "rf": {"piece_w": 1.0, "piece_l": 20.0, "pieces": 2},
    "rl": {"piece_w": 0.5, "piece_l": 4.0, "pieces": 1},
}


def hand():
    return blocks.read_sizing(HAND, SKY130)


def changed(sizing, group, **values):
    copy = {name: dict(table) for name, table in sizing.items()}
    copy[group].update(values)
    return copy


def term(result, name):
    found = [item for item in result.terms if item.name.startswith(name)]
    assert len(found) == 1, [item.name for item in result.terms]
    return found[0]


# Hand sums of single devices

def test_resistor_piece_hand_sum():
    # res_high_po, 2.85 um by 17 um: body, two 2.08 um heads, then 0.20 um of
    # rpm round the poly
    body = 2.85 * 17.0
    heads = 2 * 2.85 * 2.08
    margins = (2.85 + 2 * 0.20) * (17.0 + 2 * 2.08 + 2 * 0.20) - (2.85 * (17.0 + 2 * 2.08))
    width, drawn = area.piece_footprint(2.85, 17.0, SKY130.AREA_RESISTOR)
    print(f"piece {width} x {drawn} um, hand sum {body} + {heads} + {margins}")
    assert width * drawn == pytest.approx(body + heads + margins, abs=1e-9)
    assert width * drawn == pytest.approx(70.07, abs=1e-9)

    # A 0.35 um piece keeps the rpm's 1.27 um width
    width, drawn = area.piece_footprint(0.35, 6.0, SKY130.AREA_RESISTOR)
    assert (width, drawn) == pytest.approx((1.27, 6.0 + 4.16 + 0.40))


def test_transistor_hand_sum():
    # TIA nfet: 40 um over 8 fingers at 0.15 um. Below min_effl the pitch is
    # 0.19 + 0.29 um, and below min_allc the gate contacts sit on both sides.
    finger = (0.19 + 0.29) * (5.0 + 0.44 + 0.44)
    device = 8 * finger + 0.29 * (5.0 + 0.44 + 0.44)
    width, height = area.unit_footprint("n", 5.0, 0.15, 8, SKY130.AREA_MOS)
    print(f"nfet {width} x {height} um, hand {device} um2")
    assert width * height == pytest.approx(device, abs=1e-9)
    assert (width, height) == pytest.approx((4.13, 5.88))

    # Tail pfet: 64 um over 8 fingers at 0.5 um, contacts on one side
    width, height = area.unit_footprint("p", 8.0, 0.5, 8, SKY130.AREA_MOS)
    assert (width, height) == pytest.approx((8 * (0.5 + 0.29) + 0.29, 8.0 + 0.485 + 0.13))


@pytest.mark.parametrize("l, nf, pitch, height", [
    (0.15, 1, 0.44, 1.0 + 0.44 + 0.13),
    (0.185, 2, 0.48, 1.88),
    (0.20, 2, 0.49, 1.88),
    (0.25, 2, 0.54, 1.88),
    (0.26, 2, 0.55, 1.0 + 0.44 + 0.13),
])
def test_pitch_and_heads_at_the_generator_limits(l, nf, pitch, height):
    print(f"nfet l {l} nf {nf}")
    mos = SKY130.AREA_MOS
    assert area.finger_pitch(l, nf, mos) == pytest.approx(pitch)
    assert area.finger_height("n", 1.0, l, nf, mos) == pytest.approx(height)


# Kit numbers against the generators

def footprints(path, cells, layers):
    """Return the width and height of the union of the given layers in each cell (um)."""
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for name, cell in cells(layout):
        region = db.Region()
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is not None:
                region += db.Region(cell.begin_shapes_rec(index))
        box = region.bbox().to_dtype(layout.dbu)
        found[name] = (round(box.width(), 4), round(box.height(), 4))
    return found


def test_sky130_rules_match_the_generators(tmp_path):
    gds = tmp_path / "generators.gds"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
               os.path.join(CASES, "area_generators_sky130.tcl")]
    print("drawing the sky130 cases with Magic")
    done = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, env=dict(os.environ, AREA_GDS=str(gds)), timeout=300)
    assert done.returncode == 0 and gds.exists(), done.stdout[-2000:] + done.stderr[-2000:]

    def cases(layout):
        top = layout.cell("area_cases")
        for instance in top.each_inst():
            yield round(instance.dbbox().center().x / 200.0), instance.cell

    layers = [SKY130.LAYERS["diff"], SKY130.LAYERS["poly"]]
    mos = footprints(gds, cases, layers)
    poly = footprints(gds, cases, [SKY130.LAYERS["poly"]])
    body = footprints(gds, cases, [SKY130.LAYERS["poly_res"]])
    implant = footprints(gds, cases, [(86, 20)])
    print("measured", mos)
    rules = SKY130.AREA_MOS

    # Cases 1 to 6 are nfets, 7 to 12 pfets, all 1 um wide (area_generators_sky130.tcl)
    for first, kind in ((1, "n"), (7, "p")):
        one, three = mos[first], mos[first + 1]
        pitch = (three[0] - one[0]) / 2
        assert pitch == pytest.approx(0.5 + rules["sd_strip"])
        assert one[0] == pytest.approx(0.5 + rules["sd_strip"] + rules["end_strip"])
        short = (mos[first + 3][0] - mos[first + 2][0]) / 2
        assert short == pytest.approx(rules["min_pitch_l"] + rules["sd_strip"])
        assert mos[first + 2][1] == pytest.approx(1.0 + 2 * rules["gate_head"][kind])
        assert one[1] == pytest.approx(1.0 + rules["gate_head"][kind] + rules["gate_end"])
        assert mos[first + 4][1] == pytest.approx(1.0 + 2 * rules["gate_head"][kind])
        assert mos[first + 5][1] == pytest.approx(1.0 + rules["gate_head"][kind]
                                                  + rules["gate_end"])
        assert rules["both_heads_below_l"] == pytest.approx(0.26)

    # Cases 13 and 14 are res_high_po pieces of 2.85 by 17 um and 0.35 by 2 um
    resistor = SKY130.AREA_RESISTOR
    for case, w, l in ((13, 2.85, 17.0), (14, 0.35, 2.0)):
        assert body[case] == pytest.approx((w, l))
        assert poly[case] == pytest.approx((w, l + 2 * resistor["head"]))
        assert implant[case] == pytest.approx(area.piece_footprint(w, l, resistor))
    assert implant[14][0] == pytest.approx(resistor["implant_min_w"])


@pytest.fixture(scope="module")
def sg13g2_pcells(tmp_path_factory):
    """Draw the SG13_dev cases of area_pcells_sg13g2.py once, one top cell a case."""
    gds = tmp_path_factory.mktemp("pcells") / "pcells.gds"
    command = ["klayout", "-b", "-rd", f"output={gds}", "-r",
               os.path.join(CASES, "area_pcells_sg13g2.py")]
    print("making the SG13G2 cases with KLayout")
    done = subprocess.run(command, cwd=gds.parent, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and gds.exists(), done.stdout[-2000:] + done.stderr[-2000:]
    return gds


def top_cells(layout):
    for cell in layout.each_cell():
        if cell.is_top():
            yield cell.name, cell


def case_name(kind, finger_w, l, ng):
    return f"{kind}_wf{finger_w:g}_l{l:g}_ng{ng}".replace(".", "p")


def pcell_footprints(gds):
    """Return the Activ and GatPoly extent of each MOS case (um)."""
    found = footprints(gds, top_cells, [(1, 0), (5, 0)])
    print(f"measured {len(found)} cases")
    return found


def test_sg13g2_rules_match_the_pcells(sg13g2_pcells):
    gds = sg13g2_pcells
    mos = pcell_footprints(gds)
    poly = footprints(gds, top_cells, [(5, 0)])
    body = footprints(gds, top_cells, [(128, 0)])
    implant = footprints(gds, top_cells, [(111, 0)])
    rules = SG13G2.AREA_MOS
    for kind in ("n", "p"):
        for l in (0.13, 0.5):
            one, four = mos[case_name(kind, 1.0, l, 1)], mos[case_name(kind, 1.0, l, 4)]
            assert (four[0] - one[0]) / 3 == pytest.approx(l + rules["sd_strip"])
            assert one[0] == pytest.approx(l + rules["sd_strip"] + rules["end_strip"])
            # The PCells draw end caps on both sides and no gate contact
            assert one[1] == pytest.approx(1.0 + 2 * rules["gate_end"])
            assert four[1] == pytest.approx(1.0 + 2 * rules["gate_end"])

    resistor = SG13G2.AREA_RESISTOR
    for case, w, l in (("r_w1_l10", 1.0, 10.0), ("r_w0p5_l2", 0.5, 2.0)):
        assert body[case] == pytest.approx((w, l))
        assert poly[case] == pytest.approx((w, l + 2 * resistor["head"]))
        assert implant[case] == pytest.approx(area.piece_footprint(w, l, resistor))


# The SG13_dev nmos and pmos leave every gate without a contact, so the drawn
# SG13G2 cell must add one above each unit, as Magic's sky130 generator does.
# The model counts that head (Cnt.e, Cnt.a and Cnt.d beyond Activ, 0.37 um) in
# place of one 0.18 um end cap, so a unit reads 0.19 um taller than the PCell.
GATE_CONTACT = {kind: SG13G2.AREA_MOS["gate_head"][kind] - SG13G2.AREA_MOS["gate_end"]
                for kind in ("n", "p")}

SG13G2_UNITS = [(kind, finger_w, l, ng) for kind in ("n", "p") for ng in (1, 2, 4)
                for finger_w in (1.0, 2.5) for l in (0.13, 0.5)]


def compare_unit(mos, kind, finger_w, l, ng):
    rules = SG13G2.AREA_MOS
    drawn_w, drawn_h = mos[case_name(kind, finger_w, l, ng)]
    width, height = area.unit_footprint(kind, finger_w, l, ng, rules)
    pitch = area.finger_pitch(l, ng, rules)
    print(f"{case_name(kind, finger_w, l, ng)}: model {width:.3f} x {height:.3f} ="
          f" {width * height:.4f} um2, PCell {drawn_w:.3f} x {drawn_h:.3f} ="
          f" {drawn_w * drawn_h:.4f} um2")
    assert (drawn_w - rules["end_strip"]) / ng == pytest.approx(pitch)
    assert width == pytest.approx(drawn_w)
    assert drawn_h == pytest.approx(finger_w + 2 * rules["gate_end"])
    assert height == pytest.approx(drawn_h + GATE_CONTACT[kind])
    assert width * height == pytest.approx(drawn_w * drawn_h + width * GATE_CONTACT[kind])


def test_sg13g2_units_against_the_pcells(sg13g2_pcells):
    mos = pcell_footprints(sg13g2_pcells)
    missing = [case_name(*unit) for unit in SG13G2_UNITS if case_name(*unit) not in mos]
    assert not missing, f"KLayout drew no {missing}"
    for unit in SG13G2_UNITS:
        compare_unit(mos, *unit)


def test_two_finger_nmos_by_hand(sg13g2_pcells):
    # sg13_lv_nmos, w = 5 um, l = 0.15 um, ng = 2: two 0.53 um fingers and a
    # 0.30 um end strip, 2.5 um of Activ with its end caps, and the gate contact
    mos = pcell_footprints(sg13g2_pcells)
    drawn_w, drawn_h = mos["n_wf2p5_l0p15_ng2"]
    width, height = area.unit_footprint("n", 2.5, 0.15, 2, SG13G2.AREA_MOS)
    print(f"model {width * height:.4f} um2, PCell {drawn_w * drawn_h:.4f} um2")
    assert (drawn_w, drawn_h) == pytest.approx((1.36, 2.86))
    assert (width, height) == pytest.approx((1.36, 2.86 + 0.19))
    assert drawn_w * drawn_h == pytest.approx(3.8896)
    assert width * height == pytest.approx(4.148)


@pytest.mark.parametrize("finger_w", [
    0.3,
    pytest.param(0.29, marks=pytest.mark.xfail(strict=True, reason=(
        "below a 0.30 um finger the PCells set each gate Cnt.c + Gat.d (0.14 um) from its"
        " contacts in place of Cnt.f (0.11 um), and the kit's area rules have no such step"))),
])
def test_sg13g2_narrow_fingers_against_the_pcells(sg13g2_pcells, finger_w):
    mos = pcell_footprints(sg13g2_pcells)
    for kind in ("n", "p"):
        compare_unit(mos, kind, finger_w, 0.13, 2)


def test_sg13g2_comparison_refuses_an_empty_or_missing_case(tmp_path):
    print("an empty case cell and a case that was never drawn")
    layout = db.Layout()
    layout.create_cell(case_name("n", 1.0, 0.13, 1))
    path = tmp_path / "empty_case.gds"
    layout.write(str(path))
    mos = pcell_footprints(path)
    with pytest.raises(AssertionError):
        compare_unit(mos, "n", 1.0, 0.13, 1)
    with pytest.raises(KeyError):
        compare_unit(mos, "n", 1.0, 0.5, 1)


def test_sg13g2_rppd_piece_against_the_pcell(sg13g2_pcells):
    # Everything the rppd PCell draws lies inside the model's piece: body,
    # GatPoly heads with their contacts, and EXTBlock round them
    layout = db.Layout()
    layout.read(str(sg13g2_pcells))
    box = layout.cell("r_w1_l10").dbbox()
    resistor = SG13G2.AREA_RESISTOR
    across, along = area.piece_footprint(1.0, 10.0, resistor)
    print(f"rppd 1 x 10 um: model {across:.3f} x {along:.3f} um, PCell {box.width():.3f} x"
          f" {box.height():.3f} um")
    assert (box.width(), box.height()) == pytest.approx((across, along))
    assert (across, along) == pytest.approx((1.0 + 2 * 0.20, 10.0 + 2 * 0.43 + 2 * 0.18))


# Estimates

def test_sky130_estimate_of_the_hand_point():
    result = area.estimate("twin_tia", "sky130", hand())
    print("\n".join(area.report_lines(result)))

    # Floorplan by hand: CSDA units, risers and ring, two channels, two TIAs
    # in their rings, substrate ring
    width = ((8 * 0.79 + 0.29) + 4 * (2 * 0.48 + 0.29) + 5 * 0.57 + 2 * 0.40
             + 2 * (2 * 0.40 + 2 * 0.80)
             + 2 * (8 * 0.48 + 0.29 + 0.485 + 0.985)
             + 2 * 0.81 + 2 * (0.145 + 0.125))
    # vdd rail, p ring, bridge, n row, vss rail, string channel, resistor row
    height = (1.44 + (10.97 + 2 * 0.405) + 1.85 + 5.88 + (0.405 + 1.17) + 3.05
              + (17.0 + 2 * 2.08) + 1.00 + 2 * (0.145 + 0.125))
    assert (result.width, result.height) == pytest.approx((width, height))
    assert (width, height) == pytest.approx((33.42, 48.275))
    assert result.total == pytest.approx(width * height)
    assert sum(item.subtotal for item in result.terms) == pytest.approx(result.total)

    # Device terms
    fingers = term(result, "n fingers, tia")
    assert (fingers.count, fingers.each) == (16, pytest.approx(0.48 * 5.88))
    pieces = term(result, "resistor pieces, rf")
    assert (pieces.count, pieces.each) == (4, pytest.approx(70.07))
    assert term(result, "dummy pieces, rf").count == 2
    assert term(result, "n end strips, csda_pair").count == 4
    channel = term(result, "routing channel, TIA to CSDA")
    assert (channel.count, channel.each) == (2, pytest.approx((2.4 - 0.29) * 21.085))
    assert term(result, "n-well ring, tia").count == 2
    assert result.packing_factor > 1


def test_sg13g2_estimate_of_a_sizing():
    result = area.estimate("twin_tia", "sg13g2", SG13G2_SIZING)
    print("\n".join(area.report_lines(result)))
    fingers = term(result, "n fingers, tia")
    assert (fingers.count, fingers.each) == (16, pytest.approx((0.13 + 0.38) * (2.5 + 0.37 + 0.18)))
    pieces = term(result, "resistor pieces, rf")
    assert (pieces.count, pieces.each) == (4, pytest.approx((1.0 + 0.40) * (20.0 + 0.86 + 0.36)))
    assert term(result, "dummy pieces, rf").count == 2
    assert result.total == pytest.approx(result.width * result.height)
    assert sum(item.subtotal for item in result.terms) == pytest.approx(result.total)
    assert result.packing_factor > 1


def test_width_follows_the_wider_of_the_rows():
    # The hand point: the MOS rows are wider than the resistor row
    narrow = area.estimate("twin_tia", "sky130", hand())
    # Twelve 5.73 um Rf pieces, two dummies and rl: the resistor row is wider
    wide = area.estimate("twin_tia", "sky130",
                         changed(hand(), "rf", piece_w=5.73, pieces=6))
    row = 14 * 5.73 + 0.35 + 14 * 0.48
    print(f"widths {narrow.width:.3f} and {wide.width:.3f} um, row {row:.3f} um")
    assert narrow.width == pytest.approx(33.42)
    assert wide.width == pytest.approx(row + 2 * 1.00 + 2 * (0.145 + 0.125))


@pytest.mark.parametrize("tia, pair, tallest", [(12.0, 8.0, 12.0), (8.0, 12.0, 12.0)])
def test_p_row_height_follows_the_taller_unit(tia, pair, tallest):
    sizing = changed(changed(hand(), "tia", wp=tia * 8), "csda_pair", wp=pair * 4)
    result = area.estimate("twin_tia", "sky130", sizing)
    base = area.estimate("twin_tia", "sky130", hand())
    print(f"p fingers {tia} and {pair} um: height {result.height:.3f} um")
    assert result.height - base.height == pytest.approx(tallest - 10.0)


@pytest.mark.parametrize("n_finger, p_finger", [(14.0, 10.0), (5.0, 14.0)])
def test_rows_keep_their_own_heights(n_finger, p_finger):
    # The p ring holds the p row alone, and the n row sits below it, so a tall
    # n unit must not stretch the p ring
    sizing = changed(hand(), "tia", wn=n_finger * 8, wp=p_finger * 8)
    result = area.estimate("twin_tia", "sky130", sizing)
    n_height = n_finger + 2 * 0.44
    p_height = p_finger + 2 * 0.485
    ring = p_height + 2 * 0.405
    print(f"n fingers {n_finger} um, p fingers {p_finger} um: height {result.height:.3f} um")
    assert result.height == pytest.approx(48.275 + (p_height - 10.97) + (n_height - 5.88))
    assert term(result, "n-well ring, tia").name.endswith(f" x {area.length(ring)} um)")
    assert term(result, "routing channel, TIA to CSDA").name.endswith(
        f" x {area.length(ring + 1.85 + n_height + 0.405 + 1.17)} um)")


@pytest.mark.parametrize("grown, kept", [("lp", "ln"), ("ln", "lp")])
def test_one_length_widens_its_own_type(grown, kept):
    # Both tails share one column, so the longer of the two sets its width:
    # 8 fingers of 0.79 um grow to 0.99 um
    base = area.estimate("twin_tia", "sky130", hand())
    result = area.estimate("twin_tia", "sky130", changed(hand(), "csda_tail", **{grown: 0.7}))
    grown_kind, kept_kind = grown[1], kept[1]
    print(f"csda_tail {grown} 0.5 to 0.7 um: {base.total:.1f} to {result.total:.1f} um2")
    assert result.total > base.total
    assert result.width - base.width == pytest.approx(8 * 0.2)
    assert result.height == pytest.approx(base.height)
    assert term(result, f"{grown_kind} fingers, csda_tail").name.startswith(
        f"{grown_kind} fingers, csda_tail (0.99 x")
    assert term(result, f"{kept_kind} fingers, csda_tail").name == term(
        base, f"{kept_kind} fingers, csda_tail").name


def test_sg13g2_area_grows_with_lp_alone():
    base = area.estimate("twin_tia", "sg13g2", SG13G2_SIZING)
    result = area.estimate("twin_tia", "sg13g2", changed(SG13G2_SIZING, "tia", lp=0.3))
    print(f"SG13G2 tia lp 0.13 to 0.3 um: {base.total:.1f} to {result.total:.1f} um2")
    assert result.total > base.total
    assert term(result, "n fingers, tia").each == pytest.approx(term(base, "n fingers, tia").each)
    assert term(result, "p fingers, tia").each > term(base, "p fingers, tia").each


def test_estimate_refusals(tmp_path):
    print("refusing a made-up kit, a bad width, an unsplittable pair and a missing sizing file")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        area.estimate("twin_tia", "nokit", SG13G2_SIZING)
    with pytest.raises(blocks.BlockError, match="piece_w = 2.0 is not a kit resistor width"):
        area.estimate("twin_tia", "sky130", changed(hand(), "rf", piece_w=2.0))
    with pytest.raises(area.AreaError, match="split into its two halves"):
        area.estimate("twin_tia", "sky130", changed(hand(), "csda_pair", nf=1, wn=5.0,
                                                    wp=10.0))
    # A block folder with its topology but no sizing file
    folder = tmp_path / "blocks" / "twin_tia"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "blocks", "twin_tia", "topology.py"), folder)
    with pytest.raises(blocks.BlockError, match="no sizing file"):
        area.estimate("twin_tia", "sg13g2", base=str(tmp_path))


def test_report_table():
    lines = area.report_lines(area.estimate("twin_tia", "sky130", hand()))
    print("\n".join(lines))
    assert lines[0] == "| Term | Count | Each (um2) | Subtotal (um2) |"
    assert "| n fingers, tia (0.48 x 5.88 um) | 16 | 2.822 | 45.16 |" in lines
    assert "| total | | | 1613.4 |" in lines


# Bench

def run_bench(netlist, *options, environment=None):
    settings = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=os.getcwd())
    settings.update(environment or {})
    command = [sys.executable, "-m", "wood.benches.areamodel", *options]
    print("running", " ".join(command), "on", netlist)
    done = subprocess.run(command, cwd=ROOT, env=settings, capture_output=True, text=True,
                          timeout=300)
    print(f"exit {done.returncode}: {done.stdout.strip()} {done.stderr.strip()}")
    return done


def figures(done):
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def assert_fails(done, fragment):
    lines = done.stderr.splitlines()
    assert done.returncode != 0, done.stdout + done.stderr
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("areamodel: ") and fragment in lines[0], lines[0]
    assert "error_pct" not in done.stdout


def config(folder, gds, cell="twin_tia"):
    path = folder / "config.toml"
    path.write_text(f'[[cell]]\nname = "{cell}"\nlayout = "{gds}"\n')
    return str(path)


def extracted_style(text, drop=None, narrow=None):
    """Split each device into fingers with renumbered names and suffixed nets, as
    Magic's extraction writes them. drop leaves out the first finger of a device,
    narrow takes 0.01 um off one."""
    lines, index = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            lines.append(line)
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        if words[0].startswith("xm"):
            nets, model = words[1:5], words[5]
            fingers = int(values["nf"])
            for finger in range(fingers):
                if words[0] == drop and finger == 0:
                    continue
                w = float(values["w"]) / fingers - (0.01 if words[0] == narrow and not finger
                                                     else 0)
                suffixed = [f"{net}__{finger + 1}" for net in nets]
                lines.append(f"X{index} {' '.join(suffixed)} {model} w={w:g} l={values['l']}")
                index += 1
        else:
            if words[0] == drop:
                continue
            suffix = f"{float(values['w']):.2f}".replace(".", "p")
            lines.append(f"X{index} {words[1]}__1 {words[2]} {words[3]} {words[4]}_{suffix}"
                         f" l={values['l']}")
            lines.append(f"R{index} {words[1]}__1 {words[1]} 0.5")
            index += 1
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def built():
    assert os.path.isfile(BUILT), f"no built layout {BUILT} (run make layout first)"
    return BUILT


def test_bench_on_the_built_cell(built):
    done = run_bench(SCHEMATIC)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done)
    layout = db.Layout()
    layout.read(built)
    box = layout.cell("twin_tia").dbbox()
    model = area.estimate("twin_tia", "sky130").total
    assert found["layout_um2"] == pytest.approx(box.width() * box.height(), abs=0.01)
    assert found["model_um2"] == pytest.approx(model, abs=0.01)
    assert found["error_pct"] == pytest.approx(
        abs(model - box.width() * box.height()) / (box.width() * box.height()) * 100, abs=1e-3)

    # Once by hand: the model's 34.36 um against the built 33.88 um, both 59.675 um tall
    assert (box.width(), box.height()) == pytest.approx((33.88, 59.675))
    assert found["error_pct"] == pytest.approx((34.36 - 33.88) / 33.88 * 100, abs=1e-3)


def test_bench_on_an_extracted_style_netlist(built, tmp_path):
    netlist = tmp_path / "extracted.spice"
    with open(SCHEMATIC) as handle:
        netlist.write_text(extracted_style(handle.read()))
    done = run_bench(netlist)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "holds 34 n fingers (191.2 um), 34 p fingers (424.7 um) and 7 resistor pieces" in done.stdout


def test_error_pct_both_ways():
    print("model above and below the layout by the same amount")
    assert areamodel.error_pct(1100.0, 1000.0) == pytest.approx(10.0)
    assert areamodel.error_pct(900.0, 1000.0) == pytest.approx(10.0)


@pytest.mark.parametrize("drop, narrow, fragment", [
    ("xmnl", None, "holds 33 n fingers, and the sizing declares 34"),
    (None, "xmpt", "holds 424.69 um of p width, and the sizing declares 424.7"),
    ("xrfx1", None, "holds 6 resistor pieces, and the sizing declares 7"),
])
def test_bench_refuses_a_netlist_that_disagrees(tmp_path, drop, narrow, fragment):
    netlist = tmp_path / "extracted.spice"
    with open(SCHEMATIC) as handle:
        netlist.write_text(extracted_style(handle.read(), drop, narrow))
    assert_fails(run_bench(netlist), fragment)


def test_bench_refuses_a_missing_device():
    done = run_bench(os.path.join(CASES, "area_missing_device.spice"))
    assert_fails(done, "holds 28 n fingers, and the sizing declares 34")


def test_bench_refuses_a_missing_gds(tmp_path):
    done = run_bench(SCHEMATIC, "--config", config(tmp_path, tmp_path / "none.gds"))
    assert_fails(done, f"no layout {tmp_path / 'none.gds'}")


@pytest.mark.parametrize("name", ["area_garbled.gds", "truncated.gds", "empty.gds"])
def test_bench_refuses_a_garbled_gds(built, tmp_path, name):
    path = os.path.join(CASES, name)
    if name == "truncated.gds":
        path = tmp_path / name
        with open(built, "rb") as handle:
            path.write_bytes(handle.read(300))
    elif name == "empty.gds":
        path = tmp_path / name
        path.write_bytes(b"")
    done = run_bench(SCHEMATIC, "--config", config(tmp_path, path))
    assert_fails(done, f"can't read the layout {path}")


def test_bench_refuses_a_gds_without_the_cell(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("other")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    assert_fails(run_bench(SCHEMATIC, "--config", config(tmp_path, path)),
                 f"the layout {path} has no cell twin_tia")


def test_bench_refuses_an_empty_cell(tmp_path):
    layout = db.Layout()
    layout.create_cell("twin_tia")
    path = tmp_path / "empty_cell.gds"
    layout.write(str(path))
    assert_fails(run_bench(SCHEMATIC, "--config", config(tmp_path, path)),
                 "has an empty bounding box")


def test_bench_refuses_a_configuration_without_the_cell(tmp_path):
    path = config(tmp_path, BUILT, cell="cherry_hooper")
    assert_fails(run_bench(SCHEMATIC, "--config", path),
                 "has 0 [[cell]] entries named twin_tia, and needs exactly one with a layout")


def test_bench_refuses_a_missing_sizing(tmp_path):
    folder = tmp_path / "blocks" / "twin_tia"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "blocks/twin_tia/topology.py"), folder)
    done = run_bench(SCHEMATIC, "--base", str(tmp_path))
    assert_fails(done, "no sizing file blocks/twin_tia/sizing_sky130.toml")


def test_bench_refuses_without_a_netlist():
    done = run_bench("", environment={"SIGNOFF_NETLIST": ""})
    assert_fails(done, "SIGNOFF_NETLIST is not set")
    done = run_bench("/nonexistent/twin_tia.spice")
    assert_fails(done, "can't read the netlist /nonexistent/twin_tia.spice")


def test_bench_refuses_a_made_up_kit():
    assert_fails(run_bench(SCHEMATIC, "--kit", "nokit"), "unknown kit 'nokit'")


def sg13g2_netlist(sizing):
    topology = blocks.load_topology("twin_tia")
    lines = [f".subckt twin_tia {' '.join(topology.PORTS)}"]
    for device in blocks.mosfets(topology, sizing):
        nets = [device[key] for key in ("drain", "gate", "source", "body")]
        lines.append(SG13G2.mos_line(device["name"], device["type"], nets, device["w"],
                                     device["l"], device["nf"]))
    for piece in blocks.string_pieces(topology, sizing, SG13G2.RESISTOR_W):
        lines.append(SG13G2.resistor_line(piece["name"], piece["a"], piece["b"], "vss",
                                          piece["w"], piece["l"]))
    return "\n".join(lines + [".ends", ""])


def test_netlist_counts_on_sg13g2():
    text = sg13g2_netlist(SG13G2_SIZING)
    print(text)
    topology = blocks.load_topology("twin_tia")
    built = areamodel.netlist_devices(text, "twin_tia", SG13G2)
    assert built == areamodel.declared_devices(topology, SG13G2_SIZING, SG13G2)
    assert (built["n_fingers"], built["p_width"], built["pieces"]) == (32, 152.0, 7)


def test_netlist_refuses_a_garbled_width():
    text = ".subckt twin_tia inl ind out vdd vss\n" \
           "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=5x.1 l=0.15\n.ends\n"
    print("a width of 5x.1")
    with pytest.raises(areamodel.BenchError, match="X0 w: '5x.1' is not a number"):
        areamodel.netlist_devices(text, "twin_tia", SKY130)
    with pytest.raises(areamodel.BenchError, match="X0 .* has no w"):
        areamodel.netlist_devices(text.replace(" w=5x.1", ""), "twin_tia", SKY130)


@pytest.mark.parametrize("offset, passes", [(5e-7, True), (-5e-7, True), (2e-6, False),
                                            (-2e-6, False)])
def test_width_slack(offset, passes):
    declared = {"n_fingers": 32, "p_fingers": 32, "n_width": 152.0, "p_width": 304.0,
                "n_gate": 30.0, "p_gate": 60.0, "pieces": 7}
    built = dict(declared, p_width=304.0 + offset)
    print(f"p width off by {offset:g} um")
    if passes:
        areamodel.compare(built, declared, "twin_tia")
    else:
        with pytest.raises(areamodel.BenchError, match="um of p width"):
            areamodel.compare(built, declared, "twin_tia")


def test_height_mutation_fails_its_test(tmp_path):
    # Copy the tree, plant the deliberate test bug and run the height test there
    for name in ("wood", "blocks", "signoff", "specs"):
        shutil.copytree(os.path.join(ROOT, name), tmp_path / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(CASES, tmp_path / "tests" / "cases")
    shutil.copy(os.path.abspath(__file__), tmp_path / "tests")
    shutil.copy(os.path.join(ROOT, "pyproject.toml"), tmp_path)
    patch = os.path.join(ROOT, "tests", "faults", "mutation_area_heights.patch")
    done = subprocess.run(["patch", "-p1", "--forward", "-d", str(tmp_path), "-i", patch],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_area.py", "-k", "test_rows_keep_their_own_heights"],
                          cwd=tmp_path, capture_output=True, text=True)
    last = done.stdout.strip().splitlines()[-1]
    print(f"mutation_area_heights.patch: {last}")
    assert done.returncode == 1 and "1 failed, 1 passed" in last


@pytest.mark.parametrize("key, word", [("n_gate", "um2 of n gate area"),
                                       ("p_gate", "um2 of p gate area")])
@pytest.mark.parametrize("offset, passes", [(5e-7, True), (-5e-7, True), (2e-6, False),
                                            (-2e-6, False)])
def test_gate_area_slack(key, word, offset, passes):
    declared = {"n_fingers": 32, "p_fingers": 32, "n_width": 152.0, "p_width": 304.0,
                "n_gate": 30.0, "p_gate": 60.0, "pieces": 7}
    built = dict(declared, **{key: declared[key] + offset})
    print(f"{key} off by {offset:g} um2")
    if passes:
        areamodel.compare(built, declared, "twin_tia")
    else:
        with pytest.raises(areamodel.BenchError, match=word):
            areamodel.compare(built, declared, "twin_tia")


@pytest.mark.parametrize("ln, lp, fragment", [
    (0.13, 0.2, "holds 18.6 um2 of n gate area, and the sizing declares 15.8"),
    (0.2, 0.13, "holds 15.8 um2 of n gate area, and the sizing declares 18.6"),
])
def test_bench_refuses_swapped_lengths(ln, lp, fragment):
    # A netlist drawn with the n and p lengths of the tia swapped holds the
    # same widths and fingers, and only the gate areas tell them apart. By
    # hand, n gate area is 2 x 20 um x ln of the tia, 2 x 10 um x 0.13 um of
    # the pair and 16 um x 0.5 um of the tail: 15.8 um2 at ln = 0.13 um and
    # 18.6 um2 at ln = 0.2 um.
    topology = blocks.load_topology("twin_tia")
    sizing = changed(SG13G2_SIZING, "tia", ln=ln, lp=lp)
    swapped = changed(SG13G2_SIZING, "tia", ln=lp, lp=ln)
    text = sg13g2_netlist(swapped)
    built = areamodel.netlist_devices(text, "twin_tia", SG13G2)
    print(f"tia drawn with ln {lp} and lp {ln}, declared ln {ln} and lp {lp}")
    assert built == areamodel.declared_devices(topology, swapped, SG13G2)
    with pytest.raises(areamodel.BenchError) as caught:
        areamodel.compare(built, areamodel.declared_devices(topology, sizing, SG13G2),
                          "twin_tia")
    print(caught.value)
    assert fragment in str(caught.value)


def test_netlist_refuses_a_device_without_a_length():
    text = ".subckt twin_tia inl ind out vdd vss\n" \
           "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=5 nf=2\n.ends\n"
    print("an nfet with no l")
    with pytest.raises(areamodel.BenchError, match="X0 .* has no l"):
        areamodel.netlist_devices(text, "twin_tia", SKY130)
