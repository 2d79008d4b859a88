Design notes
============

Each design failure met while the slice was built, with its cause and its fix. Figures name the
bench and corner that made them.

Bottom-plate line opened after the sample lines
-----------------------------------------------

The first drivers gave SHB, SHS and SHR the same two inverter stages. At the far column, SHB
opened 0.3 to 0.9 ns after SHS (drivers bench of the development runs, tt, ss_cold, ff_cold),
because SHB carries twice the gate load of a sample line through the same 2 kOhm of wire. The
sample switches then injected their charge onto a grounded plate. SHS and SHR now pass a slow
first stage (long channel, 100 fF) ahead of their buffer, and SHB opens 5 to 9 ns first at the far
column at every corner.

Replica multiplied two levels up
--------------------------------

The m=511 column replica stopped ngspice with "Mismatch: 0 formal but 1 actual params": ngspice
passes an instance's m into nested subcircuits that have no parameter of that name, and fails
where the devices sit two levels below it. column and column_sh take a ``copies`` parameter and
pass it down as m on each device and kit cell, which gave the expected multiple on a two-level
test cell (10 copies drew 10.0 times the current).

Operating point of the whole slice
----------------------------------

The operating point of the slice with its sequencer did not converge (gmin and source stepping
both failed), because the switched-capacitor nodes have no DC path. The slice benches start from
zero (``uic``), ramp every supply and reference in 1 us and release the sequencer's reset at
3 us, which is also how the part powers up.
