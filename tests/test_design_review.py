# ============================================================================
# test_design_review.py: the design review table's rows and references
# ============================================================================
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REVIEW = os.path.join(ROOT, "doc", "design_review.rst")
COLUMNS = ["finding", "failing case", "severity", "fix or reason for none", "test or run that covers it"]
FINDINGS = ([f"R{i}" for i in range(1, 13)] + [f"D{i}" for i in range(1, 8)]
            + [f"E{i}" for i in range(1, 8)] + [f"F{i}" for i in range(1, 10)])
SEVERITIES = {"high", "medium", "low"}


def table_rows(text):
    """The list-table's rows as lists of cell texts, the header first."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith(".. list-table::")]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} list-tables, expected one")

    rows = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - "):
            if not rows:
                raise ValueError(f"cell outside a row: {line!r}")
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and line.strip():
            if not rows:
                raise ValueError(f"continuation outside a row: {line!r}")
            rows[-1][-1] += " " + line.strip()
        elif line.strip() and not line.startswith(" "):
            break
        elif line.strip() and not line.startswith("   :"):
            raise ValueError(f"unparsed line in the table: {line!r}")
    if not rows:
        raise ValueError("the table has no rows")
    return rows


def check(text):
    """Raises ValueError unless the table holds every finding once, in order, in full."""
    rows = table_rows(text)
    if rows[0] != COLUMNS:
        raise ValueError(f"header {rows[0]}")

    ids = []
    for row in rows[1:]:
        if len(row) != len(COLUMNS) or not all(row):
            raise ValueError(f"row {row[0]!r} has {len(row)} cells or an empty one")
        if row[2] not in SEVERITIES:
            raise ValueError(f"row {row[0]!r}: severity {row[2]!r}")
        ids.append(row[0].split()[0])
    if ids != FINDINGS:
        raise ValueError(f"findings {ids}")
    return rows


def named_files(rows):
    """Paths of the tree that the test column names."""
    found = []
    for row in rows[1:]:
        found += re.findall(r"``((?:benches|tests|tools|docs|doc|cells|signoff)/[^`]+)``", row[4])
    return found


def read_review():
    with open(REVIEW) as fh:
        return fh.read()


# the committed table
def test_table_holds_every_finding_once():
    rows = check(read_review())
    assert len(rows) == 1 + 35


def test_named_files_exist():
    rows = check(read_review())
    files = named_files(rows)
    assert "tests/test_design_review.py" in files
    assert [f for f in files if not os.path.exists(os.path.join(ROOT, f))] == []


def test_named_make_targets_exist():
    with open(os.path.join(ROOT, "Makefile")) as fh:
        makefile = fh.read()
    targets = set(re.findall(r"``make ([a-z-]+)``", read_review()))
    assert "lin-spot" in targets
    assert [t for t in targets if not re.search(rf"^{t}:", makefile, re.M)] == []


# planted faults in copies
def drop_row(text, finding):
    rows = text.split("\n   * - ")
    return "\n   * - ".join(r for r in rows if not r.startswith(finding + " "))


def test_missing_row_fails():
    with pytest.raises(ValueError, match="findings"):
        check(drop_row(read_review(), "D4"))


def test_rows_out_of_order_fail():
    text = read_review()
    r1 = text.index("   * - R1 ")
    r2 = text.index("   * - R2 ")
    r3 = text.index("   * - R3 ")
    swapped = text[:r1] + text[r2:r3] + text[r1:r2] + text[r3:]
    with pytest.raises(ValueError, match="findings"):
        check(swapped)


def test_unknown_severity_fails():
    text = read_review().replace("     - high\n", "     - severe\n", 1)
    with pytest.raises(ValueError, match="severity"):
        check(text)


def test_short_row_fails():
    text = read_review().replace("     - ``tests/test_design_review.py``\n", "")
    with pytest.raises(ValueError, match="cells"):
        check(text)


def test_garbled_or_missing_table_fails():
    with pytest.raises(ValueError, match="unparsed"):
        check(read_review().replace("   * - F8 ", "  * - F8 "))
    with pytest.raises(ValueError, match="list-tables"):
        check("STIL design review\n==================\n")
    with pytest.raises(ValueError, match="no rows"):
        check(".. list-table::\n   :header-rows: 1\n\nA paragraph after it.\n")


def test_missing_file_named_is_caught():
    text = read_review().replace("``tests/test_lin_spot.py``", "``tests/test_lin_spotted.py``")
    files = named_files(check(text))
    assert [f for f in files if not os.path.exists(os.path.join(ROOT, f))] == ["tests/test_lin_spotted.py"]
