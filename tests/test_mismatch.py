"""The mismatch record keeps its opening and every other part's trim section when one part is written again."""

from redramp import mismatch


def test_one_part_is_replaced_and_the_rest_kept(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text("# Mismatch\n\nosc figures\n\n## Trim over mismatch\n\ntwo\n")

    mismatch.write_section(path, "## Trim over mismatch, 4 MHz part", "## Trim over mismatch, 4 MHz part\n\nfour")
    assert path.read_text() == ("# Mismatch\n\nosc figures\n\n## Trim over mismatch\n\ntwo\n\n"
                                "## Trim over mismatch, 4 MHz part\n\nfour\n")

    mismatch.write_section(path, "## Trim over mismatch, 1 MHz part", "## Trim over mismatch, 1 MHz part\n\none")
    mismatch.write_section(path, "## Trim over mismatch", "## Trim over mismatch\n\nagain")
    assert path.read_text() == ("# Mismatch\n\nosc figures\n\n## Trim over mismatch\n\nagain\n\n"
                                "## Trim over mismatch, 1 MHz part\n\none\n\n"
                                "## Trim over mismatch, 4 MHz part\n\nfour\n")


def test_each_part_runs_its_own_configuration():
    command = mismatch.signoff_command(30, "build/mismatch/1m", 3, mismatch.PARTS["1m"])
    assert command[:4] == ["signoff", "sim", "signoff/redramp_1m.toml", "trim"]
    text = mismatch.format_doc({name: 1.0 for name, _, _ in mismatch.COLUMNS},
                               [{name: 1.0 for name, _, _ in mismatch.COLUMNS} | {"seed": seed} for seed in (1, 2)],
                               "python3 -m redramp.mismatch --part 1m", command, "Schematic of x",
                               mismatch.PARTS["1m"])
    assert text.startswith("## Trim over mismatch, 1 MHz part\n")
    assert "nearest 1.00 MHz" in text and "redramp_core_1m is simulated" in text
