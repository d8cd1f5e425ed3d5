"""Known answers of the SDC's clock and code-output budgets at each clk250 period."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Timer commands stood in by procedures that print what the SDC sets.
STUBS = r"""
foreach name {get_ports get_clocks all_inputs all_outputs all_clocks} {
  proc $name {args} { return [lindex $args end] }
}
foreach name {set_clock_uncertainty set_timing_derate set_driving_cell set_load set_input_delay
              set_max_delay set_false_path set_multicycle_path set_propagated_clock} {
  proc $name {args} {}
}
proc create_clock {args} { puts "clock [lindex $args 3]" }
proc create_generated_clock {args} {}
proc set_output_delay {args} {
  lassign $args - clock side value ports
  if {$ports in {{code_a[*]} {code_b[*]} cal}} { puts "$ports $side [format %.4f $value]" }
}
"""


def constraints(period=None):
    setting = "" if period is None else f"set ::clk250_period {period}\n"
    script = STUBS + f"set ::clock_tree_built 1\n{setting}source {ROOT / 'flow' / 'rx_digital.sdc'}\n"
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        found[tuple(words[:-1])] = float(words[-1])
    return found


def test_the_nominal_period_keeps_the_4_ns_budgets():
    assert constraints() == constraints(4.0) == constraints(4) == {
        ("clock",): 4.0,
        ("code_a[*]", "-max"): 1.7, ("code_a[*]", "-min"): 0.3,
        ("code_b[*]", "-max"): 1.3, ("code_b[*]", "-min"): -0.2,
        ("cal", "-max"): 1.7, ("cal", "-min"): -0.2,
    }


@pytest.mark.parametrize("period, code_a_max, code_a_min, code_b_max", [
    (3.2, 1.4, 0.2, 1.08),
    (2.5, 1.1375, 0.1125, 0.8875),
])
def test_the_ld_window_scales_with_the_period(period, code_a_max, code_a_min, code_b_max):
    found = constraints(period)
    assert found[("clock",)] == period
    assert found[("code_a[*]", "-max")] == pytest.approx(code_a_max, abs=1e-4)
    assert found[("code_a[*]", "-min")] == pytest.approx(code_a_min, abs=1e-4)
    assert found[("code_b[*]", "-max")] == pytest.approx(code_b_max, abs=1e-4)
    assert found[("code_b[*]", "-min")] == pytest.approx(-0.2, abs=1e-4)
    assert found[("cal", "-max")] == found[("code_a[*]", "-max")]
    assert found[("cal", "-min")] == found[("code_b[*]", "-min")]
