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


def instance_ports(path):
    """Instance name to its nets and its cell, for subcircuit instances and capacitors."""
    table = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0].lower() in "xc" and not words[0].startswith("*"):
            table[words[0]] = words[1:]
    return table


def test_band_bench_loads_div_clk_with_the_divider_clock_pins():
    divider = instance_ports("spice/divider.spice")
    bench = instance_ports("benches/vco_bands.sp")

    # Every divider instance on its clock net is a flop clock pin or the clock wire
    on_clock = {name: nets for name, nets in divider.items() if "clk" in nets}
    flops = {name: nets for name, nets in on_clock.items() if nets[-1] == "sg13g2_dfrbpq_1"}
    assert set(on_clock) == set(flops) | {"cwire_clk"}
    assert all(nets.index("clk") == 1 for nets in flops.values())
    assert len(flops) == 6

    loads = {name: nets for name, nets in bench.items() if "div_clk" in nets and name != "xout"}
    assert set(loads) == set(on_clock)
    for name, nets in flops.items():
        assert loads[name][-1] == nets[-1], f"{name} is not the divider's cell"
        assert loads[name][1] == "div_clk"
        assert loads[name][3:] == ["vss", "vdd", "vss", nets[-1]], f"{name} is not held in reset"
    assert loads["cwire_clk"][1:] == divider["cwire_clk"][1:]
