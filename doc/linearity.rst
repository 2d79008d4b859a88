Model linearity
===============

The linearity of the readout chain is recorded on the slice's real-number model, driven by
the sequencer over whole 512-column lines. A ramp fine enough for the DNL needs tens of
thousands of reads, far more than a transistor run can take, so you make this record outside
CI with ``make linearity`` and it is kept on this page.

How the record is made
----------------------

For each corner, the model bench (``signoff sim signoff/readout.toml model --corner CORNER``)
fits the model's parameters to the block runs of that corner. model/linearity.py then runs
the testbench model/linearity_tb.sv in Icarus with those parameters. The sequencer, with
COLUMNS = 512, drives the model through a 512-stage column pointer at gain code 3 (gain 2).

The light is set pixel by pixel at each reset of its row. Over 32 frames of 512 columns
and 4 rows this makes a ramp of 65,536 even steps from dark to full scale. The full-scale
light gives a 0.5 V pixel output swing (+1 V at the output) after the integration of one
frame, and it is found from the model's own pixel and follower transfers. A pixel steps down
by one step from one exposure to the next, because the reference sample integrates the light
of the next exposure. Every read then carries the same small offset from it, and the dark
read none. The first read of rows 1 to 3 integrates from the sequencer's reset, not from a
line, and is left out.

At each STROBE the testbench prints the read's column, row, code and output, its pixel output
swing as held on the column's capacitors (reference minus signal) and the pixel-node swing
between the same two sample instants. The figures are taken from these reads.

==========  ============================================================================
Figure      Definition
==========  ============================================================================
INL         Endpoint INL of the output against the pixel-node swing, over the reads
            with a pixel output swing of 0 to 0.5 V, in % of 2 V
DNL         Largest magnitude of w / W - 1 in LSB, where w is the light between a code's
            two transitions and W its mean over every code whose both transitions lie on
            the ramp
Code error  Largest magnitude of code - 4096 G swing / (REFT - REFB), G = 2, with the
            code taken unclipped from the output and the swing held on the capacitors
==========  ============================================================================

A transition is placed midway between the last read below the code and the first read at
or above it, so each width is known to within one step of light. A chain with no DNL can
therefore show up to 1 / (steps per code) LSB, and the steps per code are given with each
result. The widths are compared with their mean over the whole ramp, so the chain's smooth
curvature adds to the DNL as well. Codes 0 and 4095 are never crossed on both sides and are
left out.

Results
-------

No run is recorded yet. Run ``make linearity`` to fit the parameters at every corner and
write the table here.
