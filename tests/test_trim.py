# ----------------------------------------------------------------------------
# test_trim.py  trim search with stand-in probes
# ----------------------------------------------------------------------------
import pytest

from kansrd import trim


def edge_probe(edge):
    return lambda code: code <= edge


def test_every_probe_fires():
    result = trim.search(lambda code: False)
    assert result.code == 0 and not result.quiet_found
    assert [code for code, _ in result.probes] == [8, 4, 2, 1, 0]
    assert "no code is quiet" in "\n".join(result.notes())


def test_no_probe_fires():
    result = trim.search(lambda code: True)
    assert result.searched == 15 and result.code == 14 and result.range_end
    assert "range end" in "\n".join(result.notes())


@pytest.mark.parametrize("edge", range(16))
def test_edge_at_each_code(edge):
    result = trim.search(edge_probe(edge))
    assert result.searched == edge
    assert result.code == max(edge - 1, 0)
    assert result.quiet_found
    assert result.range_end == (edge == 15)


def test_code_zero_probed_only_when_no_bit_kept():
    result = trim.search(edge_probe(0))
    assert [code for code, _ in result.probes] == [8, 4, 2, 1, 0]
    result = trim.search(edge_probe(1))
    assert [code for code, _ in result.probes] == [8, 4, 2, 1]


def test_non_monotonic_response():
    quiet = {0, 1, 2, 3, 8, 9}
    result = trim.search(lambda code: code in quiet)
    assert [code for code, _ in result.probes] == [8, 12, 10, 9]
    assert result.searched == 9 and result.code == 8


@pytest.mark.parametrize("garbled", [None, "quiet", 1, 0.0])
def test_garbled_probe_fails(garbled):
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: garbled)
