"""Command line tests of the MIM array checks"""

from cases import array_cases
from check_runner import run_main, unreadable_layouts


def test_exit_codes(tmp_path, capsys):
    good = array_cases.write("common_centroid", tmp_path)
    bare = array_cases.write("bare_left", tmp_path)
    for arguments, code in [
        (["centroid", good, "common_centroid", "A", "B"], 0),
        (["centroid", good, "common_centroid", "A:4", "B:4"], 0),
        (["centroid", good, "common_centroid", "A:4", "B:5"], 1),
        (["dummy-ring", good, "common_centroid"], 0),
        (["dummy-ring", bare, "bare_left"], 1),
    ]:
        result, output = run_main(capsys, *arguments)
        assert result == code
        assert output.out.splitlines()[-1].startswith(f"{arguments[0].replace('-', ' ')}: ")


def test_unreadable_input(tmp_path, capsys):
    good = array_cases.write("common_centroid", tmp_path)
    for path, top, message in unreadable_layouts(good, "common_centroid", tmp_path):
        for name, nets in [("centroid", ["A", "B"]), ("dummy-ring", [])]:
            code, output = run_main(capsys, name, path, top, *nets)
            assert code == 2
            assert f"{name.replace('-', ' ')}: ERROR {message}" in output.err
            assert ": ok" not in output.out


def test_no_mim_unit(tmp_path, capsys):
    for name, nets in [("no_mim_centroid", ["A", "B"]), ("no_mim_dummy_ring", [])]:
        path = array_cases.write(name, tmp_path)
        check_name = array_cases.CASES[name].check
        code, output = run_main(capsys, check_name, path, name, *nets)
        assert code == 1
        assert ": ok" not in output.out
