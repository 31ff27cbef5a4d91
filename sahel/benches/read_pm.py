"""Read-buffer phase margin in hold and read, and open-loop gain at 0.3 V."""

import os

from sahel.loop import low_frequency_gain_db, phase_margin, read_tian

CONFIGURATIONS = {"hold": "1", "read": "2"}


def figures(run_dir, options):
    path = os.path.join(run_dir, "read_pm.txt")
    margins = {}
    gains = []
    for name, index in CONFIGURATIONS.items():
        frequency, gain = read_tian(path, node=f"ret{index}", source=f"vtian{index}")
        margins[f"pm_{name}_deg"] = phase_margin(frequency, gain)[0]
        gains.append(low_frequency_gain_db(gain))
    return {"pm_deg": min(margins.values()), **margins, "gain_db": min(gains)}
