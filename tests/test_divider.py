import numpy as np
import pytest

import divider
from measure import MeasureError
from wrdata_files import write_wrdata

SUPPLY = 0.7




def edges_for(pairs, frequency, counts=None, tail=2):
    """Clock rises as the bench drives them, and div_clk 30 ps after the rise that ends each count."""
    period = 1 / frequency
    counts = counts if counts is not None else [3 * p + s for p, s in pairs]
    cycles = sum(counts) + tail + 1
    clock = period / 2 + 10e-12 + period * np.arange(cycles)
    marks = np.concatenate(([0], np.cumsum(counts)))
    return clock, clock[marks] + 30e-12, period * (cycles + 0.5)


def square(time, rises, width, high=SUPPLY, edge=10e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise + edge / 2) / edge, 0, 1) - np.clip((time - rise - width + edge / 2) / edge, 0, 1)
    return high * value


def write_run(path, pairs, frequency, counts=None, supply=SUPPLY, drop=None, cut=None):
    clock, output, stop = edges_for(pairs, frequency, counts)
    period = 1 / frequency
    time = np.arange(0.0, stop, period / 40)
    columns = {"time": time, "v(clk)": square(time, clock, period / 2, supply),
               "v(div_clk)": square(time, output, 3 * period, supply), "v(vdd)": np.full_like(time, supply)}
    if drop:
        del columns[drop]
    if cut:
        columns = {name: value[time < cut] for name, value in columns.items()}
    write_wrdata(path, columns)
    return stop


# schedule and codes

def test_schedule_changes_codes_between_loads():
    pairs = divider.sequence(1)
    period = 1 / 7e9
    boundaries, changes = divider.schedule(pairs, 7e9)
    assert boundaries[0] == pytest.approx(250e-12)
    assert divider.schedule(pairs, 2e9)[0][0] == pytest.approx(250e-12)
    assert divider.schedule(pairs, 1e9)[0][0] == pytest.approx(500e-12)
    assert len(boundaries) == len(pairs) + 1 and len(changes) == len(pairs) - 1
    assert np.diff(boundaries) / period == pytest.approx([3 * p + s for p, s in pairs])
    for boundary, following, change in zip(boundaries[:-1], boundaries[1:], changes):
        assert boundary + 4 * period < change < following - 3 * period


def test_code_sources_follow_the_sequence():
    pairs = [(3, 1), (6, 2)]
    text = divider.code_sources(pairs, [1e-9], 0.7)
    assert "vcode_p2 p2_source 0 pwl(0 0 1e-09 0 1.02e-09 0.7)" in text
    assert "vcode_p1 p1_source 0 0.7" in text
    assert "vcode_p0 p0_source 0 pwl(0 0.7 1e-09 0.7 1.02e-09 0)" in text
    assert "vcode_s1 s1_source 0 pwl(0 0 1e-09 0 1.02e-09 0.7)" in text
    assert "vcode_s0 s0_source 0 pwl(0 0.7 1e-09 0.7 1.02e-09 0)" in text
    assert text.count("{1k*rscale}") == 5


@pytest.mark.parametrize("frequency, longest_step, step", [
    (2e9, 10e-12, 10e-12), (2e9, 5e-12, 5e-12), (2.5e9, 10e-12, 8e-12), (5e9, 10e-12, 4e-12),
    (11e9, 10e-12, 1 / 11e9 / 50)])
def test_deck_sets_step_and_clock(frequency, longest_step, step):
    pairs = divider.sequence(1)
    body, found_step, stop = divider.deck(pairs, frequency, 0.7, longest_step)
    assert found_step == pytest.approx(step)
    period = 1 / frequency
    first = max(period / 2, 250e-12)
    assert stop == pytest.approx(first + (sum(3 * p + s for p, s in pairs) + divider.TAIL_CYCLES) * period)
    assert f"sin({{vdd/2}} {{vdd/2}} {frequency:.6g} {first - period / 4:.6g} 0 -90)" in body
    assert "pulse(" not in body
    assert "%" not in body and "xdivider vdd 0 clk p2 p1 p0 s1 s0 div_clk divider" in body


def test_sequence_repeats_every_pair():
    assert divider.sequence(1) == divider.PAIRS
    assert divider.sequence(2) == divider.PAIRS + divider.PAIRS[::-1]
    assert divider.sequence(3)[22:] == divider.PAIRS
    assert len(divider.PAIRS) == 11 and {3 * p + s for p, s in divider.PAIRS} == set(range(10, 21))


def test_plan_judges_two_rounds_at_the_top_only():
    runs = divider.plan(9.1e9)
    assert [(label, rounds) for label, _, rounds in runs] == [("2", 1), ("5", 1), ("7", 1), ("top", 2)]
    assert [frequency for _, frequency, _ in runs] == pytest.approx([2e9, 5e9, 7e9, 9.1e9])
    periods = {label: len(divider.sequence(rounds)) for label, _, rounds in runs}
    assert periods["top"] == 22 and sum(periods.values()) == 55


def test_code_sources_hold_the_codes_across_the_turn():
    pairs = divider.sequence(2)
    _, changes = divider.schedule(pairs, 9e9)
    text = divider.code_sources(pairs, changes, 0.7)
    turn = changes[10]
    # p = 6 and s = 2 on either side of the turn, so no source moves there
    assert f"{turn:.6g} " not in text
    assert f"{changes[9]:.6g} " in text and f"{changes[11]:.6g} " in text


# judging

def test_judge_names_a_miscount_in_the_reversed_round():
    pairs = divider.sequence(2)
    counts = [3 * p + s for p, s in pairs]
    counts[12] += 1
    clock, output, _ = edges_for(pairs, 9e9, counts)
    wrong, judged, found, extra = divider.judge(clock, output, pairs)
    assert found == counts and pairs[12] == (6, 1)
    assert {pair: count for pair, count in wrong.items() if count} == {(6, 1): 1}
    assert sum(judged.values()) == 22 and extra == 0


def test_judge_counts_every_period_of_a_clean_sequence():
    pairs = divider.sequence(2)
    clock, output, _ = edges_for(pairs, 9e9)
    wrong, judged, counts, extra = divider.judge(clock, output, pairs)
    assert counts == [3 * p + s for p, s in pairs]
    assert sum(wrong.values()) == 0 and extra == 0
    assert all(value == 2 for value in judged.values())


@pytest.mark.parametrize("counts, wrong_pairs", [
    ([10, 12, 11, 13, 14, 15, 16, 17, 18, 19, 20], {(3, 2), (4, 0)}),
    ([10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 21], {(6, 2)}),
    ([11, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20], {(3, 1)}),
], ids=["two swapped", "last long", "first long"])
def test_judge_names_the_pairs_that_miscount(counts, wrong_pairs):
    pairs = divider.sequence(1)
    clock, output, _ = edges_for(pairs, 7e9, counts)
    wrong, judged, found, extra = divider.judge(clock, output, pairs)
    assert found == counts
    assert {pair for pair, count in wrong.items() if count} == wrong_pairs
    assert sum(judged.values()) == 11 and extra == 0


def test_judge_counts_missing_and_extra_periods_as_wrong():
    pairs = divider.sequence(1)
    clock, output, _ = edges_for(pairs, 7e9)
    wrong, judged, _, extra = divider.judge(clock, output[:-3], pairs)
    assert sum(judged.values()) == 8 and sum(wrong.values()) == 3
    assert {pair for pair, count in wrong.items() if count} == set(pairs[-3:])
    halved = np.sort(np.concatenate([output, output[:-1] + np.diff(output) / 2]))
    wrong, judged, _, extra = divider.judge(clock, halved, pairs)
    assert extra == 11 and sum(wrong.values()) == 11


def test_judge_rejects_a_clock_that_never_ran():
    with pytest.raises(MeasureError):
        divider.judge([1e-9], [1e-9, 2e-9], divider.sequence(1))


def test_judge_file_reads_a_run(tmp_path):
    pairs = divider.sequence(1)
    path = tmp_path / "divide.txt"
    stop = write_run(path, pairs, 7e9)
    wrong, judged, counts, extra = divider.judge_file(path, pairs, stop * 0.99)
    assert counts == [3 * p + s for p, s in pairs] and sum(wrong.values()) == 0


@pytest.mark.parametrize("change", [{"supply": 0.0}, {"drop": "v(div_clk)"}, {"cut": 1e-9}],
                         ids=["no supply", "no div_clk", "run too short"])
def test_judge_file_rejects_bad_runs(tmp_path, change):
    pairs = divider.sequence(1)
    path = tmp_path / "divide.txt"
    stop = write_run(path, pairs, 7e9, **change)
    with pytest.raises(MeasureError):
        divider.judge_file(path, pairs, stop * 0.99)


class StallingBench:
    """Writes a clean divider run for each deck, after the given number of solver stalls."""

    def __init__(self, folder, frequency, stalls, message="timestep too small"):
        self.folder, self.frequency, self.stalls, self.message = folder, frequency, stalls, message
        self.vdd, self.log, self.steps = SUPPLY, lambda text: None, []

    def simulate(self, name, body, control):
        step, stop = (float(value) for value in control[0].split()[1:3])
        self.steps.append(step)
        if self.stalls:
            self.stalls -= 1
            raise divider.BenchError(f"{name}: ngspice exit 0: ['doAnalyses: {self.message}']")
        pairs = divider.sequence(1)
        clock, output, _ = edges_for(pairs, self.frequency)
        period = 1 / self.frequency
        time = np.arange(0.0, stop + period / 40, period / 40)
        write_wrdata(self.folder / f"{name}.txt", {
            "time": time, "v(clk)": square(time, clock, period / 2), "v(div_clk)": square(time, output, 3 * period),
            "v(vdd)": np.full_like(time, SUPPLY)})


@pytest.mark.parametrize("longest, step", [(10e-12, 10e-12), (5e-12, 5e-12)])
def test_run_divider_runs_once_at_the_step_given(tmp_path, longest, step):
    bench = StallingBench(tmp_path, 2e9, stalls=0)
    wrong, judged, counts, extra = divider.run_divider(bench, 2e9, 1, "divide_2", longest)
    assert bench.steps == pytest.approx([step])
    assert sum(wrong.values()) == 0 and sum(judged.values()) == 11 and extra == 0


@pytest.mark.parametrize("message", ["timestep too small", "singular matrix"])
def test_run_divider_fails_on_a_stall_without_another_run(tmp_path, message):
    bench = StallingBench(tmp_path, 2e9, 1, message)
    with pytest.raises(divider.BenchError, match=message):
        divider.run_divider(bench, 2e9, 1, "divide_2")
    assert len(bench.steps) == 1 and not list(tmp_path.glob("*again*"))


@pytest.mark.parametrize("process, temp, step", [
    ("ff", "0", 5e-12), ("ff", "105", 10e-12), ("ss", "0", 10e-12), ("tt", "0", 10e-12), ("ff", "0.2", 5e-12)])
def test_longest_step_by_process_and_temperature(process, temp, step):
    assert divider.longest_step(process, temp) == pytest.approx(step)


@pytest.mark.parametrize("text, process", [("* ff temp=0\n.include /pdk/models/ngspice/7nm_FF.pm\n", "ff"),
                                           (".include 7nm_SS.pm\n.temp 0\n", "ss"),
                                           (".include 7nm_TT.pm\n", "tt")])
def test_kit_process_reads_the_model_card(tmp_path, text, process):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert divider.kit_process(header) == process


@pytest.mark.parametrize("text", ["* tt\n.temp 25\n", ".include 7nm_TT.pm\n.include 7nm_FF.pm\n", None],
                         ids=["no card", "two cards", "no header"])
def test_kit_process_fails_without_one_model_card(tmp_path, text):
    header = tmp_path / "header.spice"
    if text is not None:
        header.write_text(text)
    with pytest.raises(divider.BenchError):
        divider.kit_process(header)


def test_judge_file_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        divider.judge_file(tmp_path / "absent.txt", divider.sequence(1), 1e-9)


# figures

def answer(pairs, bad=()):
    wrong = {pair: int(pair in bad) for pair in pairs}
    judged = {pair: pairs.count(pair) for pair in pairs}
    return wrong, judged, [], 0


@pytest.mark.parametrize("order", [1, -1])
def test_figures_total_every_run(order):
    runs = [(("2", 2e9), answer(divider.sequence(1), {(4, 1)})), (("7", 7e9), answer(divider.sequence(1))),
            (("top", 10.8e9), answer(divider.sequence(2), {(6, 2)}))]
    figures = divider.figures_of(dict(runs[::order]))
    assert figures == {"divider_errors": 2, "divider_periods": 44, "top_periods": 22, "pairs_ok": 9}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_count_top_periods_from_the_top_run_only(order):
    runs = [(("2", 2e9), answer(divider.sequence(2))), (("top", 9.1e9), answer(divider.sequence(1)))]
    figures = divider.figures_of(dict(runs[::order]))
    assert figures["top_periods"] == 11 and figures["divider_periods"] == 33


def test_figures_fail_every_pair_on_an_extra_edge():
    wrong, judged, counts, _ = answer(divider.sequence(1))
    figures = divider.figures_of({("2", 2e9): (wrong, judged, counts, 1)})
    assert figures["pairs_ok"] == 0 and figures["divider_errors"] == 1


class RecordingBench(StallingBench):
    def simulate(self, name, body, control):
        self.decks = getattr(self, "decks", []) + [(body, control)]
        super().simulate(name, body, control)


def test_the_deck_saves_what_the_judgement_writes_out(tmp_path):
    bench = RecordingBench(tmp_path, 2e9, stalls=0)
    divider.run_divider(bench, 2e9, 1, "divide_2")
    (body, control), = bench.decks
    saved = [line.split()[1:] for line in body.splitlines() if line.startswith(".save")]
    written = [line.split()[2:] for line in control if line.startswith("wrdata")]
    assert len(saved) == 1 and len(written) == 1
    assert set(written[0]) <= set(saved[0]) and "v(div_clk)" in saved[0]
