"""Command line tests of the MIM array checks"""

from pathlib import Path

from cases import array_cases
from fogmatch.check.__main__ import main


def run_main(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.err + output.out)
    return code, output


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
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file\n" * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(Path(good).read_bytes()[:300])

    for path, top, message in [
        (tmp_path / "missing.gds", "common_centroid", "no such file"),
        (garbled, "common_centroid", "not a GDS file"),
        (truncated, "common_centroid", "cannot read"),
        (good, "missing_top", "no cell missing_top"),
    ]:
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
