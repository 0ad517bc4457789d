import types

import numpy as np
import pytest

import ring
import ring_post
from spice import BenchError, bits
from regulator import split_deck

VDD = 0.7
VCTRL = ring_post.vctrl_points(VDD)


def curve(band, vctrl):
    """A tuning curve whose gain falls along the window as the ring's does, bands 1.16 apart."""
    return 1.0e9 * 1.16 ** band * ((vctrl - 0.14) / 0.06) ** 0.72


def column(index):
    return [curve(band, VCTRL[index]) for band in range(8)]


def source_level(line, moment):
    """Value of a pwl or dc source line at a moment."""
    text = line.split(None, 3)[3]
    if not text.startswith("pwl("):
        return float(text)
    values = [float(value) for value in text[4:-1].split()]
    return float(np.interp(moment, values[0::2], values[1::2]))


def test_stimulus_holds_vctrl_and_steps_the_bands():
    body = split_deck(ring.DECK.read_text())[0]
    bands, holds = [0, 3, 4, 7, 5], [1e-9, 0.5e-9, 0.7e-9, 0.4e-9, 0.6e-9]
    found = ring.stimulus(body, VDD, 0.3325, bands, holds)
    lines = {line.split()[0]: line for line in found.splitlines() if line.split()[:1] in
             (["vctrl"], ["vband2"], ["vband1"], ["vband0"])}
    assert source_level(lines["vctrl"], 0.0) == pytest.approx(0.3325)
    middles = np.cumsum(holds) - np.array(holds) / 2
    for band, moment in zip(bands, middles):
        levels = [source_level(lines[name], moment) for name in ("vband2", "vband1", "vband0")]
        assert levels == pytest.approx([VDD * bit for bit in bits(band, 3)])
    assert "vctrl vctrl 0 0.2\n" not in found


def test_stimulus_needs_the_deck_sources():
    body = split_deck(ring.DECK.read_text())[0].replace("vband1 band1_in 0 0", "vband1 band1_in 0 0.7")
    with pytest.raises(BenchError):
        ring.stimulus(body, VDD, 0.3, [0, 1], [1e-9, 1e-9])


def test_schedule_windows_follow_the_settling_times():
    longest = [1.0e-9, 0.2e-9, 0.1e-9]
    holds, windows = ring.schedule(3, longest)
    first = ring.START_PERIODS * 1.0e-9
    assert holds == pytest.approx([first + 3.05e-9, ring.BAND_SETTLE + 0.61e-9, ring.BAND_SETTLE + 0.305e-9])
    assert windows[0] == pytest.approx((first, first + 3.05e-9))
    assert windows[2] == pytest.approx((sum(holds[:2]) + ring.BAND_SETTLE, sum(holds)))
    holds, windows = ring.schedule(1, [0.1e-9])
    assert windows[0][0] == pytest.approx(ring.FIRST_SETTLE)


def test_top_bounds_from_the_probe():
    longest, fastest = ring.top_bounds(8e9)
    assert longest[7] == pytest.approx(1 / 8e9)
    assert longest[0] == pytest.approx(ring.BAND_RATIO_MAX ** 7 / 8e9)
    assert fastest == pytest.approx(8e9 * ring.PROBE_MARGIN)
    truth = column(6)
    longest, _ = ring.top_bounds(truth[7])
    assert all(bound >= 1 / value for bound, value in zip(longest, truth))


@pytest.mark.parametrize("index", range(5))
def test_next_bounds_bracket_the_column(index):
    longest, fastest = ring.next_bounds(VCTRL, index, column(index + 1), column(index + 2))
    truth = np.array(column(index))
    assert fastest >= truth.max()
    assert fastest < 1.25 * truth.max()
    assert np.all(np.array(longest) >= 1 / truth)
    assert np.all(np.array(longest) < 1.15 / truth)


def test_next_bounds_below_the_top():
    longest, fastest = ring.next_bounds(VCTRL, 5, column(6))
    assert fastest == pytest.approx(max(column(6)) * ring.STEP_MARGIN)
    assert longest == pytest.approx([ring.TOP_GROWTH_MAX / value for value in column(6)])


def test_next_bounds_need_a_rising_curve():
    with pytest.raises(BenchError):
        ring.next_bounds(VCTRL, 2, column(3), column(2))


def clock_data(frequencies, windows, step):
    """Square clk_out at each window's frequency, sampled every step."""
    time = np.arange(0.0, windows[-1][1] + step, step)
    phase = np.zeros_like(time)
    for frequency, (start, stop) in zip(frequencies, windows):
        inside = time >= start - 0.3e-9
        phase[inside] = (time[inside] - start + 0.3e-9) * frequency + 0.3
    return {"time": time, "v(clk_out)": np.where(phase % 1 < 0.5, VDD, 0.0)}


def test_survey_widens_short_windows_and_bounds_a_coarse_step():
    table = types.SimpleNamespace(vdd=VDD)
    windows = [(0.3e-9, 3.0e-9), (3.3e-9, 3.7e-9)]
    longest = [1e-9, 0.1e-9]
    data = clock_data([1.5e9, 6e9], windows, 0.5e-12)
    short, fast = ring.RingTable.survey(table, data, windows, longest, 4e-12)
    assert short == [1]
    assert longest[0] == 1e-9
    assert longest[1] == pytest.approx(1.2 / 6e9, rel=1e-2)
    assert fast == pytest.approx(1.1 * 6e9, rel=1e-2)
    short, fast = ring.RingTable.survey(table, data, windows[:1], [1e-9], 4e-12)
    assert (short, fast) == ([], None)


class FakeBench:
    """Writes a clk_out at one frequency for each deck, after the given number of solver stalls."""

    def __init__(self, folder, frequency, stalls=0):
        self.folder, self.frequency, self.stalls = folder, frequency, stalls
        self.vdd, self.steps, self.cpu = VDD, [], {}
        self.log = lambda text: None

    def simulate(self, name, body, control):
        tran = next(line for line in control if line.startswith("tran")).split()
        step, stop = float(tran[1]), float(tran[2])
        self.steps.append(step)
        if self.stalls:
            self.stalls -= 1
            raise BenchError(f"{name}: ngspice exit 0: ['Error: Transient op failed, timestep too small']")
        time = np.append(np.arange(0.0, stop, step), stop)
        clock = VDD / 2 * (1 + np.sin(2 * np.pi * self.frequency * time))
        columns = {"time": time, "v(clk_out)": clock, "i(vsense_ring)": np.full_like(time, 1e-3)}
        lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
        (self.folder / f"{name}.txt").write_text("\n".join(lines) + "\n")

    def waveform(self, file, stop):
        return ring_post.measure.load_wrdata(self.folder / file)


def fake_table(bench):
    table = ring.RingTable.__new__(ring.RingTable)
    table.bench, table.vdd, table.vctrl = bench, VDD, VCTRL
    table.body = split_deck(ring.DECK.read_text())[0]
    table.control, table.runs = [], []
    return table


def test_column_fails_on_a_stall_without_another_run(tmp_path):
    bench = FakeBench(tmp_path, 2e9, stalls=1)
    with pytest.raises(BenchError, match="timestep too small"):
        fake_table(bench).column("ring_c3", 3, [0, 1], [0.6e-9, 0.6e-9], 4e9)
    assert bench.steps == pytest.approx([5e-12])


def test_column_steps_at_most_seven_picoseconds(tmp_path):
    bench = FakeBench(tmp_path, 1e9)
    found = fake_table(bench).column("ring_c0", 0, [0], [1.5e-9], 1.1e9)
    assert bench.steps == pytest.approx([7e-12])
    assert found[0][0] == pytest.approx(1e9, rel=1e-3)


def test_column_widens_short_windows(tmp_path):
    bench = FakeBench(tmp_path, 2e9)
    table = fake_table(bench)
    found = table.column("ring_c3", 3, [0, 1], [0.1e-9, 0.1e-9], 4e9)
    assert len(bench.steps) == 3
    assert found[0][0] == pytest.approx(2e9, rel=1e-3)
    assert [point["band"] for point in table.runs[0]["points"]] == [0, 1]
    assert table.runs[0]["file"] == "ring_c3_2.txt"


def test_column_gives_up_after_its_tries(tmp_path):
    bench = FakeBench(tmp_path, 2e9)
    with pytest.raises(BenchError, match="no clean run after 3 tries"):
        fake_table(bench).column("ring_c3", 3, [0, 1], [0.02e-9, 0.02e-9], 4e9)
    assert len(bench.steps) == 3
