"""Reset test tests"""

import shutil

import pytest

from dumrx import reset_test

WORDS = 500
OUTPUT_BITS = 125
REGISTER_BITS = 16 * 16

LOG = """reset_tb: 100 words, state 2
unknown_outputs = 0
checked_bits = 190500
reset_tb: finished after 500 words
"""


def test_log_figures():
    assert reset_test.parse_log(LOG) == {"unknown_outputs": 0, "checked_bits": 190500}
    figures = reset_test.parse_log(LOG.replace("unknown_outputs = 0", "unknown_outputs = 17"))
    assert figures["unknown_outputs"] == 17


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("reset_tb: finished after 500 words\n", ""),
    LOG.replace("unknown_outputs = 0\n", ""),
    LOG.replace("checked_bits = 190500", "checked_bits = 19x500"),
    LOG.replace("unknown_outputs = 0", "unknown_outputs = -1"),
    LOG + "checked_bits = 190500\n",
    LOG.replace("checked_bits = 190500", "checked_bits = 0"),
])
def test_bad_log_fails(log):
    with pytest.raises(reset_test.ResetTestFailed):
        reset_test.parse_log(log)


def copy_rtl(folder):
    rtl = folder / "rtl"
    shutil.copytree(reset_test.RTL, rtl)
    return rtl


def patch(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path.name}"
    path.write_text(text.replace(old, new))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_undriven_output_is_counted(tmp_path):
    # A top whose code_mean is left undriven shows Z on its 6 bits and on the 6 code_mean bits of
    # register 10, in every checked word.
    rtl = copy_rtl(tmp_path)
    patch(rtl / "dumrx_logic.sv", ".code_mean(code_mean),\n", ".code_mean(),\n")
    figures = reset_test.run(tmp_path / "run", rtl=rtl)
    assert figures["unknown_outputs"] == WORDS * 12
    assert figures["checked_bits"] == WORDS * (OUTPUT_BITS + REGISTER_BITS)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_broken_source_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch(rtl / "regs.sv", "endmodule", "")
    with pytest.raises(reset_test.ResetTestFailed):
        reset_test.run(tmp_path / "run", rtl=rtl)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(reset_test.ResetTestFailed):
        reset_test.run(tmp_path / "run", rtl=tmp_path)
