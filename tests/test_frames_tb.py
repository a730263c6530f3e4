"""Tests of the model's frames testbench in Icarus."""

import os
import subprocess

import pytest

from countbench.records import frames_text, parse_output

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name)
           for name in ("parameters_tt.sv", "hold_comparator.sv", "stage1.sv", "stage2.sv", "counter.sv", "frames_tb.sv")]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("frames_tb") / "frames_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", path, "-s", "frames_tb"] + SOURCES, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return path


def run(binary, path):
    return subprocess.run(["vvp", "-n", binary, "+frames=%s" % path], capture_output=True, text=True)


def test_periodic_frames_count_the_nominal_pulses(binary, tmp_path):
    path = tmp_path / "periodic.frames"
    rises = [400.0 + 50.0 * index for index in range(170)]
    path.write_text(frames_text([("low", rises), ("low", rises)]))
    result = run(binary, str(path))
    assert result.returncode == 0, result.stderr
    frames = parse_output(result.stdout, 2)
    assert [frame.count for frame in frames] == [144, 144]
    assert len(frames[1].dones) == 12
    assert frames[0].dones[0] == pytest.approx(rises[10] + 10.0, abs=20.0)


def test_a_missing_file_fails(binary, tmp_path):
    assert run(binary, str(tmp_path / "absent.frames")).returncode != 0


def test_a_garbled_rise_fails(binary, tmp_path):
    path = tmp_path / "garbled.frames"
    path.write_text("frame 0\n400.000\n45O.000\nend\n")
    assert run(binary, str(path)).returncode != 0


def test_a_truncated_frame_fails(binary, tmp_path):
    path = tmp_path / "truncated.frames"
    path.write_text("frame 0\n400.000\n450.000\n")
    assert run(binary, str(path)).returncode != 0


def test_rises_too_close_fail(binary, tmp_path):
    path = tmp_path / "close.frames"
    path.write_text("frame 0\n400.000\n405.000\nend\n")
    assert run(binary, str(path)).returncode != 0
