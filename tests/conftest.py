import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice first on PATH that prints the text it was given and exits with the given code."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\ncat "$FAKE_NGSPICE_OUT"\n'
                    '[ -f "$FAKE_NGSPICE_RAW" ] && cp "$FAKE_NGSPICE_RAW" run.raw\n'
                    'exit "${FAKE_NGSPICE_EXIT:-0}"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    output = tmp_path / "ngspice.out"
    monkeypatch.setenv("FAKE_NGSPICE_OUT", str(output))

    def answer(text, code=0, raw=None):
        """Print text and exit with code; with raw, also write it as run.raw in the working folder."""
        output.write_text(text)
        monkeypatch.setenv("FAKE_NGSPICE_EXIT", str(code))
        if raw is not None:
            (tmp_path / "fake.raw").write_text(raw)
            monkeypatch.setenv("FAKE_NGSPICE_RAW", str(tmp_path / "fake.raw"))

    return answer
