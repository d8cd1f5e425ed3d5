"""The README's results section is copied from a run's report and table, or not at all."""

import pytest

from tools import results

TABLE = "| Row | Limit |\n|---|---|\n| eye | at least 40 |\n"


def test_section_carries_verdict_and_rows_of_each_run():
    text = results.section([({"verdict": "OPEN"}, TABLE, "signoff/lane.toml"),
                            ({"verdict": "PASS"}, TABLE.replace("eye", "dac"), "signoff/summer.toml")], "abc1234")
    assert "`signoff run signoff/lane.toml`: SIGNOFF OPEN." in text and "abc1234" in text
    assert "`signoff run signoff/summer.toml`: SIGNOFF PASS." in text
    assert text.index("| eye | at least 40 |") < text.index("| dac | at least 40 |")
    assert text.startswith(results.BEGIN) and text.endswith(results.END)


def test_garbled_report_or_table_is_refused():
    with pytest.raises(ValueError):
        results.section([({}, TABLE, "signoff/lane.toml")], "abc1234")
    with pytest.raises(ValueError):
        results.section([({"verdict": "PASS"}, "no table here", "signoff/lane.toml")], "abc1234")
    with pytest.raises(ValueError):
        results.section([], "abc1234")


def test_replace_needs_both_markers():
    readme = f"intro\n{results.BEGIN}\nold\n{results.END}\nrest\n"
    assert "new" in results.replace(readme, f"{results.BEGIN}\nnew\n{results.END}")
    with pytest.raises(ValueError):
        results.replace("no markers", "x")
