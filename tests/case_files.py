import os

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_text(name):
    """A test input without its leading comment lines, which the tools never write."""
    with open(os.path.join(CASES, name)) as handle:
        lines = handle.read().splitlines(keepends=True)
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    return "".join(lines)
