import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice first on PATH that prints the text it was given and exits with the given code."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\ncat "$FAKE_NGSPICE_OUT"\nexit "${FAKE_NGSPICE_EXIT:-0}"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    output = tmp_path / "ngspice.out"
    monkeypatch.setenv("FAKE_NGSPICE_OUT", str(output))

    def answer(text, code=0):
        output.write_text(text)
        monkeypatch.setenv("FAKE_NGSPICE_EXIT", str(code))

    return answer
