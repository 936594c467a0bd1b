"""Noise summary ranking."""

import subprocess
import sys

from conftest import CASES, TOOLS

import noise_parts


def summary(tmp_path, lines):
    path = tmp_path / "noise_parts.txt"
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in lines))
    return path


def run(path):
    return subprocess.run([sys.executable, str(TOOLS / "noise_parts.py"), str(path)],
                          capture_output=True, text=True, timeout=60, check=False)


# Two 3 uV resistor segments and one 5 uV tail: the tail group ranks first, then the pair of
# segments at sqrt(18) = 4.24 uV. Total 7 uV rms (49 = 9 + 9 + 25 + 6).
PARTS = [
    ("onoise_total", 7e-6),
    ("onoise_total_r.xdut.xs1.xr1.rbody", 3e-6),
    ("onoise_total_r.xdut.xs1.xr1.rbody_thermal", 3e-6),
    ("onoise_total_r.xdut.xs1.xr2.rbody", 3e-6),
    ("onoise_total_r.xdut.xs1.xr2.rbody_thermal", 3e-6),
    ("onoise_total.m.xdut.xs1.xmtail1.msky130_fd_pr__nfet_01v8", 5e-6),
    ("onoise_total.m.xdut.xs1.xmtail1.msky130_fd_pr__nfet_01v8.id", 4e-6),
    ("onoise_total.m.xdut.xs1.xmtail1.msky130_fd_pr__nfet_01v8.1overf", 3e-6),
    ("onoise_total_r.rsource", 6 ** 0.5 * 1e-6),
]


def test_groups_sum_power_and_rank(tmp_path):
    groups = noise_parts.largest(noise_parts.read_summary(summary(tmp_path, PARTS)), 5)
    names = [group for group, _, _ in groups]
    assert names == ["xdut.xs1.xmtail", "xdut.xs1.xr", "rsource"]
    assert abs(groups[0][1] - 5e-6) < 1e-9
    assert abs(groups[1][1] - 18 ** 0.5 * 1e-6) < 1e-9
    assert abs(groups[0][2] - 25 / 49) < 1e-6


def test_order_in_file_does_not_matter(tmp_path):
    forward = noise_parts.largest(noise_parts.read_summary(summary(tmp_path, PARTS)), 5)
    backward = noise_parts.largest(noise_parts.read_summary(summary(tmp_path, PARTS[:1] + PARTS[:0:-1])), 5)
    assert forward == backward


def test_smaller_part_listed_first_still_ranks_second(tmp_path):
    lines = [("onoise_total", 5e-6), ("onoise_total_r.ra", 3e-6), ("onoise_total_r.rb", 4e-6)]
    names = [group for group, _, _ in noise_parts.largest(noise_parts.read_summary(summary(tmp_path, lines)), 5)]
    assert names == ["rb", "ra"]
    lines = [lines[0], lines[2], lines[1]]
    names = [group for group, _, _ in noise_parts.largest(noise_parts.read_summary(summary(tmp_path, lines)), 5)]
    assert names == ["rb", "ra"]


def test_command_prints_text_only(tmp_path):
    done = run(summary(tmp_path, PARTS))
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[0].startswith("largest noise 1: xdut.xs1.xmtail, 5.00 uV rms, 51.0%")
    assert all(" = " not in line for line in lines)


def test_garbled_summary_fails():
    done = run(CASES / "garbled_noise_parts.txt")
    assert done.returncode != 0 and done.stdout == "" and "line 3" in done.stderr


def test_missing_summary_fails(tmp_path):
    done = run(tmp_path / "absent.txt")
    assert done.returncode != 0 and "not found" in done.stderr


def test_summary_without_total_fails(tmp_path):
    done = run(summary(tmp_path, PARTS[1:]))
    assert done.returncode != 0 and "onoise_total" in done.stderr
