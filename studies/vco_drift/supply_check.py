#!/usr/bin/env python3
import json
import sys

import study

# Supply points of a finished design study again, at the calibration
# temperature alone, with the settling time given in STUDY_SUPPLY_SETTLE.
name, bias = sys.argv[1], sys.argv[2]
result = json.loads((study.OUT / f"{name}.json").read_text())
folders = []
for corner in ("tt", "slow", "fast"):
    setting = study.CORNERS[corner]
    vdd, band, vlock = setting["vdd"], result[corner]["band"], result[corner]["vlock"]
    slots = [(band, vlock, vdd, 20e-9, 3, 130e6)]
    slots += [(band, vlock, vdd + d, study.SUPPLY_SETTLE, 4, 150e6) for d in (-study.SUPPLY_STEP, study.SUPPLY_STEP)]
    folder = study.RUNS / f"{name}_supply_{corner}"
    folders.append(study.write_deck(folder, f"{name} supply, {corner}", corner, setting["temp"], slots,
                                    str((study.HERE / bias).resolve()), str(study.ROOT / "spice/vco_core.spice")))
study.run_all(folders)
for corner, folder in zip(("tt", "slow", "fast"), folders):
    f = study.frequencies(folder)
    print(f"{corner}: {f[0]['f_mhz']:.2f} MHz, {f[1]['f_mhz']:.2f} at -50 mV, {f[2]['f_mhz']:.2f} at +50 mV, "
          f"{(f[2]['f_mhz'] - f[1]['f_mhz']) / (2 * study.SUPPLY_STEP):.1f} MHz/V")
