from balf import post


def never(wave):
    raise AssertionError("analyse must not run")


def test_no_path_and_no_run_folder_is_a_usage_error(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main("bench", "bench.txt", ["clk"], never, str, []) == 2
    assert "bench.txt" in capsys.readouterr().err


def test_two_paths_are_a_usage_error(tmp_path):
    assert post.main("bench", "bench.txt", ["clk"], never, str, ["a.txt", "b.txt"]) == 2


def test_missing_file_fails_with_its_name(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main("bench", "bench.txt", ["clk"], never, str, []) == 1
    assert "bench: " in capsys.readouterr().err
