import sys
import mirror
bias, nodes = sys.argv[1], sys.argv[2].split(",")
for process, vdd, temp in (("ss", 1.08, -40), ("ss", 1.08, 22.5), ("tt", 1.2, 27), ("ff", 1.32, 22.5), ("ff", 1.32, 85)):
    deck = mirror.DECK.replace("wrdata {out} i(vfloor) i(vunit) v(check) i(vsupply)",
                               "wrdata {out} " + " ".join(f"v(xbias.{n})" for n in nodes))
    old, mirror.DECK = mirror.DECK, deck
    data = mirror.run(bias, process, vdd, f"option temp={temp}\nop", f"nodes_{process}.txt")
    mirror.DECK = old
    values = data.reshape(-1)[1::2] if data.ndim == 1 else data[0, 1::2]
    print(f"{process} {vdd} {temp:5}: " + " ".join(f"{n} {v:.3f}" for n, v in zip(nodes, values)))
