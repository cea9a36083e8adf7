import math

import numpy as np
import pytest

from giadu import records

TONE = 24e9


def grid(stop=20e-9, step=0.5e-12):
    return np.arange(0, stop, step)


def test_envelope_of_a_sine():
    time = grid()
    values = 0.3 * np.sin(2 * math.pi * TONE * time + 0.4)
    envelope = records.envelope(time, values)
    settled = time >= records.ENVELOPE_S
    assert envelope[settled] == pytest.approx(0.3, rel=1e-2)


@pytest.mark.parametrize("before, after", [(0.1, 0.5), (0.5, 0.1)])
def test_envelope_follows_a_step_in_either_direction(before, after):
    time = grid()
    amplitude = np.where(time < 10e-9, before, after)
    envelope = records.envelope(time, amplitude * np.sin(2 * math.pi * TONE * time))

    # The peak over the window ending at each time: the larger level holds
    # until one window after the step, and a rise shows within one period
    assert envelope[(time > 2e-9) & (time < 10e-9)] == pytest.approx(before, rel=1e-2)
    assert envelope[time > 10e-9 + records.ENVELOPE_S + 1 / TONE] == pytest.approx(after, rel=1e-2)
    if after > before:
        assert envelope[np.searchsorted(time, 10e-9 + 1 / TONE)] == pytest.approx(after, rel=1e-2)


def test_csv_carries_its_source_line(tmp_path):
    path = tmp_path / "compression.csv"
    records.write_csv(path, "from the Verilog-A model", ["pin_dbm", "pout_dbm"], [(-40, -23.3), (-35, -18.3)])
    lines = path.read_text().splitlines()
    assert lines == ["# from the Verilog-A model", "pin_dbm,pout_dbm", "-40,-23.3", "-35,-18.3"]
