import pytest

from letdown import mismatch


def write_samples(root, values, name="offset_mv"):
    for seed, value in enumerate(values, start=1):
        folder = root / f"tt_seed{seed}"
        folder.mkdir()
        (folder / "run.log").write_text(f"noise line\n{name} = {value}\n")


def test_known_mean_and_sigma(tmp_path):
    write_samples(tmp_path, [1.0, -1.0, 3.0, -3.0])
    values = mismatch.samples(tmp_path, "offset_mv")
    mean, sigma = mismatch.statistics(values)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx((20 / 3) ** 0.5)


def test_sign_of_the_mean_follows_the_samples(tmp_path):
    write_samples(tmp_path, [2.0, 4.0])
    assert mismatch.statistics(mismatch.samples(tmp_path, "offset_mv")) == pytest.approx((3.0, 2 ** 0.5))


def test_missing_figure_and_missing_samples_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no mismatch samples"):
        mismatch.samples(tmp_path, "offset_mv")
    write_samples(tmp_path, [1.0, 2.0], name="other")
    with pytest.raises(mismatch.MismatchError, match="no figure offset_mv"):
        mismatch.samples(tmp_path, "offset_mv")


def test_garbled_value_fails(tmp_path):
    folder = tmp_path / "tt_seed1"
    folder.mkdir()
    (folder / "run.log").write_text("offset_mv = 1.2.3x\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.figure(folder / "run.log", "offset_mv")


def test_one_sample_is_not_enough():
    with pytest.raises(mismatch.MismatchError, match="at least 2"):
        mismatch.statistics([1.0])
