import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
MUTATIONS = ROOT / "tests" / "mutations"

CAUGHT_BY = {
    "tree_cycle": ["tests/test_generate.py::test_channel_tree"],
    "hash_order": ["tests/test_generate.py::test_placement_model_is_the_same_under_any_hash_seed"],
    "split_column_cut": ["tests/test_generate.py::test_column_with_two_gate_nets_is_cut_into_two_poly_pieces"],
    "diffusion_sharing": ["tests/test_generate.py::test_placement_refuses_neighbours_that_do_not_share_a_net"],
    "route_adjacency": ["tests/test_generate.py::test_routing_refuses_another_net_on_the_next_node",
                        "tests/test_generate.py::test_channel_refuses_another_net_on_the_next_node"],
    "head_rule": ["tests/test_generate.py::test_routing_refuses_gate_heads_side_by_side_on_one_track"],
    "stack_series": ["tests/test_generate.py::test_stack_internal_node_is_joined"],
    "link_spacing": ["tests/test_generate.py::test_joined_gate_keeps_gat_b_from_the_other_net_of_a_split_column",
                     "tests/test_generate.py::test_two_finger_gate_is_joined_in_poly_outside_the_diffusion"],
    "contact_cap_m1c1": ["tests/test_generate.py::test_contacts_have_metal_end_caps"],
    "lef_pin_metal2": ["tests/test_lef.py::test_good_cell"],
    "supplies_swapped": ["tests/test_lef.py::test_supplies_are_power_and_ground_on_the_rails"],
    "netlist_m_ng": ["tests/test_netlist.py::test_bad_nmos_is_refused[m2]",
                     "tests/test_netlist.py::test_bad_nmos_is_refused[ng2]"],
    "netlist_w_l": ["tests/test_netlist.py::test_bad_nmos_is_refused[missing_w]",
                    "tests/test_netlist.py::test_bad_nmos_is_refused[missing_l]"],
    # one-line edits that a random draw of thirty (seed 20261223) found uncaught
    "landing_count_net": ["tests/test_generate.py::test_each_port_needs_two_landing_sites_of_its_own"],
    "wire_end_pieces": ["tests/test_generate.py::test_wire_may_not_end_on_a_node_with_two_pieces"],
    "wire_end_landing": ["tests/test_generate.py::test_wire_may_not_end_on_a_node_with_two_pieces"],
    "tier_weight": ["tests/test_solve.py::test_each_tier_outweighs_the_whole_range_below_it",
                    "tests/test_solve.py::test_upper_tier_wins_over_all_of_the_lower"],
    "cut_column_head": ["tests/test_generate.py::test_channel_keeps_the_n_gate_contact_of_a_cut_column_on_the_low_track"],
    "gat_d_one_band": ["tests/test_rules.py::test_gate_heads_against_one_band_at_and_past_gat_d"],
    "landing_clear_sign": ["tests/test_rules.py::test_landing_site_clearance_at_and_one_step_inside_m1_b"],
    "landing_clear_edge": ["tests/test_rules.py::test_landing_site_clearance_at_and_one_step_inside_m1_b"],
    "z3_offset_bound": ["tests/test_solve.py::test_integer_above_zero_keeps_its_upper_bound"],
    # the characteriser's measurements and views
    "slew_thresholds": ["tests/test_characterise.py::test_slew_of_both_edges"],
    "crossing_share": ["tests/test_characterise.py::test_crossing_interpolates_within_a_step"],
    "turn_off_share": ["tests/test_characterise.py::test_turn_off"],
    "lookup_axes": ["tests/test_liberty.py::test_lookup"],
    "verilog_turn_off": ["tests/test_liberty.py::test_verilog_three_state"],
    "narrow_gate_reach": ["tests/test_symmetry.py::test_gate_contact_on_the_free_track_beside_a_wide_p_finger_is_refused"],
    "order_rule": ["tests/test_symmetry.py::test_two_identical_stacks_keep_one_order_and_the_exchange_is_refused",
                   "tests/test_symmetry.py::test_two_mux_branches_keep_one_order_and_the_exchange_with_their_pins_is_refused"],
    # one-line edits that a random draw of thirty (seed 20261224) found uncaught
    "rail_clearance_third": ["tests/test_rules.py::test_track_contact_keeps_m1_b_from_each_rail_at_and_one_step_past"],
    "model_index_bound": ["tests/test_edits_layout.py::test_variable_numbered_like_the_last_or_one_past_it_is_not_in_the_model"],
    "free_track_head": ["tests/test_edits_layout.py::test_track_above_the_top_of_the_p_band_is_not_free"],
    "narrow_limit_head": ["tests/test_edits_layout.py::test_p_finger_is_narrow_up_to_head_clearance_below_the_free_track"],
    "compare_disable_arc": ["tests/test_second.py::test_compare_simulates_every_arc_but_the_disable_arc"],
    "kit_group_pin": ["tests/test_second.py::test_kit_group_is_the_one_of_the_arcs_own_pin"],
    "kit_area_height": ["tests/test_benchmark.py::test_kit_area_is_width_by_height_of_each_macro"],
    "plot_miss_column": ["tests/test_benchmark.py::test_plot_draws_a_miss_open_and_a_generated_cell_filled"],
    "liberty_arc_cell": ["tests/test_characterise.py::test_liberty_pin_holds_the_arcs_of_its_own_cell_only"],
    # the sequential cells' constraints and arcs
    "pulse_short_width": ["tests/test_sequential.py::test_pulse_widths"],
    "release_step_sign": ["tests/test_sequential.py::test_disturbed_sweeps"],
    "clear_arc_start": ["tests/test_sequential.py::test_a_clear_arc_starts_with_its_pin_low"],
    "z3_true_bound": ["tests/test_edits_layout.py::test_boolean_sum_bounded_at_or_under_its_least_value_holds_for_any_answer"],
    "stub_width": ["tests/test_edits_layout.py::test_rail_stubs_join_each_supply_contact_to_its_rail"],
    "settle_rail": ["tests/test_characterise.py::test_arc_tables_time_each_output_edge_of_either_sense"],
    "unate_sense": ["tests/test_characterise.py::test_arc_tables_time_each_output_edge_of_either_sense"],
    # an edit that a random draw (seed 20261225) left uncaught
    "allowance_spent_exactly": ["tests/test_solve.py::test_z3_stops_when_the_allowance_is_spent_to_exactly_zero"],
    # the fold rule and Metal2 inside cells
    "fold_row_cap": ["tests/test_generate.py::test_fold_pairs_gate_fingers_up_to_the_other_rows_count_and_no_further"],
    "landing_under_metal2": ["tests/test_metal2.py::test_pin_whose_landings_lie_under_its_own_metal2_is_refused"],
    "undecided_uncharged": ["tests/test_solve.py::test_undecided_model_is_charged_what_it_spent"],
    "metal2_space_edge": ["tests/test_metal2.py::test_metal2_of_two_nets_on_one_position_at_and_inside_mn_b"],
    "layer_reader_lazy": ["tests/test_generate.py::test_layer_reader_keeps_the_shapes_after_the_layout_is_gone"],
    # the three-state tables' load index
    "own_load_edge": ["tests/test_tristate_timing.py::test_three_state_tables_are_indexed_by_external_load_plus_own_capacitance_of_their_edge",
                      "tests/test_tristate_timing.py::test_opensta_times_a_three_state_cell_at_its_external_load"],
    # each input edge of a combinational arc has a run from the operating point
    "second_edge_only": ["tests/test_characterise.py::test_a_combinational_point_runs_from_either_level",
                         "tests/test_characterise.py::test_arc_tables_take_the_slower_of_the_edge_from_rest_and_the_second_edge"],
    "energy_any_edge": ["tests/test_characterise.py::test_arc_tables_take_the_slower_of_the_edge_from_rest_and_the_second_edge"],
}


def test_every_patch_is_listed():
    assert sorted(path.stem for path in MUTATIONS.glob("*.patch")) == sorted(CAUGHT_BY)


def run_tests(folder, tests):
    environment = {**os.environ, "PYTHONPATH": str(folder), "PYTHONDONTWRITEBYTECODE": "1"}
    found = subprocess.run([sys.executable, "-c", "import shwind; print(shwind.__file__)"], cwd=folder,
                           env=environment, capture_output=True, text=True, check=True).stdout
    assert Path(found.strip()).is_relative_to(folder)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                          cwd=folder, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("name", sorted(CAUGHT_BY))
def test_mutation_is_caught(tmp_path, name):
    folder = tmp_path / "copy"
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info"))
    patched = subprocess.run(["git", "apply", str(MUTATIONS / f"{name}.patch")], cwd=folder,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # pytest exits 1 when tests ran and failed; 2 and up mean it could not run them.
    result = run_tests(folder, CAUGHT_BY[name])
    assert result.returncode == 1, result.stdout[-2000:]
    assert all(f"FAILED {test}" in result.stdout or f"FAILED {test.split('::')[0]}" in result.stdout
               for test in CAUGHT_BY[name][:1]), result.stdout[-2000:]


def test_listed_tests_pass_without_a_patch(tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info"))
    result = run_tests(folder, sorted({test for tests in CAUGHT_BY.values() for test in tests}))
    assert result.returncode == 0, result.stdout[-2000:]
