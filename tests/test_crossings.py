"""The crossings record keeps every part's section when one of them is written again."""

from redramp import crossings


def document(*sections):
    return "\n\n".join([crossings.INTRO.rstrip("\n"), *sections]) + "\n"


def test_one_section_is_replaced_and_the_others_kept(tmp_path):
    two = "## Figures at the crossings\n\ntwo"
    supply = "## Array currents against the supply\n\nsweep"
    path = tmp_path / "crossings.md"
    path.write_text(document(two, supply))

    crossings.write_doc(path, "## Figures at the crossings, 4 MHz part", "## Figures at the crossings, 4 MHz part\n\nfour")
    assert path.read_text() == document(two, "## Figures at the crossings, 4 MHz part\n\nfour", supply)

    crossings.write_doc(path, "## Figures at the crossings", "## Figures at the crossings\n\nagain")
    assert path.read_text() == document("## Figures at the crossings\n\nagain",
                                        "## Figures at the crossings, 4 MHz part\n\nfour", supply)


def test_missing_sections_are_empty():
    found = crossings.sections(document("## Array currents against the supply\n\nsweep"))
    assert found["## Figures at the crossings"] == ""
    assert found["## Array currents against the supply"] == "## Array currents against the supply\n\nsweep"


def test_each_part_names_its_own_configuration_and_core():
    for name, part in crossings.PARTS.items():
        suffix = "" if name == "2m" else f"_{name}"
        assert part.config == f"signoff/redramp{suffix}.toml"
        assert part.core == f"redramp_core{suffix}"


def test_supply_section_names_the_2m_core():
    figures = {"i_charge_ua": 10.0, "i_discharge_ua": 10.0}
    found = {value: figures for value in crossings.SUPPLY_VOLTAGES}
    text = crossings.supply_section(found, ["signoff", "sim"], "python3 -m redramp.crossings --supply",
                                    "Schematic of x")
    assert text.startswith(crossings.SUPPLY_HEADING + "\n")
    assert "redramp_core is simulated" in text
