import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise_pwl  # noqa: E402


def read_points(path):
    numbers = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and line.strip() != "+ )":
            numbers.extend(float(field) for field in line[1:].split())
    return np.array(numbers).reshape(-1, 2)


def test_noise_sits_inside_its_windows_at_the_density(tmp_path):
    output = tmp_path / "noise.spice"
    assert noise_pwl.main(["noise_pwl", "--density", "1e-11", "--step", "50e-12",
                           "--windows", "1e-7:3e-7,1e-6:1.2e-6", "--seed", "3",
                           "--names", "tank", "-o", str(output)]) == 0
    points = read_points(output)
    inside = ((points[:, 0] > 1e-7) & (points[:, 0] < 3e-7)) | ((points[:, 0] > 1e-6) & (points[:, 0] < 1.2e-6))
    assert np.all(points[~inside, 1] == 0)
    assert np.std(points[inside, 1]) == pytest.approx(1e-11 * (1e10) ** 0.5, rel=0.05)
    assert np.all(np.diff(points[:, 0]) > 0)


@pytest.mark.parametrize("windows", ["80e-9:280e-9,580e-9:780e-9", "1e-7:3e-7,1.545e-6:1.745e-6"])
def test_times_increase_at_every_window_end(tmp_path, windows):
    output = tmp_path / "noise.spice"
    assert noise_pwl.main(["noise_pwl", "--density", "1e-11", "--step", "50e-12", "--windows", windows,
                           "--seed", "2", "--names", "tank", "-o", str(output)]) == 0
    assert np.all(np.diff(read_points(output)[:, 0]) > 0)


def test_same_seed_same_noise_and_tanks_differ(tmp_path):
    outputs = []
    for index in range(2):
        output = tmp_path / f"noise{index}.spice"
        noise_pwl.main(["noise_pwl", "--density", "1e-11", "--step", "50e-12", "--windows", "0:1e-8",
                        "--seed", "7", "--names", "i", "q", "-o", str(output)])
        outputs.append(output.read_text())
    assert outputs[0] == outputs[1]
    halves = outputs[0].split(".ends i")
    assert halves[0].split("pwl(")[1][:200] != halves[1].split("pwl(")[1][:200]


@pytest.mark.parametrize("windows", ["2e-7:1e-7", "1e-7", "0:2e-7,1e-7:3e-7", "a:b"])
def test_bad_windows_fail(tmp_path, windows):
    assert noise_pwl.main(["noise_pwl", "--density", "1e-11", "--step", "50e-12", "--windows", windows,
                           "--seed", "1", "--names", "i", "-o", str(tmp_path / "x")]) == 1
