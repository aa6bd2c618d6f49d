import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The drawn core's band bench repeats the bias chain of spice/bias.spice and
# the output buffer's first stage, because neither block is drawn. The model's
# band deck and the noise bench use the bias block itself and repeat only the
# buffer's stage, and the pump decks load the bias with the core's two diodes.
COPIES = [
    ("spice/bias.spice", ["xinsw", "xindiode", "xpref", "xpdiode", "xunit", "xfloor"],
     "benches/vco_core_bands.sp"),
    ("spice/out_buffer.spice", ["xrn", "xrp"], "benches/vco_core_bands.sp"),
    ("spice/out_buffer.spice", ["xrn", "xrp"], "benches/model/vco_bands.sp"),
    ("spice/out_buffer.spice", ["xrn", "xrp"], "benches/vco_noise.sp"),
    ("spice/vco_core.spice", ["xfdiode", "xudiode"], "benches/model/pump_currents.sp"),
    ("spice/vco_core.spice", ["xfdiode", "xudiode"], "benches/model/pfd_reset.sp"),
]

# The noise bench's copy of ring stage 1, bench instance to core instance
STAGE_COPY = {"xsps": "xps1", "xspi": "xpi1", "xsni": "xni1", "xsns": "xns1", "xsc": "xc1"}


def devices(path):
    """Instance name to its model and size parameters, comments dropped."""
    table = {}
    for line in (ROOT / path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        sizes = sorted(word for word in words if re.match(r"(w|l|ng|m)=", word))
        model = [word for word in words if "=" not in word][-1]
        table[words[0]] = (model, sizes)
    return table


@pytest.mark.parametrize("source,names,deck", COPIES)
def test_bench_repeats_the_sizes(source, names, deck):
    block = devices(source)
    bench = devices(deck)
    for name in names:
        assert name in bench, f"{name} missing from {deck}"
        assert bench[name] == block[name], f"{name} differs from {source}"


def test_noise_bench_stage_is_ring_stage_one():
    core = devices("spice/vco_core.spice")
    bench = devices("benches/vco_noise.sp")
    for copy, original in STAGE_COPY.items():
        assert bench[copy] == core[original], f"{copy} differs from {original}"
