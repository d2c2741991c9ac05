import pytest

from built import extracted_netlists, listed_misses, read_case
from router import ReportError

RECORD = ("cell = notch_a21oi\nfirst_sites = 5\nfirst_routed = 0\nfinal_sites = 6\nrouted = 0\ncompacted = 1\n"
          "least_width_nm = 2400\nattempts = 240\nsearch_steps = 1000\nunrouted = A Y\nseconds = 0.5\n")


def write_case(folder, cell, record, output="zgs: N row: ...\n"):
    (folder / "reports").mkdir(exist_ok=True)
    (folder / "reports" / f"{cell}.txt").write_text(record)
    (folder / "reports" / f"{cell}.out").write_text(output)


def test_case_not_built_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"run `make cases` first"):
        read_case(tmp_path, "stress_nand4")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "stress_nand4.txt").write_text(RECORD)
    with pytest.raises(pytest.fail.Exception, match=r"stress_nand4.out does not exist"):
        read_case(tmp_path, "stress_nand4")


def test_case_reads_its_record_and_output(tmp_path):
    write_case(tmp_path, "notch_a21oi", RECORD)
    case = read_case(tmp_path, "notch_a21oi")
    assert case.record["routed"] is False and case.record["unrouted"] == ["A", "Y"]
    assert case.record["final_sites"] == 6
    assert case.output == "zgs: N row: ...\n"
    assert case.lef == tmp_path / "lef" / "notch_a21oi.lef"


@pytest.mark.parametrize("record", [RECORD.replace("seconds = 0.5\n", ""), RECORD + "routed 1\n",
                                    RECORD.replace("final_sites = 6", "final_sites = six")])
def test_garbled_record_fails(tmp_path, record):
    write_case(tmp_path, "notch_a21oi", record)
    with pytest.raises(ReportError):
        read_case(tmp_path, "notch_a21oi")


def test_record_of_another_cell_fails(tmp_path):
    write_case(tmp_path, "notch_a22oi", RECORD)
    with pytest.raises(pytest.fail.Exception, match=r"record of notch_a21oi, not of notch_a22oi"):
        read_case(tmp_path, "notch_a22oi")


def test_missing_extracted_netlist_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "zgs_kpinv_1.spice").write_text("* netlist\n")
    assert extracted_netlists(tmp_path, ["zgs_kpinv_1"]) == tmp_path / "extracted"
    with pytest.raises(pytest.fail.Exception, match=r"zgs_ckdrv_4.spice does not exist"):
        extracted_netlists(tmp_path, ["zgs_kpinv_1", "zgs_ckdrv_4"])


def test_listed_misses_skip_comments_and_blank_lines(tmp_path):
    (tmp_path / "misses.txt").write_text("# cases that miss\n\ncase_a\n  case_b \n")
    assert listed_misses(tmp_path) == {"case_a", "case_b"}


def test_missing_list_of_misses_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="misses.txt does not exist"):
        listed_misses(tmp_path)
