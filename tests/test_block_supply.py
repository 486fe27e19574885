import pytest

from kabis import post


def write(folder, idd="6.1e-08", params=("ibias = 6.4e-10", "irefo = 7.6e-10", "irefq = 8.1e-10")):
    (folder / "supply.data").write_text(f"idd = {idd}\n")
    (folder / "supply.params").write_text("\n".join(params) + "\n")


def run(folder, capsys):
    code = post.main(["block_supply", "--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def test_supply_adds_the_references_to_vdd(tmp_path, capsys):
    write(tmp_path)
    code, out, err = run(tmp_path, capsys)
    assert code == 0, err
    # 61 nA from VDD and 0.64 + 0.76 + 0.81 nA of references, by hand 63.21 nA
    assert float(out.split("=")[1]) == pytest.approx(0.06321, rel=1e-9)


@pytest.mark.parametrize("case", ["negative vdd", "missing reference", "zero reference", "missing data", "garbled data"])
def test_supply_fails_on_bad_files(tmp_path, capsys, case):
    if case == "negative vdd":
        write(tmp_path, idd="-6.1e-08")
    elif case == "missing reference":
        write(tmp_path, params=("ibias = 6.4e-10", "irefo = 7.6e-10"))
    elif case == "zero reference":
        write(tmp_path, params=("ibias = 6.4e-10", "irefo = 0", "irefq = 8.1e-10"))
    elif case == "missing data":
        write(tmp_path)
        (tmp_path / "supply.data").unlink()
    else:
        write(tmp_path, idd="6.1e-08 A")
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert err.count("\n") == 1
