import pytest

from benches import reset

GOOD = "unknown_bits_in_reset = 0\nunknown_bits = 3\noutput_bits = 1406\n"


def test_figures_are_read():
    assert reset.figures_from(GOOD) == {"unknown_bits_in_reset": 0, "unknown_bits": 3, "output_bits": 1406}


def test_missing_figure_fails():
    with pytest.raises(reset.BenchError, match="output_bits"):
        reset.figures_from("unknown_bits_in_reset = 0\nunknown_bits = 0\n")
    with pytest.raises(reset.BenchError):
        reset.figures_from("")


def test_garbled_figure_fails():
    with pytest.raises(reset.BenchError, match="unknown_bits"):
        reset.figures_from("unknown_bits_in_reset = 0\nunknown_bits = x\noutput_bits = 1406\n")


def test_a_register_without_reset_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in (reset.ROOT / "rtl").glob("*.sv"):
        (rtl / source.name).write_text(source.read_text())
    gearbox = rtl / "gearbox_tx.sv"
    text = gearbox.read_text()
    assert "            out   <= '0;\n" in text
    gearbox.write_text(text.replace("            out   <= '0;\n", ""))
    figures = reset.simulate(tmp_path, rtl)
    # eight tx_word bits a pin stay unknown until the first word loads
    assert figures["unknown_bits_in_reset"] == 8 * 18
    assert figures["output_bits"] == 1406
