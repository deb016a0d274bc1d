"""Settle benches, steady and after a wake: each bench's own control section on ideal outputs with known answers."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402
from model import runs  # noqa: E402

WINDOW_NS = 1500.0
LIMIT_NS = 400.0


class Deck:
    """A settle bench on its own ideal circuit, with the figures it prints on top of the step's."""

    def __init__(self, bench, case, printed):
        self.bench = ROOT / "benches" / bench
        self.ideal = ROOT / "tests" / "cases" / case / "ideal.sp"
        self.printed = ["settle_ns", "step_v", "out_cm_error_mv", *printed]

    def log(self, folder, drop=None, **values):
        return known_answer.run(self.bench, self.ideal, folder, "known", values, drop)

    def run(self, folder, drop=None, **values):
        """The log and its figures; each figure is printed once."""
        text = self.log(folder, drop, **values)
        names = self.printed + ["settle_error_ppm"] * bool(re.search(r"(?m)^settle_error_ppm\s*=", text))
        return text, runs.read_figures(text, names)


# amplification from 2.25 us, sampled at 2.75 us
SETTLE = Deck("settle.sp", "settle_bench", [])
# amplification from 14.25 us, 55 cycles after the wake at 11.5 us, sampled at 14.75 us
SETTLE_WAKE = Deck("settle_wake.sp", "settle_wake_bench", ["bias_wake_us"])


@pytest.fixture(params=[SETTLE, SETTLE_WAKE], ids=["settle", "settle_wake"])
def deck(request):
    return request.param


def has_error(text):
    return bool(re.search(r"(?m)^\s*error", text, re.I))


def to_half_mv_ns(amp, tau_ns, late=0.0):
    """Time after the start of the amplification at which amp (1 - exp(-t/tau)) + late comes within 0.5 mV of amp."""
    return tau_ns * math.log(amp / (0.5e-3 + late))


@pytest.mark.parametrize("amp, tau_ns", [(1.0, 30), (0.99, 45), (1.01, 20)])
def test_known_exponential_settling(tmp_path, deck, amp, tau_ns):
    text, figures = deck.run(tmp_path, amp=amp, tau=f"{tau_ns}n")
    assert figures["settle_ns"] == pytest.approx(to_half_mv_ns(amp, tau_ns), abs=2.0)
    assert figures["settle_ns"] < LIMIT_NS
    assert figures["step_v"] == pytest.approx(amp, abs=1e-5)
    assert not has_error(text)


def test_a_slow_output_fails(tmp_path, deck):
    # within 2 % of 1 V by the end, but past 0.5 mV only after 456 ns
    _, figures = deck.run(tmp_path, amp=1.0, tau="60n")
    assert figures["settle_ns"] == pytest.approx(to_half_mv_ns(1.0, 60), abs=2.0)
    assert figures["settle_ns"] > LIMIT_NS
    # so slow that it ends 23 % short of its step
    _, figures = deck.run(tmp_path, amp=1.0, tau="1u")
    assert figures["step_v"] == pytest.approx(1 - math.exp(-1.45), abs=0.01)
    assert figures["settle_ns"] == pytest.approx(WINDOW_NS, abs=0.01)


def test_a_dead_output_fails(tmp_path, deck):
    text, figures = deck.run(tmp_path, amp=0.0)
    assert figures["step_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle_ns"] == pytest.approx(WINDOW_NS, abs=0.01)
    assert "settle_error_ppm" not in figures
    assert not has_error(text)


def test_a_railed_output_fails(tmp_path, deck):
    # outp at 1.8 V and outn at 0 V, reached in a few ns
    _, figures = deck.run(tmp_path, amp=1.8, tau="5n", cm=0.1)
    assert figures["step_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["settle_ns"] == pytest.approx(WINDOW_NS, abs=0.01)


def test_a_step_of_the_wrong_sign_fails(tmp_path, deck):
    _, figures = deck.run(tmp_path, amp=-1.0, tau="30n")
    assert figures["step_v"] == pytest.approx(-1.0, abs=1e-5)
    assert figures["settle_ns"] == pytest.approx(WINDOW_NS, abs=0.01)


@pytest.mark.parametrize("amp, judged", [(0.975, False), (0.985, True), (1.015, True), (1.025, False)])
def test_the_step_window_is_one_volt_within_two_percent(tmp_path, deck, amp, judged):
    _, figures = deck.run(tmp_path, amp=amp, tau="30n")
    expected = to_half_mv_ns(amp, 30) if judged else WINDOW_NS
    assert figures["settle_ns"] == pytest.approx(expected, abs=2.0)


@pytest.mark.parametrize("late, cm", [(0.3e-3, -0.012), (-0.3e-3, 0.007)])
def test_known_common_mode_and_error_at_the_sampling_edge(tmp_path, deck, late, cm):
    # the output stands late off its final value until past the sampling edge, inside the 0.5 mV band, and
    # the band is judged about the final value, so the crossing moves with late
    _, figures = deck.run(tmp_path, amp=1.0, tau="30n", late=late, cm=cm)
    assert figures["settle_error_ppm"] == pytest.approx(-1e6 * late, abs=0.5)
    assert figures["out_cm_error_mv"] == pytest.approx(1000 * cm, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(to_half_mv_ns(1.0, 30, late), abs=2.0)


def test_the_settling_error_is_read_at_the_sampling_edge(tmp_path, deck):
    _, figures = deck.run(tmp_path, amp=1.0, tau="30n", blip=0.4e-3)
    assert figures["settle_error_ppm"] == pytest.approx(-400, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(to_half_mv_ns(1.0, 30), abs=2.0)


def test_a_missing_output_node_fails(tmp_path, deck):
    text = deck.log(tmp_path, "bon", amp=1.0)
    with pytest.raises(runs.FigureError):
        runs.read_figures(text, ["settle_ns"])
    assert re.search(r"(?m)^Error: .*no such vector", text)


def test_the_convert_bench_reads_its_figures(tmp_path):
    text, _ = SETTLE.run(tmp_path, amp=1.0, tau="30n", late=0.2e-3)
    found = runs.read_figures(text, ["settle_ns", "settle_error_ppm"])
    assert found["settle_error_ppm"] == pytest.approx(-200, abs=0.5)
