# ----------------------------------------------------------------------------
# test_codes.py
# Code files: good, missing, truncated and garbled
# ----------------------------------------------------------------------------

import os

import pytest

from model.codes import CodeFileError, read_codes, write_codes

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, [0, 511, 1023], note="three codes")
    assert read_codes(path) == [0, 511, 1023]


def test_good_case_file():
    assert read_codes(os.path.join(CASES, "codes_good.txt")) == [512, 600, 423, 1023, 0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(CodeFileError, match="no such code file"):
        read_codes(tmp_path / "absent.txt")


def test_truncated_file_fails():
    with pytest.raises(CodeFileError, match="header gives 5"):
        read_codes(os.path.join(CASES, "codes_truncated.txt"))


def test_garbled_file_fails():
    with pytest.raises(CodeFileError, match="is not a code"):
        read_codes(os.path.join(CASES, "codes_garbled.txt"))


def test_file_without_header_fails():
    with pytest.raises(CodeFileError, match="first line"):
        read_codes(os.path.join(CASES, "codes_no_header.txt"))


def test_code_out_of_range_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# codes 1\n1024\n")
    with pytest.raises(CodeFileError, match="exceeds"):
        read_codes(path)
