import pytest

from doc import datasheet


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_fields_take_rows_and_rows_at_a_corner(tmp_path):
    values = datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                         "tacc,tt,1.5,ns,schematic\ntacc,ss,3.25,ns,schematic\n"
                                         "rsnm_mean_ss,\"ss vdd=1.0, mean of 200 samples\",190,mV,c\n"))
    text = datasheet.fill("{{ tacc__ss :.2f }} {{ tacc__tt - 0.5 :.1f }} {{ rsnm_mean_ss }} {{ run }}",
                          values, "run X")
    assert text == "3.25 1.0 190.0 run X"


def test_the_mean_less_four_sigma_is_not_swapped(tmp_path):
    values = datasheet.read_values(write(tmp_path, "row,where,value\nm,tt,150,\ns,tt,10,\n"))
    assert datasheet.fill("{{ m - 4 * s :.0f }}", values, "") == "110"


def test_a_missing_row_fails(tmp_path):
    values = datasheet.read_values(write(tmp_path, "row,where,value\ntacc,tt,1.5\n"))
    with pytest.raises(datasheet.DatasheetError, match="tacc__ss"):
        datasheet.fill("{{ tacc__ss }}", values, "")


def test_a_file_that_is_not_a_values_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "corner;value\ntt;1\n"))


def test_the_readme_section_between_its_markers_is_filled(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "readme_results.in.md").write_text("access {{ tacc__ss :.1f }} ns, {{ run }}\n")
    readme = "# top\n\n" + datasheet.README_BEGIN + "old\n" + datasheet.README_END + "\n## next\n"
    values = datasheet.read_values(write(tmp_path, "row,where,value\ntacc,tt,1.5\ntacc,ss,3.25\n"))
    made = datasheet.render_readme(readme, values, "run X")
    assert made == "# top\n\n" + datasheet.README_BEGIN + "access 3.2 ns, run X\n" + datasheet.README_END + "\n## next\n"
    assert datasheet.render_readme(made, values, "run X") == made


def test_a_readme_without_its_markers_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.render_readme("# top\n" + datasheet.README_END + "\n", {}, "")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.render_readme(datasheet.README_END + datasheet.README_BEGIN, {}, "")


def test_the_drawn_blocks_values_take_their_names(tmp_path):
    main = write(tmp_path, "row,where,value\nstandby,ff,0.9\n")
    block = tmp_path / "array.csv"
    block.write_text("row,where,value\narray_area,tt,4196\n")
    values = datasheet.read_run(main, {"array16": block})
    assert values["array16_array_area"] == 4196 and values["standby"] == 0.9
    with pytest.raises(datasheet.DatasheetError, match="bitcell"):
        datasheet.read_run(main, {"bitcell": tmp_path / "missing.csv"})
