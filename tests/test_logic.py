"""Logic runner, search top and reset test in Icarus, on good and broken inputs."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT_PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
LINE = re.compile(r"^(\w+) = (\S+)$")
WINDOW = re.compile(r"^window (\d+): trial (\d+), count (\d+)$")


def compile_top(out, top, *sources, root=ROOT):
    binary = out / f"{pathlib.Path(top).stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary), top, *sources],
                   cwd=root, check=True, capture_output=True, text=True)
    return binary


@pytest.fixture(scope="module")
def search_top(tmp_path_factory):
    out = tmp_path_factory.mktemp("search")
    return compile_top(out, "sim/abelia_cal_model_search.sv", "rtl/abelia_cal.sv",
                       "model/abelia_vco_model.sv")


def search(binary, folder, *plusargs):
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder,
                          capture_output=True, text=True)


def parse_search(stdout):
    figures, windows = {}, []
    for line in stdout.splitlines():
        if match := LINE.match(line):
            figures[match[1]] = match[2]
        elif match := WINDOW.match(line):
            windows.append(tuple(int(group) for group in match.groups()))
    return figures, windows


@pytest.mark.parametrize("width", [64, 2])
def test_search_top_follows_its_own_counts(search_top, tmp_path, width):
    ratio = 305
    result = search(search_top, tmp_path, f"+params={TT_PARAMS}", f"+window={width}",
                    f"+ratio={ratio}")
    assert result.returncode == 0, result.stdout + result.stderr
    figures, windows = parse_search(result.stdout)

    assert [number for number, _, _ in windows] == [1, 2, 3, 4, 5]
    kept = 0
    for (_, trial, count), bit in zip(windows, range(4, -1, -1)):
        assert trial == kept | (1 << bit)
        if count * 64 > ratio * width:
            kept |= 1 << bit
    assert int(figures["code"]) == kept
    assert (figures["done"], figures["error"]) == ("1", "0")
    assert int(figures["count"]) == windows[-1][2]
    assert 1.0 < float(figures["freq_ghz"]) < 4.0


def test_search_top_window_zero_never_starts(search_top, tmp_path):
    result = search(search_top, tmp_path, f"+params={TT_PARAMS}", "+window=0", "+ratio=305")
    assert result.returncode == 0, result.stdout + result.stderr
    figures, windows = parse_search(result.stdout)
    assert windows == []
    assert (figures["code"], figures["done"], figures["error"]) == ("0", "0", "1")


@pytest.mark.parametrize("plusargs", [
    ["+window=64", "+ratio=305"],
    ["+params=missing.params", "+window=64", "+ratio=305"],
    [f"+params={TT_PARAMS}", "+ratio=305"],
    [f"+params={TT_PARAMS}", "+window=128", "+ratio=305"],
    [f"+params={TT_PARAMS}", "+window=64", "+ratio=4096"],
    [f"+params={TT_PARAMS}", "+window=abc", "+ratio=305"],
    [f"+params={TT_PARAMS}", "+window=64", "+ratio=-1"],
])
def test_search_top_stops_on_bad_plusargs(search_top, tmp_path, plusargs):
    result = search(search_top, tmp_path, *plusargs)
    assert result.returncode != 0
    assert "code = " not in result.stdout


def garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "unreadable value":
        return "".join(re.sub(r"^c0 .*", "c0 eight", line) for line in lines)
    if how == "parameter left out":
        return "".join(line for line in lines if not line.startswith("dc2 "))
    if how == "unknown name":
        return "".join(re.sub(r"^ls ", "lss ", line) for line in lines)
    if how == "ls given as a second c0":
        return "".join(re.sub(r"^ls .*", "c0 8.0e-13", line) for line in lines)
    raise ValueError(how)


@pytest.mark.parametrize("how", ["missing", "unreadable value", "parameter left out",
                                 "unknown name", "ls given as a second c0"])
def test_logic_runner_fails_on_a_broken_parameter_file(tmp_path, how):
    params = tmp_path / "model_tt.params"
    if how != "missing":
        params.write_text(garble(TT_PARAMS.read_text(), how))
    environment = dict(os.environ, LOGIC_OUT=str(tmp_path / "logic"),
                       LOGIC_DEFINES=f'-DTT_PARAMS="{params}"')
    result = subprocess.run(["bash", str(ROOT / "sim" / "run_logic.sh")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def reset_test_figure(root, out):
    binary = compile_top(out, "sim/abelia_cal_reset_tb.sv", "rtl/abelia_cal.sv", root=root)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return int(parse_search(result.stdout)[0]["unknown_outputs"])


def test_reset_test_reads_a_register_left_out_of_reset(tmp_path):
    assert reset_test_figure(ROOT, tmp_path) == 0

    copy = tmp_path / "copy"
    for folder in ("rtl", "sim"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "count_not_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    assert reset_test_figure(copy, copy) > 0
