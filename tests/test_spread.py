# =============================================================================
# test_spread.py -- mean and sigma of mismatch samples
# =============================================================================

import pytest

from model import spread


def write(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------- known answers
def test_hand_result():
    # 1, 2, 3, 4: mean 2.5, sample variance 5/3
    mean, sigma = spread.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx((5 / 3) ** 0.5, rel=1e-12)


def test_sample_sigma_not_population():
    # two points 0 and 2: sample sigma sqrt(2), population sigma 1
    assert spread.spread([0.0, 2.0])[1] == pytest.approx(2 ** 0.5)


def test_doubled_spread_doubles_sigma_only():
    base = [440.0, 441.0, 443.5, 439.0, 442.0]
    wide = [441.1 + 2 * (v - 441.1) for v in base]
    assert spread.spread(wide)[1] == pytest.approx(2 * spread.spread(base)[1])
    assert spread.spread(wide)[0] == pytest.approx(spread.spread(base)[0])


def test_order_does_not_matter():
    values = [441.3, 436.9, 445.2, 440.0]
    assert spread.spread(values) == pytest.approx(spread.spread(values[::-1]))


def test_printed_figures(tmp_path, capsys):
    path = write(tmp_path, "1 440.0\n2 442.0\n\n3 444.0\n")
    assert spread.main([path, "--expect", "3"]) == 0
    out = capsys.readouterr().out
    assert "dv_mean_mv = 442.0000" in out
    assert "dv_sigma_mv = 2.00000" in out
    assert "dv_sigma_pct = 0.4525" in out


# ----------------------------------------------------------------- bad input
@pytest.mark.parametrize("text", ["1 440.0\n2\n", "1 440.0\n2 abc\n", "1 440.0\nx 441.0\n", "1 440.0\n2 nan\n",
                                  "1 440.0\n1 441.0\n"])
def test_garbled_input_fails(tmp_path, text):
    assert spread.main([write(tmp_path, text), "--expect", "2"]) == 1


def test_missing_samples_fail(tmp_path):
    assert spread.main([write(tmp_path, "1 440.0\n2 441.0\n"), "--expect", "3"]) == 1


def test_missing_file_fails(tmp_path):
    assert spread.main([str(tmp_path / "none.txt"), "--expect", "2"]) == 1


def test_one_sample_has_no_spread():
    with pytest.raises(spread.SpreadError):
        spread.spread([440.0])
