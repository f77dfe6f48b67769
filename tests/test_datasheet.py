import pytest

from suitag import datasheet, figures
from suitag.measure import MeasureError
from suitag.results import ResultsError

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = {
    "rail at 3 V": {"name": "rail_low", "figure": "chain.rail_min_v"},
    "reset level": {"name": "por_release", "figure": "por.release_v"},
    "model rate": {"name": "model_ber", "figure": "model.ber"},
}
SCHEMATIC = ".subckt ask_demod A B\nXc1 A B cap_cmim w=1u l=1u\n.ends\n"
EXTRACTED = ".subckt ask_demod A B\nX0 A B cap_cmim w=1u l=1u\nC0 A B 1f\n.ends\n"


def spec(tmp_path, chain=EXTRACTED):
    for bench, netlist in (("chain", chain), ("por", ".subckt por A\n.ends\n")):
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(netlist)
    table = tmp_path / "table.md"
    table.write_text(HEAD + "| rail at 3 V | at least 1.05 | 1.15 | V | slow_cold vt=3.0 | 1.15 | 1.2 | met on the schematic |\n"
                     "| reset level | at least 0.8 | 0.79 | V | tt ramp=1e-05 | 0.79 | 0.9 | missed on the schematic |\n"
                     "| model rate | at most 1e-06 |  |  |  |  |  | not measured |\n")
    return table


def test_characteristics_name_each_source_and_verdict(tmp_path):
    lines = datasheet.characteristics(spec(tmp_path), ROWS, tmp_path)
    assert lines[2] == "| rail_low | rail at 3 V | at least 1.05 | 1.15 | V | slow_cold vt=3.0 | schematic, demodulator extracted | met |"
    assert lines[3].endswith("| tt ramp=1e-05 | schematic | missed |")
    assert lines[4].endswith("| model | not measured |")


def test_schematic_demodulator_is_not_called_extracted(tmp_path):
    lines = datasheet.characteristics(spec(tmp_path, SCHEMATIC), ROWS, tmp_path)
    assert "| schematic | met |" in lines[2]


def test_unknown_row_or_garbled_table_fails(tmp_path):
    table = spec(tmp_path)
    with pytest.raises(ResultsError):
        datasheet.characteristics(table, {key: ROWS[key] for key in ("rail at 3 V", "model rate")}, tmp_path)
    table.write_text(HEAD + "| rail at 3 V | at least 1.05 | 1.15 |\n")
    with pytest.raises(ResultsError):
        datasheet.characteristics(table, ROWS, tmp_path)


def test_missing_run_folder_fails(tmp_path):
    table = spec(tmp_path)
    (tmp_path / "chain" / "tt" / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        datasheet.characteristics(table, ROWS, tmp_path)


def test_splice_needs_its_markers():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.splice(text, ["new"]) == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(ResultsError):
        datasheet.splice("head\n", ["new"])


def chain_folder(tmp_path, name="fast_hot_mi_0.08_vt_4.4", post="bit_errors = 0\nedge_delay_us = 0.93\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.sp").write_text("* run at ff, 1.2 V, 85 C\n.param vt=4.4\n.param mi=0.08\n")
    (folder / "run.log").write_text("coil_peak_v         =  3.503485e+00 at=  8.78e-05\n")
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_chain_point_reads_corner_field_delay_and_peak(tmp_path):
    assert figures.chain_point(chain_folder(tmp_path)) == ("fast_hot", 4.4, 0.08, 0.93, 3.503485, 162)


def test_chain_point_takes_the_last_parameter_line_and_a_corner_before_a_pattern(tmp_path):
    folder = chain_folder(tmp_path, name="slow_cold_pattern_70_vt_4.45")
    (folder / "run.sp").write_text(".param vt=4.45\n.param mi=0.1\n.param pattern=70\n.param pattern=162\n"
                                   ".param vt=4.45\n.param mi=0.1\n.param pattern=70\n")
    assert figures.chain_point(folder) == ("slow_cold", 4.45, 0.1, 0.93, 3.503485, 70)
    (folder / "run.sp").write_text(".param vt=4.45\n.param mi=0.1\n.param pattern=70\n.param pattern=162\n")
    assert figures.chain_point(folder)[5] == 162


def test_chain_point_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.chain_point(chain_folder(tmp_path, name="nokit_vt_4.4"))


@pytest.mark.parametrize("post", [None, "bit_errors = 0\n", "edge_delay_us = n/a\n"])
def test_chain_point_without_its_figures_fails(tmp_path, post):
    with pytest.raises(MeasureError):
        figures.chain_point(chain_folder(tmp_path, post=post))


def test_model_table_a_column_a_run(tmp_path):
    names = [name for name, _ in datasheet.MODEL_COLUMNS]
    for folder, scale in (("tt_vt_12.0", 2.0), ("tt_vt_3.0", 1.0)):
        (tmp_path / "model" / folder).mkdir(parents=True)
        (tmp_path / "model" / folder / "command.log").write_text("".join(f"{name} = {scale * 1.5}\n" for name in names))
    lines = datasheet.model_table(tmp_path)
    assert lines[0] == "| Figure | tt, 3.0 V | tt, 12.0 V |"
    assert lines[2] == "| dip, VRECT term (mV) | 1.500 | 3.000 |"
    (tmp_path / "model" / "tt_vt_3.0" / "command.log").write_text("ber = 0\n")
    with pytest.raises(MeasureError):
        datasheet.model_table(tmp_path)


def test_model_table_a_run_at_the_corners_parameters(tmp_path):
    names = [name for name, _ in datasheet.MODEL_COLUMNS]
    for folder, scale in (("tt", 1.0), ("tt_vt_3.0", 1.0), ("tt_vt_12.0", 2.0), ("slow_cold_vt_3.0", 3.0)):
        (tmp_path / "model" / folder).mkdir(parents=True)
        (tmp_path / "model" / folder / "command.log").write_text("".join(f"{name} = {scale * 1.5}\n" for name in names))
    # a repeat of the 3 V run is left out
    assert datasheet.model_table(tmp_path)[0] == "| Figure | tt, 3.0 V | tt, 12.0 V | slow_cold, 3.0 V |"
    # a run that printed other figures stays, named by its corner
    (tmp_path / "model" / "tt" / "command.log").write_text("".join(f"{name} = 4.5\n" for name in names))
    lines = datasheet.model_table(tmp_path)
    assert lines[0] == "| Figure | tt | tt, 3.0 V | tt, 12.0 V | slow_cold, 3.0 V |"
    assert lines[2] == "| dip, VRECT term (mV) | 4.500 | 1.500 | 3.000 | 4.500 |"


def test_quiescent_table_against_the_plan(tmp_path):
    folder = tmp_path / "quiescent_blocks" / "tt_vt_3.0"
    folder.mkdir(parents=True)
    names = list(datasheet.INSTANCES) + ["total"]
    (folder / "command.log").write_text("".join(f"{name}_ua = {index + 0.5}\n" for index, name in enumerate(names)))
    lines = datasheet.quiescent_table(tmp_path)
    assert lines[2] == "| reference | 2 | 0.50 |"
    assert lines[-1] == f"| total | {sum(datasheet.PLAN_SHARES.values())} | {len(names) - 0.5:.2f} |"
    (folder / "command.log").write_text("ref_ua = 1\n")
    with pytest.raises(MeasureError):
        datasheet.quiescent_table(tmp_path)
