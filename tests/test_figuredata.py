"""Tests of the datasheet figure readers."""

import os

import numpy
import pytest

from countbench.figuredata import (DROOP_VECTORS, RATE_COLUMNS, STAIRCASE_COLUMNS, FigureDataError, printed_figure,
                                   read_columns, read_rate, recorded_value, sample_figures, wrdata_columns, write_columns)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_columns_round_trip(tmp_path):
    path = str(tmp_path / "staircase.csv")
    time = [0.0, 1e-9, 2e-9]
    write_columns(path, STAIRCASE_COLUMNS, [time, [0.0, 0.025, 0.05], [0.0, 0.0, 0.025], [0.0, 0.0, 1.8]])
    columns = read_columns(path, ("time_s", "hold1_v", "hold2_v"))
    assert columns["hold1_v"] == pytest.approx([0.0, 0.025, 0.05])
    assert columns["hold2_v"][2] == pytest.approx(0.025)


def test_columns_refuse_a_missing_file_column_or_number(tmp_path):
    with pytest.raises(FigureDataError, match="no such file"):
        read_columns(str(tmp_path / "absent.csv"), ("time_s",))
    path = write(tmp_path / "short.csv", "time_s,hold1_v\n0,0\n1e-9,0.025\n")
    with pytest.raises(FigureDataError, match="hold2_v"):
        read_columns(path, ("time_s", "hold1_v", "hold2_v"))
    path = write(tmp_path / "garbled.csv", "time_s,hold1_v\n0,0\n1e-9,0.0x5\n")
    with pytest.raises(FigureDataError, match="not a number"):
        read_columns(path, ("time_s", "hold1_v"))
    path = write(tmp_path / "nan.csv", "time_s,hold1_v\n0,0\n1e-9,nan\n")
    with pytest.raises(FigureDataError, match="not finite"):
        read_columns(path, ("time_s", "hold1_v"))


def test_columns_refuse_time_that_does_not_rise(tmp_path):
    path = write(tmp_path / "swapped.csv", "time_s,hold1_v\n2e-9,0\n1e-9,0.025\n")
    with pytest.raises(FigureDataError, match="time"):
        read_columns(path, ("time_s", "hold1_v"))


def test_columns_refuse_a_single_row(tmp_path):
    path = write(tmp_path / "one.csv", "time_s,hold1_v\n0,0\n")
    with pytest.raises(FigureDataError, match="two or more"):
        read_columns(path, ("time_s", "hold1_v"))


def test_wrdata_known_answer_in_any_column_order(tmp_path):
    # columns in another order than asked, as wrdata writes its header
    text = (" time            v(hold2_top)    v(hold1_top)    v(hold1_step)   v(hold2_step)\n"
            " 0.00000000e+00  5.80000000e-01  5.75000000e-01  2.50000000e-02  2.60000000e-02\n"
            " 2.00000000e-06  5.79900000e-01  5.74950000e-01  2.49000000e-02  2.59000000e-02\n")
    path = write(tmp_path / "droop_waves.txt", text)
    time, top1, top2, step1, step2 = wrdata_columns(path, DROOP_VECTORS)
    assert time == pytest.approx([0.0, 2e-6])
    assert top1 == pytest.approx([0.575, 0.57495])
    assert top2 == pytest.approx([0.58, 0.5799])
    assert step1[1] == pytest.approx(0.0249) and step2[1] == pytest.approx(0.0259)


def test_wrdata_refuses_missing_vector_and_short_row(tmp_path):
    path = write(tmp_path / "one_vector.txt", " time v(hold1_top)\n 0 0.5\n 1e-6 0.5\n")
    with pytest.raises(FigureDataError, match="v\\(hold2_top\\)"):
        wrdata_columns(path, DROOP_VECTORS)
    path = write(tmp_path / "short_row.txt", " time v(hold1_top)\n 0 0.5\n 1e-6\n")
    with pytest.raises(FigureDataError, match="fields"):
        wrdata_columns(path, ("v(hold1_top)",))
    with pytest.raises(FigureDataError, match="no such file"):
        wrdata_columns(str(tmp_path / "absent.txt"), DROOP_VECTORS)


def test_printed_figure_takes_the_last_line_of_its_name(tmp_path):
    path = write(tmp_path / "run.log", "trip_stage1_steps = 2.21e+01\nother = 3\ntrip_stage1_steps = 2.2308823356e+01\n"
                 "trip_stage1_steps_mv = 9\n")
    assert printed_figure(path, "trip_stage1_steps") == pytest.approx(22.308823356)


def test_printed_figure_refuses_missing_or_garbled_value(tmp_path):
    path = write(tmp_path / "run.log", "trip_stage2_steps = 23.2\n")
    with pytest.raises(FigureDataError, match="trip_stage1_steps"):
        printed_figure(path, "trip_stage1_steps")
    path = write(tmp_path / "nan.log", "trip_stage1_steps = nan\n")
    with pytest.raises(FigureDataError, match="not finite"):
        printed_figure(path, "trip_stage1_steps")


def make_samples(root, values):
    for index, value in enumerate(values, start=1):
        folder = root / ("tt_sample_%d" % index)
        folder.mkdir()
        write(folder / "run.log", "trip_stage1_steps = %r\n" % value)


def test_sample_figures_in_numeric_order(tmp_path):
    # sample 10 must follow sample 9, not sample 1
    values = [22.0 + 0.01 * index for index in range(12)]
    make_samples(tmp_path, values)
    assert sample_figures(str(tmp_path), "tt", "trip_stage1_steps") == pytest.approx(values)


def test_sample_figures_refuse_a_gap_or_no_samples(tmp_path):
    with pytest.raises(FigureDataError, match="no tt_sample"):
        sample_figures(str(tmp_path), "tt", "trip_stage1_steps")
    make_samples(tmp_path, [22.0, 22.1, 22.2])
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    (tmp_path / "tt_sample_2").rmdir()
    with pytest.raises(FigureDataError, match="numbered"):
        sample_figures(str(tmp_path), "tt", "trip_stage1_steps")


def test_recorded_value_of_one_row(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                 'trip_sigma_stage1,"tt, sigma of 30 samples",0.186,step,schematic\n'
                 'trip_sigma_stage2,"tt, sigma of 30 samples",0.177,step,schematic\n')
    assert recorded_value(path, "trip_sigma_stage2") == pytest.approx(0.177)
    with pytest.raises(FigureDataError, match="0 values"):
        recorded_value(path, "trip_sigma_stage3")


def test_rate_record_known_answer():
    records = read_rate(os.path.join(CASES, "rate_small.csv"))
    assert [record["rate_cps"] for record in records[:3]] == pytest.approx([1e3, 1e6, 2e7])
    assert records[2]["corner"] == "tt" and records[2]["range"] == "low"
    assert records[2]["mean_error"] == pytest.approx(2.5) and records[2]["frames"] == 100
    assert records[-1]["corner"] == "ss_cold"


def test_rate_record_refuses_missing_wrong_header_and_garbled_rows(tmp_path):
    with pytest.raises(FigureDataError, match="rate record"):
        read_rate(str(tmp_path / "rate.csv"))
    path = write(tmp_path / "header.csv", "corner,range,rate,frames,mean_error,std_error\ntt,low,1e6,10,0,0\n")
    with pytest.raises(FigureDataError, match="header"):
        read_rate(path)
    header = ",".join(RATE_COLUMNS) + "\n"
    path = write(tmp_path / "range.csv", header + "tt,middle,1e6,10,0,0\n")
    with pytest.raises(FigureDataError, match="range"):
        read_rate(path)
    path = write(tmp_path / "rate.csv", header + "tt,low,-1e6,10,0,0\n")
    with pytest.raises(FigureDataError, match="out of range"):
        read_rate(path)
    path = write(tmp_path / "empty.csv", header)
    with pytest.raises(FigureDataError, match="no data rows"):
        read_rate(path)


def test_columns_keep_nine_digits(tmp_path):
    path = str(tmp_path / "fine.csv")
    write_columns(path, ("time_s", "hold1_v"), [[0.0, 1e-9], [0.562512345, 0.562512346]])
    columns = read_columns(path, ("time_s", "hold1_v"))
    assert numpy.diff(columns["hold1_v"])[0] == pytest.approx(1e-9, rel=1e-3)
