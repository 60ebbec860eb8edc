"""The yield record compares its model draws with the 2 MHz part's whole-circuit samples alone."""

import pytest

from redramp import trim_yield
from redramp.mismatch import RecordError

HEAD = "| sample | seed | best code | error % | smallest step % | largest step % | smallest swing V | largest swing V |"


def section(heading, rows):
    lines = [heading, "", HEAD, "|---|---|---|---|---|---|---|---|"]
    lines += [f"| sample {n} | {n} | {code} | {error} | 2.9 | 3.7 | 0.63 | 0.64 |" for n, code, error in rows]
    return "\n".join(lines)


def test_only_the_2_mhz_section_is_read(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text("\n\n".join(["# Mismatch", section("## Trim over mismatch", [(1, 3, 0.5), (2, 4, 1.5)]),
                                 section("## Trim over mismatch, 1 MHz part", [(1, 3, 2.5), (2, 3, 2.0)]),
                                 section("## Trim over mismatch, 4 MHz part", [(1, 4, 0.1)])]) + "\n")
    samples = trim_yield.read_record(path)
    assert [sample["err_pct"] for sample in samples] == [0.5, 1.5]
    assert [sample["best_code"] for sample in samples] == [3, 4]


def test_a_record_without_the_2_mhz_section_fails(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text("# Mismatch\n\n" + section("## Trim over mismatch, 1 MHz part", [(1, 3, 2.5), (2, 3, 2.0)]) + "\n")
    with pytest.raises(RecordError, match="0 samples"):
        trim_yield.read_record(path)
