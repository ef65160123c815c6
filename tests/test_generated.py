import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_macro_deck_matches_its_generator():
    made = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "macro_pattern.py")],
                          check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", "macro.sp")) as handle:
        assert handle.read() == made
