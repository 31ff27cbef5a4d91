"""Write-loop phase margin at three charging currents."""

import os

from sahel.loop import phase_margin, read_tian

LOOPS = {"pm_100n_deg": "1", "pm_1u_deg": "2", "pm_10u_deg": "3"}


def figures(run_dir, options):
    path = os.path.join(run_dir, "write_pm.txt")
    result = {}
    for name, index in LOOPS.items():
        frequency, gain = read_tian(path, node=f"ret{index}", source=f"vtian{index}")
        result[name] = phase_margin(frequency, gain)[0]
    result = {"pm_deg": min(result.values()), **result}
    return result
