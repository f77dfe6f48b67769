import pytest

from suitag import results

TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| gain | at least 50 | 61 | dB | tt | 61 | 64 | met |\n"


def readme(body="old figures"):
    return f"# chip\n\nintro\n\n{results.BEGIN}\n{body}\n{results.END}\n\n## Use\n"


def test_tables_replace_the_old_block(tmp_path):
    (tmp_path / "a.md").write_text(TABLE)
    (tmp_path / "b.md").write_text(TABLE.replace("gain", "area"))
    text = results.splice(readme(), "the CI run of abc", [("top", tmp_path / "a.md"), ("core", tmp_path / "b.md")])
    assert "old figures" not in text
    assert text.index("`signoff/top.toml`") < text.index("| gain |") < text.index("`signoff/core.toml`") < text.index("| area |")
    assert "the CI run of abc" in text
    assert text.startswith("# chip\n\nintro\n\n") and text.endswith("\n\n## Use\n")


def test_second_splice_keeps_one_block(tmp_path):
    (tmp_path / "a.md").write_text(TABLE)
    once = results.splice(readme(), "run 1", [("top", tmp_path / "a.md")])
    twice = results.splice(once, "run 2", [("top", tmp_path / "a.md")])
    assert twice.count("| gain |") == 1 and "run 1" not in twice


@pytest.mark.parametrize("text", ["# chip\n", readme().replace(results.END, ""), readme() + results.BEGIN,
                                  f"{results.END}\n{results.BEGIN}\n"], ids=["none", "no end", "two begins", "reversed"])
def test_markers_must_be_there_once_and_in_order(tmp_path, text):
    (tmp_path / "a.md").write_text(TABLE)
    with pytest.raises(results.ResultsError):
        results.splice(text, "run", [("top", tmp_path / "a.md")])


def test_missing_or_garbled_table_fails(tmp_path):
    (tmp_path / "bad.md").write_text("figures: none\n")
    with pytest.raises(results.ResultsError):
        results.splice(readme(), "run", [("top", tmp_path / "absent.md")])
    with pytest.raises(results.ResultsError):
        results.splice(readme(), "run", [("top", tmp_path / "bad.md")])


def test_command_leaves_the_readme_alone_on_error(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(readme())
    assert results.main([str(path), "run", f"top={tmp_path / 'absent.md'}"]) != 0
    assert path.read_text() == readme()
    assert results.main([str(path), "run", "no-equals-sign"]) != 0
