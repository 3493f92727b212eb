#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_cases.py    writes the WUP waveform test cases
# -----------------------------------------------------------------------------
"""Write wup_two_pulses.dat: WUP at 1.2 V rising at 1.0 ms and 3.0 ms, 0.5 ms
wide, sampled every 10 us, in ngspice's wrdata layout."""

from pathlib import Path

import numpy as np

times = np.arange(0, 4.0001e-3, 10e-6)
values = np.where(((times >= 1.0e-3) & (times < 1.5e-3)) | ((times >= 3.0e-3) & (times < 3.5e-3)), 1.2, 0.0)
rows = ["time v(wup)"] + [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
Path(__file__).with_name("wup_two_pulses.dat").write_text("\n".join(rows) + "\n")
