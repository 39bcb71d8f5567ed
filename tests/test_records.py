from lotrim import records


def test_printed_reads_figure_lines_only(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Not a sign-off.\nhrr1_db = 30.2\n  gain_db = -3.5  \nnote: a = b c\ncode_ii = -32\n")
    assert records.printed(log) == {"hrr1_db": "30.2", "gain_db": "-3.5", "code_ii": "-32"}


def test_printed_of_an_absent_log_is_empty(tmp_path):
    assert records.printed(tmp_path / "none.log") == {}


def test_conditions_from_a_corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                      ".param vdd=1.08\n.temp -40\n")
    assert records.conditions(header) == "ss, 1.08 V, -40 C, wcs passives"


def test_conditions_of_an_incomplete_header_are_empty(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.temp -40\n")
    assert records.conditions(header) == ""


def test_record_exit_names_failed_corners(tmp_path, capsys):
    assert records.record(lambda folder: {"ss_cold": "no run"}, tmp_path, "doc/x.md", ["tt", "ss_cold"]) == 1
    captured = capsys.readouterr()
    assert "ss_cold: no run" in captured.err and "1 of 2 corners failed" in captured.out
    assert records.record(lambda folder: {}, tmp_path, "doc/x.md", ["tt"]) == 0


def test_main_refuses_unknown_arguments(capsys):
    assert records.main(["prog", "other"], lambda: 0, lambda folder: 0, "lotrim.sweep") == 2
    assert "usage: python -m lotrim.sweep" in capsys.readouterr().err
