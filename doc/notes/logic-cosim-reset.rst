First reset lost in co-simulation
=================================

The logic bench runs ``flocco_ready`` in Icarus under ngspice's ``d_cosim``
(the ``ivlng`` plug-in), clocked by the Verilog-A ring model. In the first
run of the bench, ``rdy`` never rose and ``gck`` went to X on every high
phase of ``ck``, although ``rst_n`` was low from the start and rose at the
first wake.

The plug-in sets every input of the top module to 0 when the simulation
starts, before the flops' ``always_ff`` blocks wait on ``negedge rst_n``.
ngspice then sends ``rst_n`` low as well, which is no change, so the RTL
never sees a falling edge. The counter, ``rdy`` and the latch stay X, and
``gck = ck & enable`` is X whenever ``ck`` is high. The synthesised netlist
would be cleared by the level of ``rst_n``, so this is a property of the
bench, not of the design.

The bench now holds ``rst_n`` high for the first 2 ns (a NAND of ``pd`` and
a start signal) and lets it follow ``pd`` after that. The falling edge at
2 ns clears the logic during the first sleep, and every wake of the run
then counts correctly (``logic.failures`` 0 at typical, run
``signoff sim signoff/flocco.toml logic --corner typical``).

Two more points about the plug-in. ``sim_args`` must give the compiled file
name exactly as ``iverilog -o`` wrote it (``logic_dut.vvp``), and the bench
runs every tool with a time-out, because one trial with a wrong name left
ngspice waiting with no output. In SystemVerilog mode Icarus also creates a
``$unit`` scope, which did not stop the plug-in from finding the wrapper
``logic_dut`` as its top module.

The power-up case itself, with every state unknown, is judged by the Icarus
reset test ``benches/logic_reset_tb.sv``, which asserts ``rst_n`` while
``ck`` is low, high and unknown and counts every X or Z on ``gck`` and
``rdy`` from the assertion until two cycles after ``rdy``. It gives 0 on
the RTL. Run by hand on a copy of the RTL whose latch has no reset, it
gives 120.
