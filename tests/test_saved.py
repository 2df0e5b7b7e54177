from types import SimpleNamespace

import pytest

from kazprim.study import saved


def test_produce_runs_the_study_in_a_fresh_folder_and_saves_it(tmp_path):
    folder = tmp_path / "runs"
    folder.mkdir()
    (folder / "old").write_text("left from an earlier run\n")
    found = {}

    def study(runner, log):
        found["folder"] = sorted(path.name for path in runner.folder.parent.glob("runs/*"))
        found["workers"] = runner.workers
        return {"figure": 1}

    options = SimpleNamespace(render=False, workers=3, run=str(tmp_path / "run.json"))
    saved.produce(options, folder, study, saved.save)
    assert found == {"folder": [], "workers": 3}
    assert saved.load(tmp_path / "run.json", ("figure",), ValueError) == {"figure": 1}


def test_produce_only_renders_without_running(tmp_path):
    options = SimpleNamespace(render=True, workers=1, run=str(tmp_path / "run.json"))
    saved.produce(options, tmp_path / "runs", lambda runner, log: pytest.fail("the study ran"), saved.save)
    assert not (tmp_path / "run.json").exists()


@pytest.mark.parametrize("arguments", [["report.md", "--workers", "0"], []])
def test_bad_command_line_fails(arguments):
    with pytest.raises(SystemExit):
        saved.options("study", "run.json", 2, arguments)
