import pytest

from built import extracted_netlists, read_case


def test_case_not_built_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"run `make cases` first"):
        read_case(tmp_path, "stress_nand4")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "stress_nand4.txt").write_text("routed = 1\n")
    with pytest.raises(pytest.fail.Exception, match=r"stress_nand4.out does not exist"):
        read_case(tmp_path, "stress_nand4")


def test_case_reads_its_record_and_output(tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "notch_a21oi.txt").write_text("# record\nrouted = 0\nunrouted = A Y\n")
    (tmp_path / "reports" / "notch_a21oi.out").write_text("zgs: N row: ...\n")
    case = read_case(tmp_path, "notch_a21oi")
    assert case.record == {"routed": "0", "unrouted": "A Y"}
    assert case.output == "zgs: N row: ...\n"
    assert case.lef == tmp_path / "lef" / "notch_a21oi.lef"


def test_missing_extracted_netlist_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "zgs_kpinv_1.spice").write_text("* netlist\n")
    assert extracted_netlists(tmp_path, ["zgs_kpinv_1"]) == tmp_path / "extracted"
    with pytest.raises(pytest.fail.Exception, match=r"zgs_ckdrv_4.spice does not exist"):
        extracted_netlists(tmp_path, ["zgs_kpinv_1", "zgs_ckdrv_4"])
