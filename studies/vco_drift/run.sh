#!/bin/sh
# Two ngspice processes at a time, one thread each (study.py WORKERS).
set -e
cd "$(dirname "$0")"

# RING AT FIXED CURRENT
python3 study.py fixed --corners slow,fast,tt
python3 study.py fixed --corners ss_1v20,tt_1v08,ff_1v08,ss_1v32 --temps=-40,85

# REFERENCE SIZING
python3 sizing/mirror.py candidate/bias_exp10k.spice check
python3 sizing/mirror.py candidate/bias_exp10k.spice compare
python3 sizing/mirror.py candidate/bias_headroom.spice compare
python3 sizing/tune.py

# DESIGNS
python3 study.py design --name baseline
python3 study.py design --name exp10k --bias candidate/bias_exp10k.spice --coarse --start 3e-7
STUDY_SUPPLY_SETTLE=60e-9 python3 study.py design --name headroom --bias candidate/bias_headroom.spice --coarse --start 3e-7
STUDY_SUPPLY_SETTLE=60e-9 python3 supply_check.py baseline ../../spice/bias.spice
python3 summary.py baseline exp10k headroom
