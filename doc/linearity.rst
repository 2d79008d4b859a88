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

Every figure below comes from the model with the parameters that the model bench fitted
at that corner, not from a transistor run.

=======  =======  =========  ================  ==============  ======
Corner   INL (%)  DNL (LSB)  Code error (LSB)  Steps per code  Result
=======  =======  =========  ================  ==============  ======
tt       0.0973   0.064      13.19             16.0            ran
ss_hot   0.2601   0.064      9.11              16.0            ran
ss_cold  0.2839   0.064      10.64             16.0            ran
ff_cold  0.0127   0.065      17.53             16.0            ran
=======  =======  =========  ================  ==============  ======

Runs
~~~~

The table was written by ``python3 model/linearity.py --doc doc/linearity.rst tt=build/linearity/tt/spec/model/tt/params.txt ss_hot=build/linearity/ss_hot/spec/model/ss_hot/params.txt ss_cold=build/linearity/ss_cold/spec/model/ss_cold/params.txt ff_cold=build/linearity/ff_cold/spec/model/ff_cold/params.txt``.

- ``tt``: ``python3 model/linearity.py tt=build/linearity/tt/spec/model/tt/params.txt`` (86 s wall; commit d40e8ee with uncommitted changes to README.md, 2026-12-22).
  The parameters are build/linearity/tt/spec/model/tt/params.txt (model parameters fitted by model.bench at tt; from the block runs in /work/main/build/linearity/tt/spec/model/tt).

- ``ss_hot``: ``python3 model/linearity.py ss_hot=build/linearity/ss_hot/spec/model/ss_hot/params.txt`` (91 s wall; commit d40e8ee with uncommitted changes to README.md, 2026-12-22).
  The parameters are build/linearity/ss_hot/spec/model/ss_hot/params.txt (model parameters fitted by model.bench at ss_hot; from the block runs in /work/main/build/linearity/ss_hot/spec/model/ss_hot).

- ``ss_cold``: ``python3 model/linearity.py ss_cold=build/linearity/ss_cold/spec/model/ss_cold/params.txt`` (78 s wall; commit d40e8ee with uncommitted changes to README.md, 2026-12-22).
  The parameters are build/linearity/ss_cold/spec/model/ss_cold/params.txt (model parameters fitted by model.bench at ss_cold; from the block runs in /work/main/build/linearity/ss_cold/spec/model/ss_cold).

- ``ff_cold``: ``python3 model/linearity.py ff_cold=build/linearity/ff_cold/spec/model/ff_cold/params.txt`` (98 s wall; commit d40e8ee with uncommitted changes to README.md, 2026-12-22).
  The parameters are build/linearity/ff_cold/spec/model/ff_cold/params.txt (model parameters fitted by model.bench at ff_cold; from the block runs in /work/main/build/linearity/ff_cold/spec/model/ff_cold).

