Clock-ready logic
=================

``flocco_ready`` keeps ``clk`` quiet for the first eight ring cycles after a
wake-up. It counts the rising edges of ``ck`` once ``rst_n`` is released and
sets ``rdy`` on the eighth. A clock-gate latch, transparent while ``ck`` is
low, takes ``rdy`` during the low phase that follows, so ``gck`` carries the
ninth rising edge of ``ck`` and every one after it, and never a shortened
pulse. The counter then holds at its terminal count until the next reset.

The logic sits on the gated rail ``vddl`` and is held in reset by ``rst_n``,
which the output stage makes on the always-on rail (see the note on the
output stage). Its clock is the core's ``ck`` squared up by two inverters on
``vddl`` in the output stage, because at 1 uA the core's own edge takes up to
4.5 ns (see the note on the clock buffer).

Ports and state
---------------

========== ======= ===============================================================
Name       Kind    Function
========== ======= ===============================================================
``ck``     input   ring clock, the core's ``ck`` through the clock buffer
``rst_n``  input   asynchronous reset, active low, from the output stage
``gck``    output  ``ck`` from its ninth rising edge on, to the clk driver
``rdy``    output  high from the eighth rising edge of ``ck``, to the ready buffer
``count``  3 flops edges seen, 0 to 7, held at 0 once ``rdy`` is set
``rdy``    1 flop  terminal count reached (the ``rdy`` output)
``enable`` latch   ``rdy`` as seen during the last low phase of ``ck``
========== ======= ===============================================================

Every flop and the latch are cleared by ``rst_n``. After a release only bit 0
of the counter can change on the first edge, so a release close to an edge
cannot land the counter anywhere but 0 or 1.

For example, with ``ck`` edges numbered from 1 after the release, the
counter reads 7 after edge 7 and edge 8 sets ``rdy`` and wraps the counter to
0. The latch is opaque while ``ck`` is high, so ``gck`` stays low through the
high phase of edge 8. It opens in the low phase, and edge 9 is the first to
reach ``gck``. ``ready`` therefore rises one ring period before the first
``clk`` edge.

Netlist
-------

The benches simulate the routed block of the stock OpenROAD flow
(doc/notes/flow.rst). ``make netlists`` reads the flow's final netlist,
which holds every placed instance with its supply pins, into JSON with
Yosys, and ``scripts/ready_spice.py`` writes ``build/flocco_ready.spice``
from it with every cell's ports in the order of the kit's SPICE subcircuit.
The script stops when a cell's VPWR or VPB is not on ``vddl``, or its VGND
or VNB not on ``vss``. It reads every cell pin's direction from the kit's
typical Liberty and stops on an input left unconnected, which would
otherwise float in the transistor netlist. An unconnected output, such as a
flop's ``Q_N``, gets a net of its own. Fill and tap cells have supply pins
only and no Liberty entry, so they need none. The netlist holds 37 kit
cells: four ``dfrtp_1``, one ``dlrtn_1``, seven gates (the gate of ``gck``
an ``and2_1``), the clock tree, port and hold buffers, taps, decaps and
fill, and no tie cell.

Until the routed block was drawn into the macro, the project synthesised
the logic with its own Yosys script, and the benches simulated that
netlist. It was dropped once nothing used it.
