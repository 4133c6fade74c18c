"""Sizing budget tests"""

import copy
import csv
import dataclasses
import math
import os
import statistics
from pathlib import Path

import pytest

from bench_runner import run_deck
from vtc import budget
from vtc.budget import Budget, BudgetError, Design, Line


@pytest.fixture(scope="module")
def inputs():
    return budget.read_spec(), budget.read_kit(), budget.read_mirrors()


def lines_of(spec, kit, mirrors, design=None):
    return {line.quantity: line for line in Budget(spec, kit, mirrors, design).lines()}


# Thesis worked numbers

def test_ktc_bound_of_the_thesis():
    # 10 bits on a 0.5 V half at 300 K (Voltage-to-Time Converter thesis, section 5.1.1)
    value = budget.ktc_capacitance(10, 0.5, 300)
    print(f"kT/C bound {value * 1e15:.1f} fF")
    assert value == pytest.approx(208e-15, rel=0.01, abs=0)


def test_settling_bound_of_the_thesis():
    # 12 bits in 500 ps on 277 fF (section 5.1.2)
    value = budget.settling_resistance(500e-12, 12, 277e-15)
    print(f"settling bound {value:.1f} ohm")
    assert value == pytest.approx(200, rel=0.01)


def test_ramp_noise_bits_of_the_thesis():
    # 514.2 uS, 2.7 ns, 277 fF and 0.5 V (section 5.4.1)
    value = budget.ramp_noise_bits(0.5, 277e-15, 514.2e-6, 2.7e-9, 300, 2 / 3)
    print(f"ramp noise limit {value:.3f} bits")
    assert value == pytest.approx(8.84, rel=0.01)


def test_sfdr_of_the_thesis():
    # 58 uA, 2 Mohm, 28.8 dB of loop gain and 0.5 V (section 5.4.1)
    value = budget.thesis_sfdr(58e-6, 2e6, 28.8, 0.5)
    print(f"SFDR estimate {value:.2f} dB")
    assert value == pytest.approx(82, rel=0.01)


def test_sine_hd2_is_half_the_peak_ratio():
    # The thesis's ratio is taken at the peak; a sine's second harmonic is 6 dB lower
    hd2 = budget.ramp_hd2(0.5, 58e-6, 2e6)
    assert hd2 == pytest.approx(-budget.thesis_sfdr(58e-6, 2e6, 0, 0.5) - 20 * math.log10(2), abs=1e-9)


def test_hd2_at_the_row_floor():
    # 0.5 V / (4 x 50 uA x 8 Mohm) = 1 / 3200
    assert budget.ramp_hd2(0.5, 50e-6, 8e6) == pytest.approx(20 * math.log10(1 / 3200), abs=1e-9)


def test_jitter_against_hand_calculation():
    # 2 pi x 10 MHz x 1 ps = 6.283e-5, so 84.04 dB
    assert budget.jitter_snr(10e6, 1e-12) == pytest.approx(84.04, abs=0.01)
    assert budget.jitter_for_snr(10e6, 84.04) == pytest.approx(1e-12, rel=1e-3, abs=0)


def test_ramp_noise_against_hand_calculation():
    # 2 kT gamma gm t / C^2 at 300 K, 2/3, 250 uS, 50 ns and 2.1 pF is 1.565e-8 V^2
    value = budget.ramp_noise(250e-6, 50e-9, 2.1e-12, 300, 2 / 3)
    assert value == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 * 2 / 3 * 250e-6 * 50e-9) / 2.1e-12, rel=1e-9)
    assert value == pytest.approx(125.1e-6, rel=0.01)


# The design as drawn

def test_every_line_holds(inputs):
    lines = Budget(*inputs).lines()
    print(*budget.table(lines), sep="\n")
    assert all(line.holds for line in lines)
    assert all(line.margin is not None for line in lines if not line.part)


def test_command_prints_the_table(capsys):
    assert budget.main([]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "supply current" in output
    assert output.strip().endswith("lines hold")


def test_kit_coefficients(inputs):
    _, kit, _ = inputs
    print(kit)
    assert kit.vth_coefficient == {"nfet": pytest.approx(8.2e-3), "pfet": pytest.approx(12e-3)}
    assert kit.mim_mismatch == pytest.approx(4.7e-3)
    assert kit.mim_area["high"] > kit.mim_area["nom"] > kit.mim_area["low"]
    assert kit.mim_edge["high"] > kit.mim_edge["nom"] > kit.mim_edge["low"]


def test_ramp_branches_from_the_schematic(inputs):
    plan = Budget(*inputs)
    assert plan.source_current == pytest.approx(50e-6)
    assert plan.sink_current == pytest.approx(50e-6)
    assert plan.branch_current("nfet", "nb") == pytest.approx(10e-6)
    assert plan.group("pfet", "ps").area == pytest.approx(5 * 4 * 9 * 12)


def test_stage_sigma_against_hand_calculation(inputs):
    # nr to ns: 2/0.492 V x 8.2 mV um x sqrt(1/400 + 1/2000) um^-1
    plan = Budget(*inputs)
    expected = 2 / 0.492 * 8.2e-3 * math.sqrt(1 / 400 + 1 / 2000)
    assert plan.stage_sigma("nfet", "nr", "ns") == pytest.approx(expected, rel=1e-6)
    assert plan.chain_sigma(plan.design.sink_chain) == pytest.approx(expected, rel=1e-6)


def test_shared_reference_cancels(inputs):
    plan = Budget(*inputs)
    p_only = math.hypot(2 / 0.492 * 8.2e-3 / math.sqrt(400), plan.stage_sigma("pfet", "pr", "ps"))
    expected = math.hypot(p_only, 2 / 0.492 * 8.2e-3 / math.sqrt(2000))
    assert plan.current_match_sigma() == pytest.approx(expected, rel=1e-6)


# Just past each bound

def spec_with(spec, row, key, value):
    changed = copy.deepcopy(spec)
    unit = changed.rows[row].get("unit", "")
    changed.rows[row][key] = value / budget.UNITS[unit]
    return changed


def nudged(line, past):
    """A bound a thousandth past the line's value, or a thousandth inside it."""
    step = 1e-3 * abs(line.value)
    inside = line.value + step if line.sense == "max" else line.value - step
    outside = line.value - step if line.sense == "max" else line.value + step
    return outside if past else inside


SPEC_BOUNDS = [
    ("time range C_H x 1 V / I_R", "time_range", "min"),
    ("SFDR of the distortion lines", "sfdr", "min"),
    ("slope mismatch sigma", "slope_mismatch_sigma", "max"),
    ("p chain current ratio sigma", "slope_mismatch_sigma", "max"),
    ("n chain current ratio sigma", "slope_mismatch_sigma", "max"),
    ("source against sink sigma", "slope_mismatch_sigma", "max"),
    ("C_H against C_H sigma", "slope_mismatch_sigma", "max"),
    ("systematic plus three sigma", "slope_mismatch", "max"),
    ("comparator offset sigma", "comparator_offset", "max"),
    ("supply current", "supply_current", "max"),
]


@pytest.mark.parametrize("quantity, row, key", SPEC_BOUNDS)
@pytest.mark.parametrize("past", [True, False])
def test_specification_bound(inputs, quantity, row, key, past):
    spec, kit, mirrors = inputs
    line = lines_of(spec, kit, mirrors)[quantity]
    changed = lines_of(spec_with(spec, row, key, nudged(line, past)), kit, mirrors)[quantity]
    print(*changed.cells())
    assert changed.holds != past


def design_past(inputs, quantity, knob, past):
    """Scale one design input until the line sits a thousandth past or inside its bound."""
    spec, kit, mirrors = inputs
    start = getattr(Design(), knob)
    low, high = 1e-3, 1e3

    def margin(factor):
        line = lines_of(spec, kit, mirrors, dataclasses.replace(Design(), **{knob: start * factor}))[quantity]
        return line.margin / abs(line.bound)

    # Bisect on the scale factor for a margin of -0.1 % or +0.1 %
    aim = -1e-3 if past else 1e-3
    rising = margin(high) > margin(low)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (margin(middle) > aim) == rising:
            high = middle
        else:
            low = middle
    line = lines_of(spec, kit, mirrors, dataclasses.replace(Design(), **{knob: start * math.sqrt(low * high)}))
    return line[quantity]


DESIGN_BOUNDS = [
    ("C_H against kT/C, 10 bits on a 1 V pp half", "half_swing"),
    ("track-mode R, 12-bit settling", "reference_switch"),
    ("CLK jitter at 4.84 MHz for SNDR", "clock_jitter"),
    ("ramp noise, p half, longest ramp", "gamma"),
    ("ramp noise, n half, longest ramp", "gamma"),
    ("longest conversion in its window", "comparator_delay"),
    ("track phase", "delay_tt"),
    ("HD2 at the rout row floor", "amplitude"),
    ("comparator offset sigma", "pair_area"),
    ("supply current", "comparator_current"),
]


@pytest.mark.parametrize("quantity, knob", DESIGN_BOUNDS)
@pytest.mark.parametrize("past", [True, False])
def test_design_bound(inputs, quantity, knob, past):
    line = design_past(inputs, quantity, knob, past)
    print(*line.cells())
    assert line.margin / abs(line.bound) == pytest.approx(-1e-3 if past else 1e-3, abs=2e-4)
    assert line.holds != past


def test_rout_just_below_the_hd2_line(inputs):
    # 0.5 V / (4 x 50 uA x R) = -70 dB at R = 7.906 Mohm
    spec, kit, mirrors = inputs
    for resistance, holds in ((7.90, False), (7.92, True)):
        changed = spec_with(spec, "ramp_sink_rout", "min", resistance * 1e6)
        line = lines_of(changed, kit, mirrors)["HD2 at the rout row floor"]
        print(*line.cells())
        assert line.holds == holds


@pytest.mark.parametrize("widening, holds", [(1.01001, False), (1.00999, True)])
def test_source_mirror_just_past_the_drawn_ratio_bound(inputs, widening, holds):
    spec, kit, mirrors = inputs
    changed = copy.deepcopy(mirrors)
    changed[("pfet", "ps")].devices = [(width * widening, length) for width, length in changed[("pfet", "ps")].devices]
    line = lines_of(spec, kit, changed)["drawn slope ratio error"]
    print(*line.cells())
    assert line.holds == holds


def test_widened_source_unit_breaks_the_drawn_ratio(inputs):
    # One of the five output units 25 % wider moves the ratio by 5 %
    spec, kit, mirrors = inputs
    changed = copy.deepcopy(mirrors)
    devices = changed[("pfet", "ps")].devices
    for index in range(4):
        devices[index] = (devices[index][0] * 1.25, devices[index][1])
    line = lines_of(spec, kit, changed)["drawn slope ratio error"]
    print(*line.cells())
    assert line.value == pytest.approx(5.0, rel=1e-6)
    assert not line.holds


# Worst of several corners

def test_worst_keeps_the_least_margin_in_either_order():
    small = Line("a", 9.0, 10.0, "max", "")
    large = Line("a", 5.0, 10.0, "max", "")
    assert budget.worst([small, large]) is small
    assert budget.worst([large, small]) is small
    low = Line("b", 31.0, 30.0, "min", "")
    high = Line("b", 40.0, 30.0, "min", "")
    assert budget.worst([low, high]) is low
    assert budget.worst([high, low]) is low


@pytest.mark.parametrize("widened", [("pfet", "ps"), ("nfet", "ns")])
def test_unequal_ramp_currents_in_either_order(inputs, widened):
    # The range is shortest with the larger current; the conversion is longest
    # and HD2 greatest with the smaller one
    spec, kit, mirrors = inputs
    changed = copy.deepcopy(mirrors)
    changed[widened].devices = [(width * 1.1, length) for width, length in changed[widened].devices]
    plan = Budget(spec, kit, changed)
    lines = {line.quantity: line for line in plan.lines()}
    assert sorted([plan.source_current, plan.sink_current]) == pytest.approx([50e-6, 55e-6])

    hold = plan.hold(next(corner for corner in spec.corners if corner.name == "ff"))
    assert lines["time range C_H x 1 V / I_R"].value == pytest.approx(hold / 55e-6)
    slow = next(corner for corner in spec.corners if corner.name == "ss")
    design = plan.design
    expected = 2.4 * plan.hold(slow) / (2 * 50e-6) + design.loading + design.comparator_delay
    assert lines["longest conversion in its window"].value == pytest.approx(expected)
    assert lines["HD2 at the rout row floor"].value == pytest.approx(budget.ramp_hd2(0.5, 50e-6, 8e6))


def test_corner_order_does_not_change_the_worst(inputs):
    spec, kit, mirrors = inputs
    reversed_spec = copy.deepcopy(spec)
    reversed_spec.corners.reverse()
    forward = lines_of(spec, kit, mirrors)
    backward = lines_of(reversed_spec, kit, mirrors)
    for quantity, line in forward.items():
        assert backward[quantity].value == pytest.approx(line.value, rel=1e-12), quantity
        assert backward[quantity].bound == line.bound or backward[quantity].bound == pytest.approx(line.bound)
    assert forward["time range C_H x 1 V / I_R"].where == "ff"
    assert forward["longest conversion in its window"].where in ("ss", "ss_cold")


# Missing and garbled inputs

def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(BudgetError, match="is missing"):
        budget.read_spec(tmp_path / "nothing.toml")
    assert budget.main(["--limits", str(tmp_path / "nothing.toml")]) == 2


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    path.write_text(budget.LIMITS.read_text().replace('name = "tt"', 'name = "tt'))
    with pytest.raises(BudgetError, match="cannot be read"):
        budget.read_spec(path)
    assert budget.main(["--limits", str(path)]) == 2


def test_limit_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    path.write_text(budget.LIMITS.read_text().replace("max = 400", 'max = "400"'))
    assert budget.main(["--limits", str(path)]) == 2


def test_row_without_a_limit_fails(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    text = budget.LIMITS.read_text()
    path.write_text(text.replace('figure = "linearity.time_range_ns"\nmin = 30', 'figure = "linearity.time_range_ns"'))
    assert path.read_text() != text
    assert budget.main(["--limits", str(path)]) == 2


def test_empty_limits_file_fails(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    path.write_text("")
    with pytest.raises(BudgetError, match="no corners or no rows"):
        budget.read_spec(path)


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BudgetError, match="PDK_ROOT"):
        budget.read_kit()


def test_wrong_kit_folder_fails(tmp_path):
    with pytest.raises(BudgetError, match="is missing"):
        budget.read_kit(tmp_path / "nokit")


def test_kit_file_without_the_coefficient_fails(tmp_path):
    folder = tmp_path / budget.MODELS
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.7e-3\n")
    with pytest.raises(BudgetError, match="sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"):
        budget.read_kit(tmp_path)


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "vtc_ramp.spice"
    path.write_text(budget.SCHEMATIC.read_text().replace("w=5 l=20", "w=5", 1))
    with pytest.raises(BudgetError, match="no w and l"):
        budget.read_mirrors(path)
    assert budget.main(["--schematic", str(path)]) == 2


def test_schematic_without_a_mirror_group_fails(tmp_path, inputs):
    spec, kit, _ = inputs
    path = tmp_path / "vtc_ramp.spice"
    lines = [line for line in budget.SCHEMATIC.read_text().splitlines() if not line.startswith("XMNB")]
    path.write_text("\n".join(lines))
    with pytest.raises(BudgetError, match="no nfet mirror devices on nb"):
        Budget(spec, kit, budget.read_mirrors(path)).lines()


def test_hold_units_from_the_schematic():
    side, units = budget.read_hold()
    print(f"vtc_hold: {units} units of {side} um a half")
    assert (side, units) == (9.6, 11)


def edited_hold(tmp_path, old, new, count=1):
    path = tmp_path / "vtc_hold.spice"
    text = budget.HOLD.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("XCP1 BP TP", "XCP1 BN TN", "unequal unit counts"),
    ("XCN1 BN TN", "XCN1 BP TP", "unequal unit counts"),
    ("XCP3 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6", "XCP3 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.7",
     "more than one size"),
    ("w=9.6 l=9.6", "w=9.6", "no w and l"),
    ("sky130_fd_pr__cap_mim_m3_1", "nokit_cap", "is not a sky130_fd_pr__cap_mim_m3_1 line"),
])
def test_garbled_hold_schematic_fails(tmp_path, old, new, message):
    path = edited_hold(tmp_path, old, new)
    with pytest.raises(BudgetError, match=message):
        budget.read_hold(path)
    assert budget.main(["--hold", str(path)]) == 2


def test_hold_schematic_without_a_half_fails(tmp_path):
    path = tmp_path / "vtc_hold.spice"
    lines = [line for line in budget.HOLD.read_text().splitlines() if not line.startswith("XCN")]
    path.write_text("\n".join(lines))
    with pytest.raises(BudgetError, match=r"no unit with its top plate on \['BN'\]"):
        budget.read_hold(path)
    with pytest.raises(BudgetError, match="is missing"):
        budget.read_hold(tmp_path / "absent.spice")


# Wiring across C_H from an extracted vtc_hold

CASES = Path(__file__).resolve().parent / "cases"
WIRED = {"p": CASES / "vtc_hold_extracted_p.spice", "n": CASES / "vtc_hold_extracted_n.spice"}


def corner_named(spec, name):
    return next(corner for corner in spec.corners if corner.name == name)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_wiring_summed_by_half(larger):
    wiring = budget.read_wiring(WIRED[larger])
    print(f"{WIRED[larger].name}: {wiring}")
    smaller = "n" if larger == "p" else "p"
    assert wiring[larger] == pytest.approx(200e-15, abs=0) and wiring[smaller] == pytest.approx(100e-15, abs=0)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_range_and_window_take_the_worst_half(inputs, larger):
    # Both ramps carry 50 uA, so the range follows the half with less wiring and the conversion the one with more
    spec, kit, mirrors = inputs
    design = Design(wiring=budget.read_wiring(WIRED[larger]))
    plan = Budget(spec, kit, mirrors, design)
    lines = {line.quantity: line for line in plan.lines()}
    fast, slow = corner_named(spec, "ff"), corner_named(spec, "ss")
    time_range = (plan.hold(fast) + 100e-15) * 1.0 / 50e-6
    conversion = 2.4 * (plan.hold(slow) + 200e-15) / (2 * 50e-6) + design.loading + design.comparator_delay
    print(*lines["time range C_H x 1 V / I_R"].cells())
    print(*lines["longest conversion in its window"].cells())
    assert lines["time range C_H x 1 V / I_R"].value == pytest.approx(time_range, rel=1e-9)
    assert lines["longest conversion in its window"].value == pytest.approx(conversion, rel=1e-9)
    assert "MIM and extracted wiring" in lines["time range C_H x 1 V / I_R"].source


def test_wiring_against_hand_calculation(inputs):
    # 11 units of 9.6 um at ff hold 1825 fF, and 200 fF more on one half at 50 uA is 40.5 ns
    spec, kit, mirrors = inputs
    fast = corner_named(spec, "ff")
    plan = Budget(spec, kit, mirrors, Design(wiring={"p": 200e-15, "n": 200e-15}))
    print(f"C_H at ff {plan.hold(fast) * 1e15:.1f} fF, wired {plan.wired_hold(fast, 'p') * 1e15:.1f} fF")
    assert plan.hold(fast) == pytest.approx(1825e-15, rel=2e-3, abs=0)
    assert lines_of(spec, kit, mirrors, plan.design)["time range C_H x 1 V / I_R"].value == pytest.approx(
        40.5e-9, rel=2e-3)


def test_wiring_lengthens_the_range_and_the_conversion(inputs):
    spec, kit, mirrors = inputs
    bare = lines_of(spec, kit, mirrors)
    wired = lines_of(spec, kit, mirrors, Design(wiring={"p": 149e-15, "n": 149e-15}))
    for quantity in ("time range C_H x 1 V / I_R", "longest conversion in its window"):
        print(f"{quantity}: {bare[quantity].value * 1e9:.2f} ns bare, {wired[quantity].value * 1e9:.2f} ns wired")
        assert wired[quantity].value > bare[quantity].value
        assert "MIM units alone" in bare[quantity].source
    assert wired["track-mode R, 12-bit settling"].bound < bare["track-mode R, 12-bit settling"].bound


@pytest.mark.parametrize("past", [True, False])
def test_wired_range_just_past_its_bound(inputs, past):
    spec, kit, mirrors = inputs
    design = Design(wiring=budget.read_wiring(WIRED["p"]))
    quantity = "time range C_H x 1 V / I_R"
    line = lines_of(spec, kit, mirrors, design)[quantity]
    changed = lines_of(spec_with(spec, "time_range", "min", nudged(line, past)), kit, mirrors, design)[quantity]
    print(*changed.cells())
    assert changed.holds != past


@pytest.mark.parametrize("past", [True, False])
def test_wired_conversion_just_past_its_window(inputs, past):
    # Moving START by the margin and a thousandth of the conversion puts the window just inside or past it
    spec, kit, mirrors = inputs
    design = Design(wiring=budget.read_wiring(WIRED["n"]))
    quantity = "longest conversion in its window"
    line = lines_of(spec, kit, mirrors, design)[quantity]
    step = 1e-3 * line.value
    moved = dataclasses.replace(design, start=design.start + line.margin + (step if past else -step))
    changed = lines_of(spec, kit, mirrors, moved)[quantity]
    print(*changed.cells())
    assert changed.holds != past


def edited_wiring(tmp_path, old, new):
    path = tmp_path / "vtc_hold.spice"
    text = WIRED["p"].read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("Cw2 BP TP 1.5e-13", "Cw2 BP TP 1.5x-13", "is not a capacitor between two nets"),
    ("Cw2 BP TP 1.5e-13", "Cw2 BP TP", "is not a capacitor between two nets"),
    ("Cw2 BP TP 1.5e-13", "Cw2 BP TP 1.5e-13 m=2", "is not a capacitor between two nets"),
    ("Cw2 BP TP 1.5e-13", "Cw2 BP TP 1.5e-3", "out of range"),
    ("Cw1 BN TN 1.0e-13", "Cw1 BN VSS 1.0e-13", "no capacitance between BN and TN"),
    ("Cw3 TP BP 50f", "Rw3 TP BP 50", "neither a device, a capacitor nor a subcircuit line"),
    ("Cw3 TP BP 50f", "Cw3 TP BP 50f\n+ 2", "continues a line that is not a device line"),
    (".subckt vtc_hold BP TP BN TN VSS", ".subckt vtc_hold BP TP BN VSS", "with ports BP, TP, BN and TN"),
    (".subckt vtc_hold BP TP BN TN VSS", "* no subcircuit", "lies outside the vtc_hold subcircuit"),
    (".ends vtc_hold", "", "holds no whole vtc_hold subcircuit"),
])
def test_garbled_extracted_hold_fails(tmp_path, old, new, message):
    path = edited_wiring(tmp_path, old, new)
    print(f"{old!r} made {new!r}")
    with pytest.raises(BudgetError, match=message) as error:
        budget.read_wiring(path)
    print(error.value)
    assert budget.main(["--extracted", str(path)]) == 2


def test_command_reads_the_extracted_hold(capsys, tmp_path, monkeypatch):
    assert budget.main(["--extracted", str(WIRED["p"])]) == 0
    wired = capsys.readouterr().out

    # Fall back to the MIM units without a default extraction, and fail on a named one that is missing
    monkeypatch.setattr(budget, "EXTRACTED_HOLD", tmp_path / "absent.spice")
    assert budget.main([]) == 0
    bare = capsys.readouterr().out
    print(wired, bare, sep="\n")
    assert "wiring across C_H: BP to TP 200.0 fF, BN to TN 100.0 fF" in wired
    assert "MIM and extracted wiring" in wired
    assert "C_H from the MIM units alone" in bare and "MIM and extracted wiring" not in bare
    assert budget.main(["--extracted", str(tmp_path / "absent.spice")]) == 2


def test_comparator_from_the_schematic():
    comparator = budget.read_comparator()
    print(comparator)
    assert comparator.pair_area == pytest.approx(100.0)
    assert comparator.load_area == pytest.approx(25.0)
    assert comparator.current == pytest.approx(140e-6)


def edited_comparator(tmp_path, old, new, count=1):
    path = tmp_path / "vtc_comparator.spice"
    text = budget.COMPARATOR.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("XMP1 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5", "XMP1 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=6",
     "input pair unequal"),
    ("XMA1 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5", "XMA1 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=6",
     "input pair unequal"),
    ("XMO1 o1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5", "XMO1 o1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3",
     "load mirror unequal"),
    ("w=2.5 l=1", "w=2.5", "no w and l"),
    ("sky130_fd_pr__nfet_g5v0d10v5", "nokit_nfet", "is not a kit device line"),
])
def test_garbled_comparator_schematic_fails(tmp_path, old, new, message):
    path = edited_comparator(tmp_path, old, new)
    with pytest.raises(BudgetError, match=message):
        budget.read_comparator(path)
    assert budget.main(["--comparator", str(path)]) == 2


def test_comparator_schematic_without_its_diode_fails(tmp_path):
    path = tmp_path / "vtc_comparator.spice"
    lines = [line for line in budget.COMPARATOR.read_text().splitlines() if not line.startswith("XMB")]
    path.write_text("\n".join(lines))
    with pytest.raises(BudgetError, match="no ICMP diode"):
        budget.read_comparator(path)
    with pytest.raises(BudgetError, match="is missing"):
        budget.read_comparator(tmp_path / "absent.spice")


# Budget against the mismatch run

def samples(mean, relative_sigma, count=30):
    """Values with exactly the given mean and relative sample sigma."""
    raw = [math.sin(1.7 * index + 0.3) for index in range(count)]
    centre, spread = statistics.fmean(raw), statistics.stdev(raw)
    return [(f"tt sample {index + 1}", mean * (1 + relative_sigma * (value - centre) / spread))
            for index, value in enumerate(raw)]


SWITCH_INPUT = 120.0
SWITCH_REFERENCE = 150.0


def figures_for(plan, source_factor, sink_factor, offset_factor=1.0):
    return {
        "ramp_source_gain_mc": samples(5.0, plan.chain_sigma(plan.design.source_chain) * source_factor),
        "ramp_sink_gain_mc": samples(5.0, plan.chain_sigma(plan.design.sink_chain) * sink_factor),
        "ramp_source_rout": [("tt", 139.0), ("ss", 62.0)],
        "ramp_sink_rout": [("tt", 83.0), ("ff", 95.0)],
        "comparator_offset": [("tt, sigma of 30 samples", plan.offset_sigma() * 1e3 * offset_factor)],
        "switch_input_ron": [(corner.name, SWITCH_INPUT) for corner in plan.spec.corners],
        "switch_reference_ron": [(corner.name, SWITCH_REFERENCE) for corner in plan.spec.corners],
    }


@pytest.mark.parametrize("factor, holds", [
    (1 / 1.299, True),   # budget 29.9 % above the run
    (1 / 1.301, False),  # budget 30.1 % above the run
    (1 / 0.701, True),   # budget 29.9 % below the run
    (1 / 0.699, False),  # budget 30.1 % below the run
])
def test_agreement_just_inside_and_past(inputs, factor, holds):
    plan = Budget(*inputs)
    for source_factor, sink_factor in ((factor, 1.0), (1.0, factor)):
        lines = budget.compare_lines(plan, figures_for(plan, source_factor, sink_factor))
        for line in lines:
            print(*line.cells())
        changed = lines[0] if source_factor != 1.0 else lines[1]
        other = lines[1] if source_factor != 1.0 else lines[0]
        assert changed.holds == holds
        assert other.holds


@pytest.mark.parametrize("factor, holds", [
    (1 / 1.299, True),   # budget 29.9 % above the run
    (1 / 1.301, False),  # budget 30.1 % above the run
    (1 / 0.701, True),   # budget 29.9 % below the run
    (1 / 0.699, False),  # budget 30.1 % below the run
])
def test_offset_agreement_just_inside_and_past(inputs, factor, holds):
    plan = Budget(*inputs)
    line = budget.offset_lines(plan, figures_for(plan, 1.0, 1.0, factor))[0]
    print(*line.cells())
    assert line.holds == holds


@pytest.mark.parametrize("entries", [[], [("tt, sigma of 30 samples", 1.4), ("ss, sigma of 30 samples", 1.5)],
                                     [("tt sample 1", 1.4)]])
def test_offset_sigma_must_be_one(inputs, entries):
    plan = Budget(*inputs)
    figures = figures_for(plan, 1.0, 1.0)
    figures["comparator_offset"] = entries
    with pytest.raises(BudgetError, match="sigmas of comparator_offset, not one"):
        budget.offset_lines(plan, figures)


def test_least_extracted_rout_is_kept(inputs):
    plan = Budget(*inputs)
    for order in (1, -1):
        figures = figures_for(plan, 1.0, 1.0)
        figures["ramp_source_rout"] = figures["ramp_source_rout"][::order]
        line = budget.measured_lines(plan, figures)[0]
        assert "62" in line.source and "ss" in line.where
        assert line.value == pytest.approx(budget.ramp_hd2(0.5, 50e-6, 62e6))


def test_too_few_samples_fail(inputs):
    plan = Budget(*inputs)
    figures = figures_for(plan, 1.0, 1.0)
    figures["ramp_sink_gain_mc"] = figures["ramp_sink_gain_mc"][:29]
    with pytest.raises(BudgetError, match="29 mismatch samples"):
        budget.compare_lines(plan, figures)


def test_missing_figures_fail(inputs, tmp_path):
    plan = Budget(*inputs)
    figures = figures_for(plan, 1.0, 1.0)
    del figures["ramp_sink_rout"]
    with pytest.raises(BudgetError, match="no ramp_sink_rout"):
        budget.measured_lines(plan, figures)
    with pytest.raises(BudgetError, match="is missing"):
        budget.read_figures(tmp_path / "values.csv")
    assert budget.main(["--figures", str(tmp_path / "values.csv")]) == 2


def test_garbled_figures_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nramp_source_gain_mc,tt sample 1,five,,layout\n")
    with pytest.raises(BudgetError, match="has no number"):
        budget.read_figures(path)
    path.write_text("name;value\n")
    with pytest.raises(BudgetError, match="no row, where and value"):
        budget.read_figures(path)


def write_figures(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([row, where, repr(value), "", "layout"] for row, entries in figures.items()
                         for where, value in entries)


def test_figures_file_round_trip(inputs, tmp_path):
    plan = Budget(*inputs)
    figures = figures_for(plan, 1.1, 0.9)
    path = tmp_path / "values.csv"
    write_figures(path, figures)
    assert budget.read_figures(path) == figures
    assert budget.main(["--figures", str(path)]) == 0


# Track-mode settling with the measured switches

def test_settling_bound_against_hand_calculation(inputs):
    # At tt, 11 units of (9.6 + 0.15 um)^2 x 2 fF/um^2 hold 2091.4 fF and the
    # track phase is 50 - 30 = 20 ns; half an LSB of 12 bits is 2^-13, so
    # R = 20 ns / (13 ln 2 x 2091.4 fF) = 1061.3 ohm
    spec, kit, mirrors = inputs
    typical = corner_named(spec, "tt")
    plan = Budget(spec, kit, mirrors)
    hold = 11 * 2e-15 * (9.6 + 0.15) ** 2
    expected = 20e-9 / (13 * math.log(2) * hold)
    print(f"settling bound at tt {plan.settling_bound(typical):.1f} ohm, by hand {expected:.1f} ohm")
    assert plan.settling_bound(typical) == pytest.approx(expected, rel=1e-6)
    assert plan.settling_bound(typical) == pytest.approx(1061.3, abs=0.1)

    # Check that the larger half's wiring sets the capacitance
    wired = Budget(spec, kit, mirrors, Design(wiring={"p": 100e-15, "n": 200e-15}))
    assert wired.settling_bound(typical) == pytest.approx(20e-9 / (13 * math.log(2) * (hold + 200e-15)), rel=1e-6)


def test_static_line_uses_the_settling_bound(inputs):
    plan = Budget(*inputs)
    line = {line.quantity: line for line in plan.lines()}["track-mode R, 12-bit settling"]
    assert line.bound == min(plan.settling_bound(corner) for corner in plan.spec.corners)
    assert line.where == "ss"


def with_switch(figures, row, corner, value):
    changed = copy.deepcopy(figures)
    changed[row] = [(where, value if where == corner else old) for where, old in changed[row]]
    return changed


def test_measured_switches_hold(inputs):
    plan = Budget(*inputs)
    line = budget.switch_lines(plan, figures_for(plan, 1.0, 1.0))[0]
    print(*line.cells())
    assert line.value == pytest.approx(50 + SWITCH_INPUT + SWITCH_REFERENCE)
    assert line.bound == pytest.approx(plan.settling_bound(corner_named(plan.spec, "ss")))
    assert line.where == "ss" and line.holds


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "ss_cold"])
@pytest.mark.parametrize("past", [True, False])
def test_measured_switches_just_past_the_bound(inputs, corner, past):
    plan = Budget(*inputs)
    bound = plan.settling_bound(corner_named(plan.spec, corner))
    value = bound - 50 - SWITCH_REFERENCE + (0.1 if past else -0.1)
    figures = with_switch(figures_for(plan, 1.0, 1.0), "switch_input_ron", corner, value)
    line = budget.switch_lines(plan, figures)[0]
    print(*line.cells())
    assert line.where == corner
    assert line.margin == pytest.approx(-0.1 if past else 0.1, abs=1e-9)
    assert line.holds != past


@pytest.mark.parametrize("worse, better", [("tt", "ff"), ("ff", "tt")])
def test_measured_switches_keep_the_least_margin(inputs, worse, better):
    plan = Budget(*inputs)
    figures = figures_for(plan, 1.0, 1.0)
    for corner, margin in ((worse, 10.0), (better, 40.0)):
        bound = plan.settling_bound(corner_named(plan.spec, corner))
        figures = with_switch(figures, "switch_reference_ron", corner, bound - 50 - SWITCH_INPUT - margin)
    for order in (1, -1):
        ordered = {row: entries[::order] for row, entries in figures.items()}
        line = budget.switch_lines(plan, ordered)[0]
        print(*line.cells())
        assert line.where == worse
        assert line.margin == pytest.approx(10.0)


@pytest.mark.parametrize("row", ["switch_input_ron", "switch_reference_ron"])
def test_missing_switch_row_fails(inputs, row):
    plan = Budget(*inputs)
    figures = figures_for(plan, 1.0, 1.0)
    del figures[row]
    with pytest.raises(BudgetError, match=f"the figures hold no {row}"):
        budget.switch_lines(plan, figures)


@pytest.mark.parametrize("row", ["switch_input_ron", "switch_reference_ron"])
@pytest.mark.parametrize("edit, message", [
    (lambda entries: [entry for entry in entries if entry[0] != "ss_cold"], "has no figure at ss_cold"),
    (lambda entries: [], "has no figure at tt, ss, ff, ss_cold"),
    (lambda entries: entries + [("tt", 110.0)], "more than one figure at tt"),
    (lambda entries: entries + [("fs", 110.0)], "'fs', which is not a corner"),
    (lambda entries: [("tt sample 1", 110.0)] + entries, "'tt sample 1', which is not a corner"),
    (lambda entries: [(where, -value if where == "ff" else value) for where, value in entries],
     "at ff that is not a positive number"),
    (lambda entries: [(where, math.nan if where == "ff" else value) for where, value in entries],
     "at ff that is not a positive number"),
])
def test_garbled_switch_figures_fail(inputs, row, edit, message):
    plan = Budget(*inputs)
    figures = figures_for(plan, 1.0, 1.0)
    figures[row] = edit(figures[row])
    with pytest.raises(BudgetError, match=message) as error:
        budget.switch_lines(plan, figures)
    print(error.value)


def test_command_adds_the_measured_switches(inputs, tmp_path, capsys):
    plan = Budget(*inputs)
    path = tmp_path / "values.csv"
    figures = figures_for(plan, 1.0, 1.0)
    write_figures(path, figures)
    assert budget.main(["--figures", str(path)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "track-mode R, measured switches" in output

    # Fail the run on a switch past its bound, and on a run without the switch rows
    bound = plan.settling_bound(corner_named(plan.spec, "ff"))
    write_figures(path, with_switch(figures, "switch_input_ron", "ff", bound))
    assert budget.main(["--figures", str(path)]) == 1
    del figures["switch_reference_ron"]
    write_figures(path, figures)
    assert budget.main(["--figures", str(path)]) == 2


# Second simulations of the budget's inputs

@pytest.mark.parametrize("cap", ["nom", "high", "low"])
def test_unit_capacitance_against_the_kit_model(inputs, tmp_path, cap):
    _, kit, _ = inputs
    folder = Path(os.environ["PDK_ROOT"]) / budget.MODELS
    side = Design().unit_side
    deck = f"""* MIM unit at cap {cap}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {folder}/parameters_fet_tt.spice
.include {folder}/parameters_res_nom.spice
.include {folder}/parameters_cap_{cap}.spice
.include {folder}/models_global.spice
.include {folder}/models_capacitors.spice
Vin top 0 dc 0 ac 1
X1 top 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.control
ac lin 1 1meg 1meg
let unit_ff = imag(-i(vin))/(2*pi*1e6)*1e15
print unit_ff
.endc
.end
"""
    _, figures = run_deck(tmp_path, "deck.sp", deck)
    assert figures["unit_ff"] == pytest.approx(kit.unit_capacitance(side, cap) * 1e15, rel=1e-3)


def ramp_deck(title, control, probes=""):
    """A deck of the vtc_ramp schematic at tt, START high and the outputs held where the slope is measured."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return f"""* {title}
.lib {library} tt
.include {budget.SCHEMATIC}
Vdd VDD 0 3.3
Ib VDD ibias 10u
Vp bp 0 1.1
Vn bn 0 1.9
Vb ibout 0 1.8
Vstart start 0 3.3
Vdump dump 0 1.65
X1 VDD 0 ibias bp bn ibout start dump vtc_ramp
{probes}.control
{control}.endc
.end
"""


def test_effective_overdrive_against_the_operating_point(tmp_path):
    deck = ramp_deck("vtc_ramp operating point at tt", """op
let n_overdrive = 2*@m.x1.xmnr1.msky130_fd_pr__nfet_g5v0d10v5[id]/@m.x1.xmnr1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let p_overdrive = 2*@m.x1.xmpr1.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.x1.xmpr1.msky130_fd_pr__pfet_g5v0d10v5[gm]
print n_overdrive p_overdrive
""")
    _, figures = run_deck(tmp_path, "deck.sp", deck)
    overdrive = Design().effective_overdrive
    assert abs(figures["n_overdrive"]) == pytest.approx(overdrive["nfet"], rel=0.01)
    assert abs(figures["p_overdrive"]) == pytest.approx(overdrive["pfet"], rel=0.01)


def test_comparator_against_the_operating_point(tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = f"""* vtc_comparator operating point at tt
.lib {library} tt
.include {budget.COMPARATOR}
Vdd VDD 0 3.3
Icmp VDD icmp 10u
Vp inp 0 1.5
Vn inn 0 1.5
X1 VDD 0 icmp inp inn stop vtc_comparator
.control
op
let gm_ratio = 4*@m.x1.xml1.msky130_fd_pr__pfet_g5v0d10v5[gm]/(20*@m.x1.xma1.msky130_fd_pr__nfet_g5v0d10v5[gm])
let current_ua = -1e6*i(vdd)
print gm_ratio current_ua
.endc
.end
"""
    _, figures = run_deck(tmp_path, "deck.sp", deck)
    design = Design()
    comparator = budget.read_comparator()
    assert figures["gm_ratio"] == pytest.approx(design.load_gm_ratio, rel=0.02)

    # The mirror ratio leaves out the channel-length modulation of the tail and gain stage
    assert figures["current_ua"] == pytest.approx(comparator.current * 1e6, rel=0.03)


# vtc_bias and the steered ramp

def test_bias_ratios_from_the_schematic():
    ratios = budget.read_bias()
    print(ratios)
    assert ratios == {"ICMP": pytest.approx(1.0), "IDLY": pytest.approx(1.0)}


@pytest.mark.parametrize("old, new, ratio", [
    ("XMC1 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4",
     "XMC1 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4", ("ICMP", 1.25)),
    ("XMD1 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4",
     "XMD1 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2", ("IDLY", 0.8)),
])
def test_bias_ratio_follows_a_changed_device(tmp_path, old, new, ratio):
    path = tmp_path / "vtc_bias.spice"
    text = budget.BIAS.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    net, value = ratio
    assert budget.read_bias(path)[net] == pytest.approx(value)


def test_bias_without_an_output_fails(tmp_path):
    path = tmp_path / "vtc_bias.spice"
    lines = [line for line in budget.BIAS.read_text().splitlines() if not line.startswith("XMO")]
    path.write_text("\n".join(lines))
    with pytest.raises(BudgetError, match="IDLY"):
        budget.read_bias(path)
    assert budget.main(["--bias", str(path)]) == 2


def test_missing_bias_schematic_fails(tmp_path):
    with pytest.raises(BudgetError, match="missing|cannot"):
        budget.read_bias(tmp_path / "absent.spice")


def test_filter_capacitors_are_not_mirror_devices(inputs):
    _, _, mirrors = inputs
    assert ("nfet", "gp") in mirrors and ("pfet", "gna") in mirrors
    assert not any(drain in ("IBIAS", "VDD", "VSS") and kind == "nfet" and drain == "VSS" for kind, drain in mirrors)


def test_current_lines_take_the_steering_levels_and_idly(inputs):
    lines = lines_of(*inputs)
    assert lines["  p steering on level, gp"].value == pytest.approx(5e-6)
    assert lines["  n steering on level, gn"].value == pytest.approx(2.5e-6)
    assert lines["  delay stage source, IDLY"].value == pytest.approx(10e-6)


def toml_rows():
    spec = budget.read_spec()
    return {name: row for name, row in spec.rows.items() if name.startswith(("steer_", "ramp_drain_bow_"))}


def test_steer_rows_are_the_budget_bounds(inputs):
    bounds = Budget(*inputs).steer_bounds()
    rows = toml_rows()
    assert sorted(rows) == sorted(bounds)
    for name, (sense, value, unit) in bounds.items():
        print(name, sense, value, unit, rows[name].get(sense))
        assert rows[name]["unit"] == unit
        assert rows[name][sense] == budget.written_bound(value, sense)


def test_steer_allowance_against_hand_calculation(inputs):
    # 60 dB leaves 1e-6 of the signal's power, the rout line at 8 Mohm and
    # 50 uA gives (0.5 / (4 x 50 uA x 8 Mohm))^2 and the coupling line 1e-7
    rout = (0.5 / (4 * 50e-6 * 8e6)) ** 2
    expected = math.sqrt(1e-6 - rout - 1e-7) / 2
    assert Budget(*inputs).steer_allowance() == pytest.approx(expected, rel=1e-9)
    assert 20 * math.log10(expected) == pytest.approx(-66.98, abs=0.01)


def test_step_bound_against_hand_calculation(inputs):
    # 1 V x allowance x C_H / C_d, with the least C_H of the corners
    plan = Budget(*inputs)
    hold = min(plan.hold(corner) for corner in plan.spec.corners)
    for half in ("p", "n"):
        expected = 1.0 * plan.steer_allowance() * hold / plan.design.drain_capacitance[half] / 1e-3
        assert plan.steer_bounds()[f"steer_step_curve_{half}"][1] == pytest.approx(expected)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_larger_drain_capacitance_tightens_its_half_alone(inputs, larger):
    plan = Budget(*inputs)
    doubled = dict(plan.design.drain_capacitance)
    doubled[larger] *= 2
    changed = Budget(*inputs, dataclasses.replace(plan.design, drain_capacitance=doubled))
    other = "n" if larger == "p" else "p"
    assert changed.steer_bounds()[f"steer_step_curve_{larger}"][1] == \
        pytest.approx(plan.steer_bounds()[f"steer_step_curve_{larger}"][1] / 2)
    assert changed.steer_bounds()[f"steer_step_curve_{other}"] == plan.steer_bounds()[f"steer_step_curve_{other}"]


def test_no_room_under_the_sfdr_row_fails(inputs):
    plan = Budget(*inputs, dataclasses.replace(Design(), coupling_hd2=-59.0))
    with pytest.raises(BudgetError, match="no room"):
        plan.steer_bounds()


@pytest.mark.parametrize("value, sense, written", [
    (-66.98, "max", -67.0), (3.016, "max", 3.01), (5.438, "max", 5.43), (9.811, "min", 9.82),
    (-66.91, "min", -66.9), (0.012345, "max", 0.0123),
])
def test_written_bound_rounds_toward_the_tighter_side(value, sense, written):
    assert budget.written_bound(value, sense) == written


@pytest.mark.parametrize("value", [0.0, math.inf, math.nan])
def test_unwritable_bound_fails(value):
    with pytest.raises(BudgetError):
        budget.written_bound(value, "max")


def test_drain_capacitance_and_early_voltage_against_the_operating_point(tmp_path):
    # The budget adds the extracted wiring, 102 fF on outp and 40 fF on outn,
    # to the devices' capacitance that this AC run reads
    deck = ramp_deck("vtc_ramp outp and outn capacitance at tt", """op
let p_early = @m.x1.xmps1.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.x1.xmps1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let n_early = @m.x1.xmns1.msky130_fd_pr__nfet_g5v0d10v5[id]/@m.x1.xmns1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print p_early n_early
ac lin 1 10meg 10meg
let p_drain_ff = 1e15*imag(1/v(x1.outp))/(2*pi*10e6)
let n_drain_ff = 1e15*imag(1/v(x1.outn))/(2*pi*10e6)
print p_drain_ff n_drain_ff
""", probes="Iap 0 x1.outp dc 0 ac 1\nIan 0 x1.outn dc 0 ac 1\n")
    _, figures = run_deck(tmp_path, "deck.sp", deck)
    design = Design()
    comparator = budget.read_comparator()
    assert figures["gm_ratio"] == pytest.approx(design.load_gm_ratio, rel=0.02)

    # The mirror ratio leaves out the channel-length modulation of the tail and gain stage
    assert figures["current_ua"] == pytest.approx(comparator.current * 1e6, rel=0.03)


# vtc_bias and the steered ramp

def test_bias_ratios_from_the_schematic():
    ratios = budget.read_bias()
    print(ratios)
    assert ratios == {"ICMP": pytest.approx(1.0), "IDLY": pytest.approx(1.0)}


@pytest.mark.parametrize("old, new, ratio", [
    ("XMC1 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4",
     "XMC1 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4", ("ICMP", 1.25)),
    ("XMD1 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4",
     "XMD1 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2", ("IDLY", 0.8)),
])
def test_bias_ratio_follows_a_changed_device(tmp_path, old, new, ratio):
    path = tmp_path / "vtc_bias.spice"
    text = budget.BIAS.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    net, value = ratio
    assert budget.read_bias(path)[net] == pytest.approx(value)


def test_bias_without_an_output_fails(tmp_path):
    path = tmp_path / "vtc_bias.spice"
    lines = [line for line in budget.BIAS.read_text().splitlines() if not line.startswith("XMO")]
    path.write_text("\n".join(lines))
    with pytest.raises(BudgetError, match="IDLY"):
        budget.read_bias(path)
    assert budget.main(["--bias", str(path)]) == 2


def test_missing_bias_schematic_fails(tmp_path):
    with pytest.raises(BudgetError, match="missing|cannot"):
        budget.read_bias(tmp_path / "absent.spice")


def test_filter_capacitors_are_not_mirror_devices(inputs):
    _, _, mirrors = inputs
    assert ("nfet", "gp") in mirrors and ("pfet", "gna") in mirrors
    assert not any(drain in ("IBIAS", "VDD", "VSS") and kind == "nfet" and drain == "VSS" for kind, drain in mirrors)


def test_current_lines_take_the_steering_levels_and_idly(inputs):
    lines = lines_of(*inputs)
    assert lines["  p steering on level, gp"].value == pytest.approx(5e-6)
    assert lines["  n steering on level, gn"].value == pytest.approx(2.5e-6)
    assert lines["  delay stage source, IDLY"].value == pytest.approx(10e-6)


def toml_rows():
    spec = budget.read_spec()
    return {name: row for name, row in spec.rows.items() if name.startswith(("steer_", "ramp_drain_bow_"))}


def test_steer_rows_are_the_budget_bounds(inputs):
    bounds = Budget(*inputs).steer_bounds()
    rows = toml_rows()
    assert sorted(rows) == sorted(bounds)
    for name, (sense, value, unit) in bounds.items():
        print(name, sense, value, unit, rows[name].get(sense))
        assert rows[name]["unit"] == unit
        assert rows[name][sense] == budget.written_bound(value, sense)


def test_steer_allowance_against_hand_calculation(inputs):
    # 60 dB leaves 1e-6 of the signal's power, the rout line at 8 Mohm and
    # 50 uA gives (0.5 / (4 x 50 uA x 8 Mohm))^2 and the coupling line 1e-7
    rout = (0.5 / (4 * 50e-6 * 8e6)) ** 2
    expected = math.sqrt(1e-6 - rout - 1e-7) / 2
    assert Budget(*inputs).steer_allowance() == pytest.approx(expected, rel=1e-9)
    assert 20 * math.log10(expected) == pytest.approx(-66.98, abs=0.01)


def test_step_bound_against_hand_calculation(inputs):
    # 1 V x allowance x C_H / C_d, with the least C_H of the corners
    plan = Budget(*inputs)
    hold = min(plan.hold(corner) for corner in plan.spec.corners)
    for half in ("p", "n"):
        expected = 1.0 * plan.steer_allowance() * hold / plan.design.drain_capacitance[half] / 1e-3
        assert plan.steer_bounds()[f"steer_step_curve_{half}"][1] == pytest.approx(expected)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_larger_drain_capacitance_tightens_its_half_alone(inputs, larger):
    plan = Budget(*inputs)
    doubled = dict(plan.design.drain_capacitance)
    doubled[larger] *= 2
    changed = Budget(*inputs, dataclasses.replace(plan.design, drain_capacitance=doubled))
    other = "n" if larger == "p" else "p"
    assert changed.steer_bounds()[f"steer_step_curve_{larger}"][1] == \
        pytest.approx(plan.steer_bounds()[f"steer_step_curve_{larger}"][1] / 2)
    assert changed.steer_bounds()[f"steer_step_curve_{other}"] == plan.steer_bounds()[f"steer_step_curve_{other}"]


def test_no_room_under_the_sfdr_row_fails(inputs):
    plan = Budget(*inputs, dataclasses.replace(Design(), coupling_hd2=-59.0))
    with pytest.raises(BudgetError, match="no room"):
        plan.steer_bounds()


@pytest.mark.parametrize("value, sense, written", [
    (-66.98, "max", -67.0), (3.016, "max", 3.01), (5.438, "max", 5.43), (9.811, "min", 9.82),
    (-66.91, "min", -66.9), (0.012345, "max", 0.0123),
])
def test_written_bound_rounds_toward_the_tighter_side(value, sense, written):
    assert budget.written_bound(value, sense) == written


@pytest.mark.parametrize("value", [0.0, math.inf, math.nan])
def test_unwritable_bound_fails(value):
    with pytest.raises(BudgetError):
        budget.written_bound(value, "max")


def test_drain_capacitance_and_early_voltage_against_the_operating_point(tmp_path):
    # The budget adds the extracted wiring, 102 fF on outp and 40 fF on outn,
    # to the devices' capacitance that this AC run reads
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = f"""* vtc_ramp outp and outn capacitance at tt
.lib {library} tt
.include {budget.SCHEMATIC}
Vdd VDD 0 3.3
Ib VDD ibias 10u
Vp bp 0 1.1
Vn bn 0 1.9
Vb ibout 0 1.8
Vstart start 0 3.3
Vdump dump 0 1.65
X1 VDD 0 ibias bp bn ibout start dump vtc_ramp
Iap 0 x1.outp dc 0 ac 1
Ian 0 x1.outn dc 0 ac 1
.control
op
let p_early = @m.x1.xmps1.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.x1.xmps1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let n_early = @m.x1.xmns1.msky130_fd_pr__nfet_g5v0d10v5[id]/@m.x1.xmns1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print p_early n_early
ac lin 1 10meg 10meg
let p_drain_ff = 1e15*imag(1/v(x1.outp))/(2*pi*10e6)
let n_drain_ff = 1e15*imag(1/v(x1.outn))/(2*pi*10e6)
print p_drain_ff n_drain_ff
.endc
.end
"""
    _, figures = run_deck(tmp_path, "deck.sp", deck)
    design = Design()
    assert abs(figures["p_early"]) == pytest.approx(design.early_voltage["p"], rel=0.01)
    assert abs(figures["n_early"]) == pytest.approx(design.early_voltage["n"], rel=0.01)
    assert figures["p_drain_ff"] + 102 == pytest.approx(design.drain_capacitance["p"] / 1e-15, rel=0.01)
    assert figures["n_drain_ff"] + 40 == pytest.approx(design.drain_capacitance["n"] / 1e-15, rel=0.01)
