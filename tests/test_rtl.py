"""Logic RTL: Icarus, Yosys and the reset test"""

import os
import pathlib
import shutil
import subprocess

import pytest

from tb import reset

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def test_sources_present():
    names = {pathlib.Path(path).name for path in SOURCES}
    print(f"{len(names)} RTL files")
    assert "devis_logic.sv" in names and len(names) >= 10


def test_icarus_compiles(tmp_path):
    assert shutil.which("iverilog"), "iverilog not found"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "logic.vvp"), *SOURCES],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


def test_yosys_synthesises(tmp_path):
    assert shutil.which("yosys"), "yosys not found"

    # abc hangs with a long TMPDIR or no TERM
    short = pathlib.Path("/tmp") / f"y{os.getpid()}"
    short.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(short), TERM=os.environ.get("TERM", "xterm"))
    script = f"read_slang {' '.join(SOURCES)} --top devis_logic; synth -top devis_logic; stat"
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                                capture_output=True, text=True, timeout=600, env=environment)
    finally:
        shutil.rmtree(short, ignore_errors=True)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    print(result.stderr[-2000:])
    assert result.returncode == 0
    assert "=== devis_logic ===" in log and "$_DFF" in log


def test_reset_leaves_no_unknown_output():
    assert reset.reset_unknown_bits() == 0


def test_reset_test_sees_an_unreset_output(tmp_path):
    # A copy whose pi_code register has lost its reset value must show its 7 bits as unknown
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    top = copy / "devis_logic.sv"
    text = top.read_text()
    assert text.count("pi_code <= '0;") == 1
    top.write_text(text.replace("pi_code <= '0;", ""))
    assert reset.reset_unknown_bits(copy, tmp_path / "build") == 7


def test_reset_test_fails_on_broken_rtl(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    top = copy / "devis_logic.sv"
    top.write_text(top.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(RuntimeError, match="iverilog failed"):
        reset.reset_unknown_bits(copy, tmp_path / "build")


def test_reset_test_fails_without_sources(tmp_path):
    with pytest.raises(RuntimeError, match="no RTL sources"):
        reset.reset_unknown_bits(tmp_path, tmp_path / "build")


def test_reset_test_fails_without_icarus(monkeypatch):
    monkeypatch.setattr(reset.shutil, "which", lambda tool: None)
    with pytest.raises(RuntimeError, match="not found"):
        reset.reset_unknown_bits()
