import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_macro_deck_matches_its_generator():
    made = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "macro_pattern.py")],
                          check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", "macro.sp")) as handle:
        assert handle.read() == made


@pytest.mark.parametrize("generator, generated", [("min_period_pattern.py", "min_period.sp"),
                                                  ("idle_pattern.py", "macro_idle.sp")])
def test_short_macro_decks_match_their_generators(generator, generated):
    made = subprocess.run([sys.executable, os.path.join(ROOT, "benches", generator)],
                          check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", generated)) as handle:
        assert handle.read() == made


def test_datasheet_matches_its_template_and_the_run_it_names():
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import datasheet

    with open(os.path.join(ROOT, "doc", "datasheet.md")) as handle:
        text = handle.read()
    run = text.split("the values of ", 1)[1].split(" (tests/cases/datasheet_values.csv)", 1)[0]
    made = datasheet.render(os.path.join(ROOT, "tests", "cases", "datasheet_values.csv"), run)
    assert text == made


def test_readme_results_match_their_template_and_the_datasheet_run():
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import datasheet

    with open(os.path.join(ROOT, "doc", "datasheet.md")) as handle:
        run = handle.read().split("the values of ", 1)[1].split(" (tests/cases/datasheet_values.csv)", 1)[0]
    with open(os.path.join(ROOT, "README.md")) as handle:
        text = handle.read()
    values = datasheet.read_run(os.path.join(ROOT, "tests", "cases", "datasheet_values.csv"))
    assert text == datasheet.render_readme(text, values, run)
