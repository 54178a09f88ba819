# ==============================================================================
# test_benches.py     Bench figures against hand results on ideal cells
# ==============================================================================

import subprocess
import tomllib

import pytest

from conftest import ROOT
import simulate


def ideal(deck, case):
    return simulate.run(str(ROOT / "benches" / deck), "tt",
                        [str(ROOT / "tests/cases" / case)], models=False)


# ------------------------------------------------------------------------------
# Each bench on a cell with a known answer
# ------------------------------------------------------------------------------

def test_loop_two_pole_phase_margin():
    figures = ideal("loop.sp", "ideal_loop.spice")
    assert figures["pm_deg"] == pytest.approx(51.7, abs=0.5)
    assert figures["gbw_mhz"] == pytest.approx(0.786, rel=0.02)


def test_zin_peak_inside_band():
    figures = ideal("zin.sp", "ideal_tank.spice")
    assert figures["rin_dc_ohm"] == pytest.approx(100, rel=1e-3)
    assert figures["rin_max_ohm"] == pytest.approx(2100, rel=1e-2)
    assert figures["vos_mv"] == pytest.approx(0, abs=1e-6)


def test_zin_negative_resistance_keeps_sign():
    figures = ideal("zin.sp", "ideal_tank_negative.spice")
    assert figures["rin_dc_ohm"] == pytest.approx(-100, rel=1e-3)
    assert figures["rin_max_ohm"] == pytest.approx(-1900, rel=1e-2)


def test_zin_real_part_negative_above_band():
    figures = ideal("zin.sp", "ideal_hf_negative.spice")
    assert figures["rin_dc_ohm"] == pytest.approx(1000, rel=1e-3)
    assert figures["rin_re_min_ohm"] == pytest.approx(-1000, rel=1e-2)


def test_zin_real_part_minimum_at_dc():
    assert ideal("zin.sp", "ideal_tank_negative.spice")["rin_re_min_ohm"] == pytest.approx(-100, rel=1e-3)


def test_zin_peak_at_lowest_frequency():
    figures = ideal("zin.sp", "ideal_rc.spice")
    assert figures["rin_max_ohm"] == pytest.approx(3000, rel=1e-3)


def test_ai_hand_gain():
    assert ideal("ai.sp", "ideal_tank.spice")["ai_db"] == pytest.approx(40, abs=0.01)


def test_cmrr_both_orders():
    assert ideal("cmrr.sp", "ideal_gm.spice")["cmrr_db"] == pytest.approx(80, abs=0.01)
    assert ideal("cmrr.sp", "ideal_gm_swapped.spice")["cmrr_db"] == pytest.approx(-80, abs=0.01)


def test_pattern_shifts_by_hand():
    figures = ideal("pattern.sp", "ideal_pattern.spice")
    assert figures["rin_before_ohm"] == pytest.approx(700, rel=0.01)
    assert figures["rin_after_ohm"] == pytest.approx(1300, rel=0.01)
    assert figures["rin_shift_ohm"] == pytest.approx(600, rel=0.02)
    assert figures["vos_shift_mv"] == pytest.approx(0.6, rel=0.02)
    assert figures["wp_shift_mv"] == pytest.approx(60, rel=0.02)
    assert figures["wn_shift_mv"] == pytest.approx(120, rel=0.02)


@pytest.mark.parametrize("case", ["ideal_ringing_vr.spice", "ideal_ringing_in.spice"])
def test_startup_takes_larger_swing(case):
    assert ideal("startup.sp", case)["ripple_mv"] == pytest.approx(20, rel=0.01)


def test_startup_quiet_cell():
    figures = ideal("startup.sp", "ideal_tank.spice")
    assert figures["ripple_mv"] == pytest.approx(0, abs=1e-3)
    # never outside its band: settled after the first 10 ns
    assert figures["settle_us"] < 0.1


def test_startup_settled_offset_and_drift():
    figures = ideal("startup.sp", "ideal_settling.spice")
    assert figures["settled_offset_mv"] == pytest.approx(3, rel=1e-3)
    assert figures["well_drift_mv"] == pytest.approx(4, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(0, abs=1e-3)
    # wp rises linearly by 4 mV from 120 to 150 us: 2 mV from its end at 135 us
    assert figures["settle_us"] == pytest.approx(135, rel=1e-3)


def test_op_quiescent_current_and_return_node():
    figures = ideal("op.sp", "ideal_tank.spice")
    assert figures["iq_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["vr_rout_dc_ohm"] == pytest.approx(1, rel=1e-3)


def test_op_well_biases_by_side():
    figures = ideal("op.sp", "ideal_tank.spice")
    assert figures["wp_fb_v"] == pytest.approx(0.1, rel=1e-6)
    assert figures["wn_fb_v"] == pytest.approx(0.2, rel=1e-6)


def test_op_servo_drive_sign():
    assert ideal("op.sp", "ideal_tank.spice")["servo_drive_v"] == pytest.approx(0.05, abs=1e-4)


# ------------------------------------------------------------------------------
# The runner refuses what it cannot judge
# ------------------------------------------------------------------------------

def test_missing_deck_fails():
    with pytest.raises(simulate.SimulationError, match="missing file"):
        simulate.run(str(ROOT / "benches/none.sp"), "tt", [])


def test_missing_netlist_fails():
    with pytest.raises(simulate.SimulationError, match="missing file"):
        simulate.run(str(ROOT / "benches/zin.sp"), "tt", [str(ROOT / "design/coa/none.spice")])


def test_unknown_corner_fails():
    with pytest.raises(simulate.SimulationError, match="unknown corner"):
        simulate.run(str(ROOT / "benches/zin.sp"), "nokit", [])


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nxdut in out nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run(str(deck), "tt", [], models=False)


def test_deck_without_figures_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text("* silent\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(simulate.SimulationError, match="0 figures"):
        simulate.run(str(deck), "tt", [], models=False)


# ------------------------------------------------------------------------------
# CI step timing (finding F10)
# ------------------------------------------------------------------------------

def test_ci_step_prints_time():
    result = subprocess.run(["bash", "-c", "source .ci/steps.sh; step probe true"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "=== step probe took" in result.stdout


def test_ci_step_passes_failure_on():
    result = subprocess.run(["bash", "-c", "source .ci/steps.sh; step probe false"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "exit 1" in result.stdout


# ------------------------------------------------------------------------------
# Model corners as the sign-off assembles them
# ------------------------------------------------------------------------------

def test_models_follow_res_and_cap_corner():
    lines = "\n".join(simulate.model_lines(simulate.corners()["ss_cold"]))
    assert "parameters_fet_ss.spice" in lines
    assert "parameters_res_high.spice" in lines and "parameters_cap_high.spice" in lines
    assert "rescap/res_high__cap_high__lin.spice" in lines
    assert ".param MC_MM_SWITCH=0" in lines


def test_models_typical_without_res_corner():
    lines = "\n".join(simulate.model_lines(simulate.corners()["sf_cold"], mismatch=True))
    assert "parameters_fet_sf.spice" in lines
    assert "parameters_res_nom.spice" in lines
    assert "rescap/res_typical__cap_typical.spice" in lines
    assert ".param MC_MM_SWITCH=1" in lines


# ------------------------------------------------------------------------------
# Simulator settings as the sign-off sets them
# ------------------------------------------------------------------------------

def test_settings_follow_the_signoff_configuration():
    init, options = simulate.spice_settings()
    assert init[0] == "set ngbehavior=hsa"
    assert "set num_threads=1" in init
    assert options.split() == ["noopiter", "rshunt=1e12"]
    deck = simulate.assemble(ROOT / "benches/zin.sp", simulate.corners()["tt"], [], seed=3)
    assert ".option noopiter rshunt=1e12" in deck and ".option seed=3" in deck


def test_settings_from_another_configuration(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[spice]\ninit = ["set num_threads=2"]\n')
    assert simulate.spice_settings(config) == (["set ngbehavior=hsa", "set num_threads=2"], "")


def test_settings_put_in_the_default_of_a_variable(tmp_path):
    config = tmp_path / "vars.toml"
    config.write_text('[vars]\nsolver = "klu"\nsteps = 5\n'
                      '[spice]\ninit = ["set num_threads=${steps}"]\n'
                      'options = "noopiter $solver"\n')
    assert simulate.spice_settings(config) == (["set ngbehavior=hsa", "set num_threads=5"],
                                               "noopiter klu")


def test_settings_drop_an_empty_variable(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('[vars]\nsolver = ""\n[spice]\noptions = "noopiter $solver rshunt=1e12"\n')
    assert simulate.spice_settings(config)[1] == "noopiter rshunt=1e12"


def test_settings_unknown_variable_fails(tmp_path):
    config = tmp_path / "unknown.toml"
    config.write_text('[vars]\nsolver = ""\n[spice]\noptions = "noopiter $solvr"\n')
    with pytest.raises(ValueError, match="solvr"):
        simulate.spice_settings(config)


def test_settings_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate.spice_settings(tmp_path / "missing.toml")


def test_settings_garbled_configuration_fails(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[spice\ninit = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        simulate.spice_settings(config)
