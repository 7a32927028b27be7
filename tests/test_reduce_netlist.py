import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("reduce_netlist", ROOT / "layout" / "reduce_netlist.py")
reduce_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_netlist)


def reduced(case):
    return reduce_netlist.reduce((CASES / case).read_text())


def devices(text):
    found = {}
    for _, line in reduce_netlist.logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0][0] in "XxRrCc":
            found[tokens[0]] = tokens
    return found


def multiplier(tokens):
    values = [token.split("=", 1)[1] for token in tokens if token.startswith("m=")]
    assert len(values) <= 1
    return int(values[0]) if values else 1


def test_parallel_fingers_become_one_device_with_their_count():
    text, read, written = reduced("reduce_parallel.spice")
    found = devices(text)
    assert (read, written) == (4, 2)
    assert multiplier(found["X0"]) == 3
    assert multiplier(found["X1"]) == 1
    assert "X2" not in found and "X3" not in found
    assert found["X0"][1:6] == ["out", "in", "vss", "vss", "sg13_lv_nmos"]


def test_capacitors_and_other_elements_are_kept():
    text, _, _ = reduced("reduce_parallel.spice")
    found = devices(text)
    for name in ("X4", "X5", "R0", "Cw0", "Cw1"):
        assert name in found
    assert found["Cw0"] == ["Cw0", "out", "vss", "2.5e-15"]
    assert found["X4"][-3:] == ["cap_cmim", "l=5u", "w=1.33u"]
    assert text.splitlines()[-1].startswith(".ends")


def test_swapped_source_and_drain_merge_with_their_junctions():
    text, read, written = reduced("reduce_swapped.spice")
    found = devices(text)
    assert (read, written) == (4, 2)
    assert multiplier(found["X0"]) == 3
    # the other edge finger has its large junction on the other net
    assert multiplier(found["X2"]) == 1
    assert "X1" not in found and "X3" not in found


def test_devices_that_differ_do_not_merge():
    text, read, written = reduced("reduce_distinct.spice")
    found = devices(text)
    assert read == written == 8
    assert all(multiplier(found[f"X{k}"]) == 1 for k in range(8))


def test_existing_multiplier_is_added_once():
    text, read, written = reduced("reduce_multiplier.spice")
    found = devices(text)
    assert (read, written) == (3, 1)
    assert multiplier(found["X0"]) == 6
    assert sum(token.startswith("m=") for token in found["X0"]) == 1


def test_total_width_is_kept():
    for case in ("reduce_parallel.spice", "reduce_swapped.spice", "reduce_multiplier.spice"):
        source = devices((CASES / case).read_text())
        target = devices(reduced(case)[0])

        def width(found):
            return sum(
                multiplier(tokens) * reduce_netlist.value(next(t[2:] for t in tokens if t.startswith("w=")))
                for tokens in found.values()
                if tokens[-1] != "cap_cmim" and any(t.startswith("sg13_") for t in tokens)
            )

        assert width(target) == pytest.approx(width(source))


@pytest.mark.parametrize("case", ["reduce_garbled_nodes.spice", "reduce_garbled_size.spice", "reduce_garbled_end.spice"])
def test_garbled_netlist_fails(case):
    with pytest.raises(reduce_netlist.NetlistError):
        reduced(case)


def test_netlist_without_transistors_fails():
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.reduce(".subckt x a vss\nCw0 a vss 1f\n.ends x\n")


def test_missing_input_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        reduce_netlist.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert failure.value.code != 0
    assert not (tmp_path / "out.spice").exists()


def test_written_netlist_is_read_back_unchanged(tmp_path):
    target = tmp_path / "mirror.spice"
    reduce_netlist.main([str(CASES / "reduce_parallel.spice"), str(target)])
    again, read, written = reduce_netlist.reduce(target.read_text())
    assert (read, written) == (2, 2)
    assert devices(again) == devices(target.read_text())
