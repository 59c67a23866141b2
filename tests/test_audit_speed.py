import importlib.util
import re

import pytest

from support import ROOT, require_file


def speed_script():
    spec = importlib.util.spec_from_file_location("audit_speed", require_file(ROOT / "scripts" / "audit_speed.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_profile_gives_every_part(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    script = speed_script()
    script.profile("templates/subcell.toml", str(tmp_path / "out"))
    lines = [line for line in capsys.readouterr().out.splitlines() if re.match(r".+ +\d+\.\d s$", line)]
    assert [line[:26].strip() for line in lines] == [label for label, _, _ in script.PROFILED]
    seconds = {line[:26].strip(): float(line[26:-2]) for line in lines}
    assert seconds["whole survey"] >= max(value for label, value in seconds.items() if label != "whole survey")


def test_profile_fails_on_a_function_it_cannot_find(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    script = speed_script()
    monkeypatch.setattr(script, "PROFILED", script.PROFILED + (("nothing", "nofile.py", "run"),))
    with pytest.raises(SystemExit, match="nofile.py run found 0 times"):
        script.profile("templates/subcell.toml", str(tmp_path / "out"))


def test_profile_fails_on_a_survey_that_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="exited 2"):
        speed_script().profile(str(tmp_path / "missing.toml"), str(tmp_path / "out"))
