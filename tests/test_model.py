import math
from pathlib import Path

import numpy
import pytest

from benches import model_bench
from modest_key import model

CASES = Path(__file__).parent / "cases" / "model"
MV = 1e-3


def phi(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


@pytest.fixture
def ladder():
    return model.read_cells(CASES / "ladder.txt")


@pytest.fixture
def codes():
    return model.parse_codes((CASES / "codes.txt").read_text())


# reading the cells and the code map

def test_ladder_is_read_in_volts(ladder):
    assert len(ladder.enroll) == 100
    assert ladder.enroll[:2] == pytest.approx([1 * MV, -1 * MV])
    assert ladder.ends["cold_low"][:2] == pytest.approx([-1 * MV, 1 * MV])
    assert statistics_mean(ladder.enroll) == pytest.approx(0.0, abs=1e-12)


def statistics_mean(values):
    return sum(values) / len(values)


@pytest.mark.parametrize("name", ["empty.txt", "truncated.txt", "garbled.txt", "short.txt", "columns.txt"])
def test_bad_cells_fail(name):
    with pytest.raises(model.ModelError):
        model.read_cells(CASES / name)


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_cells(tmp_path / "none.txt")


def test_code_map(codes):
    assert codes[0] == pytest.approx(1.2 / 256, rel=1e-6)
    assert codes[2] == pytest.approx(3 * 1.2 / 256, rel=1e-6)
    assert codes[15] == pytest.approx(1.2 / 16, rel=1e-6)


@pytest.mark.parametrize("name", ["codes_missing.txt", "codes_repeated.txt"])
def test_bad_code_maps_fail(name):
    with pytest.raises(model.ModelError):
        model.parse_codes((CASES / name).read_text())


@pytest.mark.parametrize("text", ["", "3\n", "x 1e-3\n", "16 1e-3\n", "2 -1e-3\n", "2 nan\n"])
def test_garbled_code_lines_fail(text):
    with pytest.raises(model.ModelError):
        model.parse_codes(text)


# equations

def test_noise_is_referred_to_the_applied_skew():
    assert model.decision_sigma(2 * MV, 0.8) == pytest.approx(2.5 * MV)
    with pytest.raises(model.ModelError):
        model.decision_sigma(2 * MV, 0.0)


@pytest.mark.parametrize("offset, expected", [(20, 1.0), (10, 0.0), (-20, 1.0), (-10, 0.0), (14, 0.5), (-14, 0.5)])
def test_stable_probability_without_noise(offset, expected):
    assert model.stable_probability(offset * MV, 14 * MV, 1e-9) == pytest.approx(expected, abs=1e-6)


def test_stable_probability_with_noise():
    # a cell one noise sigma beyond the skew holds in both power-ups with phi(1)
    sigma = 2 * MV
    assert model.stable_probability(16 * MV, 14 * MV, sigma) == pytest.approx(phi(8) * phi(1), rel=1e-9)


def test_drift_toward_the_other_value_is_negative_for_either_preference():
    ends = ("cold_low", "cold_high", "hot_low", "hot_high")
    later = ([13 * MV, -13 * MV], [6 * MV, -6 * MV], [10 * MV, -10 * MV], [8 * MV, -12 * MV])
    cells = model.Cells([10 * MV, -10 * MV], dict(zip(ends, later)))
    assert model.drifts(cells, "cold_low") == pytest.approx([3 * MV, 3 * MV])
    assert model.drifts(cells, "cold_high") == pytest.approx([-4 * MV, -4 * MV])
    assert model.drifts(cells, "hot_high") == pytest.approx([-2 * MV, 2 * MV])


def test_drift_fit():
    flips = [5 * MV, 10 * MV, 20 * MV, 40 * MV]
    drift = model.fit_drift(flips, [0.1 * x - 2 * MV for x in flips])
    assert drift.alpha == pytest.approx(0.1)
    assert drift.beta == pytest.approx(-2 * MV)
    assert drift.sigma == pytest.approx(0.0, abs=1e-12)


def test_flip_probability():
    drift = model.Drift(0.0, -5 * MV, 3 * MV)
    assert model.flip_probability(10 * MV, drift, 4 * MV) == pytest.approx(phi(-1.0))
    assert model.flip_probability(5 * MV, drift, 4 * MV) == pytest.approx(0.5)
    assert model.flip_probability(10 * MV, model.Drift(0.0, 5 * MV, 3 * MV), 4 * MV) == pytest.approx(phi(-3.0))


def ends(drifts, covariance=None, sigma=1e-9):
    return model.Ends(drifts, covariance if covariance is not None else numpy.zeros((len(drifts), len(drifts))), sigma,
                      0.2)


def test_repeat_over_independent_and_joined_ends():
    # two ends that each flip a cell of 10 mV with probability one half
    half = model.Drift(0.0, -10 * MV, 3 * MV)
    apart = ends([half, half], numpy.eye(2) * (3 * MV) ** 2)
    joined = ends([half, half], numpy.ones((2, 2)) * (3 * MV) ** 2)
    assert apart.at(10 * MV) == pytest.approx((0.25, 0.25), abs=0.01)
    assert joined.at(10 * MV) == pytest.approx((0.5, 0.5), abs=0.01)


def test_one_end_against_the_closed_form():
    drift = model.Drift(0.0, -5 * MV, 3 * MV)
    one = ends([drift], [[(3 * MV) ** 2]], sigma=4 * MV)
    assert 1 - one.at(10 * MV)[0] == pytest.approx(model.flip_probability(10 * MV, drift, 4 * MV), abs=0.005)
    assert model.flip_probability(10 * MV, drift, 4 * MV) == pytest.approx(phi(-1.0))


FIRM = ends([model.Drift(0.0, 100 * MV, 0.0)] * 4)


def test_stable_fraction_without_noise_or_drift():
    result = model.figures(0.0, 20 * MV, 14 * MV, 1e-9, FIRM)
    assert result.stable == pytest.approx(2 * phi(-0.7), abs=2e-4)
    assert result.masked_error == pytest.approx(0.0, abs=1e-9)
    assert model.stable_fraction(0.0, 20 * MV, 14 * MV, 1e-9) == pytest.approx(result.stable)


@pytest.mark.parametrize("worst", [0, 3])
def test_masked_error_of_a_common_drift(worst):
    # every cell drifts 20 mV toward the other value at one end, so the stable cells under 20 mV fail
    drifts = [model.Drift(0.0, 100 * MV, 0.0)] * 4
    drifts[worst] = model.Drift(0.0, -20 * MV, 0.0)
    result = model.figures(0.0, 20 * MV, 14 * MV, 1e-9, ends(drifts))
    assert result.masked_error == pytest.approx((phi(-0.7) - phi(-1.0)) / phi(-0.7), abs=1e-3)


def test_masked_error_of_a_drift_that_follows_the_flip_point():
    # a spread that shrinks by half at one end flips no cell
    drifts = [model.Drift(0.0, 100 * MV, 0.0)] * 4
    drifts[2] = model.Drift(-0.5, 0.0, 0.0)
    assert model.figures(0.0, 20 * MV, 14 * MV, 1e-9, ends(drifts)).masked_error == pytest.approx(0.0, abs=1e-9)


def test_offset_mean_moves_the_fraction():
    # with the spread centred on 14 mV, half the cells that prefer 1 and hardly any of the others are stable
    result = model.figures(14 * MV, 20 * MV, 14 * MV, 1e-9, FIRM)
    assert result.stable == pytest.approx(0.5 + phi(-28 / 20), abs=2e-4)


def test_larger_skew_marks_fewer_and_errs_less():
    drifting = ends([model.Drift(0.0, -3 * MV, 2 * MV)] * 4, numpy.eye(4) * (2 * MV) ** 2, 2 * MV)
    low = model.figures(0.0, 20 * MV, 9 * MV, 2 * MV, drifting)
    high = model.figures(0.0, 20 * MV, 14 * MV, 2 * MV, drifting)
    assert high.stable < low.stable
    assert high.masked_error < low.masked_error


def test_count_of_the_ladder(ladder, codes):
    assert model.count(ladder, codes[2]) == (72, 4)
    assert model.count(ladder, codes[0]) == (92, 4)


def test_fit_of_the_ladder(ladder):
    fitted = model.fit(ladder, 2 * MV, 0.8)
    assert fitted.mean == pytest.approx(0.0, abs=1e-12)
    assert fitted.sigma_s == pytest.approx(math.sqrt(2 * sum(k * k for k in range(1, 51)) / 99) * MV)
    assert fitted.sigma == pytest.approx(2.5 * MV)
    assert fitted.drifts["cold_low"].beta == pytest.approx(-2 * MV)
    assert fitted.drifts["cold_low"].sigma == pytest.approx(0.0, abs=1e-12)
    assert fitted.raw_sigmas["cold_high"] == pytest.approx(0.0, abs=1e-12)


def test_report_names(ladder, codes, capsys):
    model.report(model.fit(ladder, 2 * MV, 0.8), ladder, codes, 2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("stable_pct", "masked_ber_pct", "stable_pct_c1", "stable_pct_c3", "flip_sigma_mv", "drift_ratio",
                 "noise_skew_mv", "stable_count", "flip_count"):
        assert name in printed
    assert printed["stable_count"] == "72" and printed["flip_count"] == "4"


def test_command_line_fails_on_garbled_input(capsys):
    code = model.main([str(CASES / "garbled.txt"), str(CASES / "codes.txt"), "--noise-mv", "2", "--gain", "0.9",
                       "--code", "2"])
    assert code == 2


# bench measurements

def test_secant_finds_each_zero():
    skew_a, skew_b = numpy.array([0.0, 0.0]), numpy.array([4 * MV, 4 * MV])
    # cell 0 crosses at 1 mV with a slope of 10, cell 1 at -3 mV with a slope of 20
    zero, slope = model_bench.secant(skew_a, skew_b, numpy.array([-10 * MV, 60 * MV]), numpy.array([30 * MV, 140 * MV]))
    assert zero == pytest.approx([1 * MV, -3 * MV])
    assert slope == pytest.approx([10.0, 20.0])


def test_secant_fails_on_a_falling_difference():
    with pytest.raises(model_bench.BenchError):
        model_bench.secant(numpy.zeros(1), numpy.ones(1) * MV, numpy.array([5 * MV]), numpy.array([1 * MV]))


NOISE_LOG = """q_27 = 2.10e-01
qb_27 = 2.00e-01
r_27 = 5.0e+03
node_27 = 2.0e-03
rppd_27 = {rppd27}
q_85 = 2.10e-01
qb_85 = 2.00e-01
r_85 = 5.0e+03
node_85 = 2.5e-03
rppd_85 = {rppd85}
"""


def test_noise_figures():
    thermal27 = math.sqrt(4 * model_bench.BOLTZMANN * 300.15 * 5e3)
    thermal85 = math.sqrt(4 * model_bench.BOLTZMANN * 358.15 * 5e3)
    figures = model_bench.noise_figures(NOISE_LOG.format(rppd27=thermal27, rppd85=0.5 * thermal85))
    assert figures[27] == pytest.approx((2.0e-3, 1.0))
    assert figures[85] == pytest.approx((2.5e-3, 0.5))


def test_noise_figures_fail_when_a_value_is_missing():
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(NOISE_LOG.format(rppd27=1e-9, rppd85=1e-9).replace("node_85", "other"))


def test_noise_figures_fail_off_the_metastable_point():
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(NOISE_LOG.format(rppd27=1e-9, rppd85=1e-9).replace("qb_85 = 2.00e-01", "qb_85 = 1.0"))


def test_string_map_is_the_difference_of_the_taps():
    text = "".join(f"vsk_c{code} = {(code + 1) * 4.7e-3 + 1e-4}\nvz_c{code} = 1e-4\n" for code in range(16))
    assert model_bench.string_map(text)[2] == pytest.approx(3 * 4.7e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.string_map(text.replace("vsk_c7", "vsk_x7"))


def test_powerup_waveforms(tmp_path):
    path = tmp_path / "run.dat"
    names = ["time", "v(vdda)", "v(vdd)", "v(tsense)", "v(x0.q)", "v(x0.qb)"]
    rows = [[0.0, 0.0, 1.2, 27, 0.0, 0.0], [1e-9, 0.1, 1.2, 27, 0.02, 0.01], [2e-9, 0.2, 1.2, 27, 0.05, 0.01]]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    run = model_bench.Powerup(path, 1)
    assert run.at(1.5e-9) == pytest.approx([0.025])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows[:2]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.Powerup(path, 1)
    path.write_text(" ".join(names[:-1]) + "\n" + "\n".join(" ".join(map(str, row[:-1])) for row in rows) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.Powerup(path, 1)
