# ----------------------------------------------------------------------------
# test_vcd_window.py
# Time windows cut out of a VCD
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from vcd_window import WindowError, cut  # noqa: E402

# A clock of 10 ps period and a two-bit bus, as Icarus writes them
RECORD = """$timescale
\t1ps
$end
$scope module tb $end
$var wire 1 ! CLK $end
$var reg 2 " BUS [1:0] $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#0
$dumpvars
0!
b0 "
$end
#5
1!
#10
0!
b1 "
#15
1!
#20
0!
b10 "
#25
1!
#30
0!
"""


def body(text):
    return text.split("$enddefinitions $end\n", 1)[1].split()


def test_values_at_start_and_changes_after():
    assert body(cut(RECORD, 10, 20)) == [
        "#10", "$dumpvars", "0!", "b1", '"', "$end",
        "#15", "1!", "#20", "0!", "b10", '"']


def test_end_time_written_without_a_change():
    assert body(cut(RECORD, 10, 17))[-3:] == ["#15", "1!", "#17"]


def test_header_kept():
    assert cut(RECORD, 0, 30).startswith(RECORD.split("$comment")[0])


def test_window_past_the_record_fails():
    with pytest.raises(WindowError, match="ends at 30 ps"):
        cut(RECORD, 10, 40)


def test_empty_window_fails():
    with pytest.raises(WindowError, match="is empty"):
        cut(RECORD, 20, 20)


def test_other_timescale_fails():
    with pytest.raises(WindowError, match="not 1 ps"):
        cut(RECORD.replace("1ps", "1ns"), 10, 20)
