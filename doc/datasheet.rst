venta-readout datasheet
=======================

venta-readout is the readout slice of an indirect-detection X-ray line-scan sensor on IHP SG13G2.
One slice contains a column of four 3T pixels at 100 um pitch, the column's cascoded current sink
and its 4 pF signal and reference hold capacitors (CHS and CHR), and the chain that the 512 columns
of a sensor die share. That chain is a fully differential charge-transfer CDS and gain stage (PGA)
followed by a flip-around sample-and-hold amplifier (SHA), which drives the chip's 12-bit ADC with
+/-1 V differential around VCM = 1.3 V at a 4 MHz pixel clock. Every analog device is a 3.3 V
sg13_hv device on VDDA. The sequencer (rtl/sequencer.sv) runs on the 1.2 V core from an 80 MHz
MCLK and drives every switch of the slice through level shifters and line drivers.

A pixel output swing of 0 to 0.5 V covers the whole code range at gain 2. The ADC's references
REFT and REFB come from outside the slice, and in the testbenches from bench sources. Every figure
in this datasheet names the run that made it by its letter in the table of runs under Results.

Block diagram
-------------

::

    PD3..PD0 (bench photodiodes)
      |
    pixel_3t x4 --COL--+-- column_bias (3 uA, cascoded, on during the dump)
      (PMOS reset,     |
       NMOS clamp)     +-- column_clamp (holds COL at a pixel node of VAE during SHR)
                       |
                       +-- column_sh: CHS, CHR (4 pF each), sampled against VSSA
                                 |  SEL_k and P2 (column pointer stage k)
                                 v
             BUSP/BUSN (51.2 mm, shielded, the 511 other columns hang on it)
                                 |
                  pga_cds: ota_fc + cmfb_sc + gain_array (CF = 12/6/4/3 Cu)
                                 |  VGAT - VGAC, 0 to +1 V at gain 2, around VCM
                  sha: ota_fc + cmfb_sc, flip-around gain 2, minus (REFT - REFB)
                                 |
                           OUTP/OUTN, +/-1 V around VCM = 1.3 V --> ADC

    sequencer (1.2 V, MCLK 80 MHz) --> drivers (level shifters and buffers, 3.3 V) --> switches
    bias: IBIAS 10 uA --> column bias lines, OTA bias currents, VCM, and VAE from VRST

Operation
---------

A row starts with a dump, in which every column samples its pixel of that row at once. ROW selects
the row and CBIAS turns the column's 3 uA sink on. SHS, together with SHB, samples the column's
signal level onto CHS. RST then resets the pixel to VRST through its PMOS for 1 us, and SHR,
together with SHB, samples the reset level onto CHR. Both capacitors are sampled against VSSA, and
SHB opens a few ns ahead of SHS and SHR, so the sample switches inject their charge onto a floating
plate.

The columns are then read one per pixel period. In P1 the PGA resets with each OTA input tied to
its output, which stores the OTA's offset on the bus, and the SHA amplifies the previous column. In
P2 the selected column's hold capacitors connect to BUSP and BUSN and their column-side plates are
shorted, so only the difference of the two samples moves onto the PGA's feedback capacitors. This
transfer performs the CDS and applies the gain G = CH/CF in one step, and the SHA tracks the
result. In the next P1 the SHA flips its feedback capacitors around its OTA and connects its
sampling capacitors to REFT and REFB, and the ADC samples OUTP - OUTN at the end of P1.

ROW stays high through the line, so the column sits near its reset level and every hold switch
stays off while a column waits for its turn. The first line after the sequencer's reset selects
no column and strobes nothing, because the common-mode loops of the PGA and the SHA refresh only
in P2 and settle during that line. While RST_N is low the sequencer holds every pixel row in
reset, so the first read of each row integrates from a reset.

Under the direct beam an NMOS clamp with its gate at VCM holds the pixel node near 0.5 V (0.522 V
at tt in the pixel runs of run J), so no gate oxide sees more than 3.0 V.

A pixel that stays in the beam through its dump falls from its reset level to its clamp within the
reference sample (about 1 V/us at 5 uA), so its reset level would land on its signal level and the
read would come out dark. While SHR is high, column_clamp therefore holds each column at the level
that a pixel node at VAE gives. VAE is 0.8 VRST (2.24 V), 0.56 V below the reset level, so the
clamp stays off for every pixel in range. An overexposed read keeps at least 1.18 V of VR - VS and
reads code 4095 at gain 2 (run N).

Transfer function
~~~~~~~~~~~~~~~~~

With VR and VS the column levels held on CHR and CHS, the output is

::

    OUTP - OUTN = 2 * G * (VR - VS) - (REFT - REFB)
    code        = floor((OUTP - OUTN + (REFT - REFB)) / (2 * (REFT - REFB)) * 4096)

with the code clipped to 0..4095. A dark pixel reads code 0, and full scale (code 4095) is reached
at a column swing of (REFT - REFB)/G, 0.5 V at gain 2. Light above full scale reads 4095 at gain 2,
also when it stays on through the reference sample. The testbenches judge each code against
4096 * G * (VR - VS) / (REFT - REFB), unclipped.

Ports
-----

.. list-table:: readout_slice
   :header-rows: 1
   :widths: 32 12 56

   * - Port
     - Direction
     - Meaning
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and its ground
   * - VDDD
     - supply
     - 1.2 V side of the level shifters, the pointer flip-flop and the gain decoder
   * - VRST
     - input
     - pixel reset level, 2.8 V, also the n-well of the reset PMOS and the top of the VAE divider
   * - IBIAS
     - input
     - 10 uA reference current into the slice
   * - REFT, REFB
     - input
     - ADC references, 1.8 V and 0.8 V
   * - PD3 to PD0
     - inout
     - pixel nodes, where the photodiodes attach
   * - OUTP, OUTN
     - output
     - differential output to the ADC
   * - RST3..0, ROW3..0, SHS, SHR, SHB, CBIAS, COL_CLK, COL_CLR, SEL_IN, P1, P2, GAIN1, GAIN0
     - input, 1.2 V
     - from the sequencer (GAIN1 and GAIN0 from its GAIN_Q)
   * - ARR_RST_B3..0, ARR_ROW3..0, ARR_SHS, ARR_SHR, ARR_SHB, ARR_CBIAS, ARR_P2, ARR_COL_CLK,
       ARR_COL_CLR_N
     - output
     - far ends of the column-wide control lines, where the other 511 columns attach
   * - ARR_BUSP, ARR_BUSN, ARR_VBN, ARR_VBC, ARR_VCM, ARR_VAE
     - inout
     - column ends of the bus and of the bias lines, where the other columns attach
   * - SEL_OUT
     - output
     - output of pointer stage 0, into stage 1 of the column array

.. list-table:: sequencer
   :header-rows: 1
   :widths: 32 12 56

   * - Port
     - Direction
     - Meaning
   * - MCLK, RST_N
     - input
     - 80 MHz clock and asynchronous reset, released on the second MCLK edge after RST_N rises
   * - GAIN[1:0], COLUMNS[9:0]
     - input
     - gain code and columns a line, both taken on the edge that starts a row
   * - RST[3:0], ROW[3:0], SHS, SHR, SHB, CBIAS
     - output
     - pixel reset, row select, sample lines, bottom-plate line and column bias enable
   * - COL_CLK, COL_CLR, SEL_IN
     - output
     - clock, clear and input of the column pointer
   * - P1, P2, GAIN_Q[1:0]
     - output
     - PGA and SHA phases, and the gain code of the current row
   * - STROBE, ROW_ID[1:0], COL_ID[9:0]
     - output
     - ADC sample instant and the pixel that it belongs to

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Quantity
     - Min
     - Typ
     - Max
     - Note
   * - VDDA
     - 3.135 V
     - 3.3 V
     - 3.465 V
     -
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - as the corners apply it
   * - Temperature
     - -5 C
     - 27 C
     - 70 C
     -
   * - VRST
     -
     - 2.8 V
     - VDDA + 0.3 V
     - at every instant, power-up included
   * - REFT
     -
     - 1.8 V
     - VDDA + 0.3 V
     - at every instant, power-up included
   * - REFB
     -
     - 0.8 V
     - VDDA + 0.3 V
     - at every instant, power-up included
   * - REFT - REFB
     -
     - 1.0 V
     -
     - sets the +/-1 V full scale
   * - IBIAS
     -
     - 10 uA
     -
     - into the slice
   * - MCLK
     -
     - 80 MHz
     -
     - 20 ticks a pixel period
   * - ADC load
     -
     -
     -
     - 200 Ohm and 2 pF a side, tracking in P1 (the benches' ADC front end)

VCM is made inside the slice as 0.394 VDDA (1.3 V at 3.3 V), and the column clamp level VAE as
0.8 VRST by a divider that draws about 3.5 uA from VRST. At the top of the supply range VDDA is
3.465 V, 5 % above the kit's largest VGS for the sg13_hv devices. Every gate that sees VDDA
therefore uses L of at least 0.6 um (NMOS) or 0.5 um (PMOS).

Power-up
~~~~~~~~

The testbenches that power the slice up from 0 V on every source (ramp, settle and startup) apply
this order, and you should apply it too:

1. VDDA rises, with VDDD and IBIAS together with it. VDDD stays below VDDA throughout.
2. VRST, REFT and REFB rise with VDDA or after it, and never above VDDA + 0.3 V.
3. RST_N is released once the supplies are up. Until then the sequencer holds every row in reset.

The ramp bench brings VDDA, VDDD, IBIAS, REFT and REFB up together over 1 us, VRST over 2.5 us
(all 2,048 pixels of the die draw their charge from it while they are held in reset), and releases
RST_N at 3 us. The startup bench ramps VDDA over 10 us and VDDD over 5 us, and lets VRST, REFT and
REFB follow VDDA + 0.3 V until each reaches its level, which is the limit of rule 2. The rule keeps
the p+ to n-well junctions of the SHA's reference switches, whose wells sit on VDDA, from
conducting. The reset PMOS has its n-well on VRST, so its junction stays reverse-biased whichever
supply comes first. The slice is ready 6.98 us after VDDA reaches 3.0 V at tt (run D).

Timing
------

Every time below is in ticks of MCLK (12.5 ns at 80 MHz), counted from the start of a row.
A row is a dump of 485 ticks followed by COLUMNS + 1 pixel periods of 20 ticks, so it lasts
485 + 20 * (COLUMNS + 1) ticks, 134.3 us for the sensor's 512 columns.

.. list-table:: Dump
   :header-rows: 1
   :widths: 24 16 16 44

   * - Line
     - High from tick
     - Low from tick
     - Note
   * - COL_CLR
     - 0
     - 2
     - clears the pointer
   * - CBIAS
     - 1
     - 485
     - column sink on for the dump only
   * - ROW[k]
     - 1
     - last tick of the row
     - high through the line
   * - SHS and SHB
     - 2
     - 202
     - signal sample, 2.5 us
   * - RST[k]
     - 203
     - 283
     - pixel reset, 1.0 us
   * - SHR and SHB
     - 284
     - 484
     - reference sample, 2.5 us
   * - P1
     - 0
     - tick 6 of period 0
     - held high through the dump, P2 stays low

.. list-table:: Pixel period (ticks from its start)
   :header-rows: 1
   :widths: 24 16 16 44

   * - Line
     - High from tick
     - Low from tick
     - Note
   * - P1
     - 0
     - 6
     - PGA reset, SHA amplifies, 75 ns
   * - COL_CLK
     - 1
     - 3
     - pointer advances inside P1
   * - SEL_IN
     - 0
     - 4
     - period 0 only
   * - COL_CLR
     - 3
     - 5
     - last period only
   * - STROBE
     - 5
     - 6
     - periods 1 to COLUMNS, the ADC samples as P1 falls
   * - P2
     - 7
     - 19
     - column transfer, SHA tracks, 150 ns

Ticks 6 and 19 separate the phases. SEL_k closes a column's switches only together with P2, so two
columns never meet on the bus. Column k is sampled in P1 of period k + 1, and STROBE carries
COL_ID = k and ROW_ID of that read. ROW falls on the last tick of a line and rises one tick into the
next dump. GAIN and COLUMNS are taken on the MCLK edge that starts a row, so a change of either
takes effect from the next row.

Gain codes
----------

The PGA's feedback array holds 3 Cu always connected and segments of 1, 2 and 6 Cu
(Cu = CH/6 = 667 fF), switched by a decoder of GAIN_Q. The gains in the last column are fitted
from the model bench's block runs at tt (run J), with the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 16 24 16 16 28

   * - GAIN[1:0]
     - Segments on
     - CF
     - PGA gain
     - PGA gain at tt (run J)
   * - 00
     - 1, 2 and 6 Cu
     - 12 Cu
     - 0.5
     - 0.4985
   * - 01
     - 1 and 2 Cu
     - 6 Cu
     - 1
     - 0.9974
   * - 10
     - 1 Cu
     - 4 Cu
     - 1.5
     - 1.4961
   * - 11
     - none
     - 3 Cu
     - 2
     - 1.9949

The SHA multiplies every code's output by a further 2, so the gain from the column to the output
is 1, 2, 3 and 4.

Results
-------

Corners
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Process
     - VDDA
     - VDDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 3.135 V
     - 1.08 V
     - 70 C
     - worst case
   * - ss_cold
     - ss
     - 3.135 V
     - 1.08 V
     - -5 C
     - worst case
   * - ff_cold
     - ff
     - 3.465 V
     - 1.32 V
     - -5 C
     - best case

The read noise is taken at 70 C at every corner, and the hold droop at ff_cold and 70 C. In the
source column, "extracted core" means that ota_fc, cmfb_sc and gain_array are simulated from their
extracted layout and every other block from its schematic, and "model" means the real-number
SystemVerilog model. The model's rows are judged at tt only.

Specification rows
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 9 9 9 10 20

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Runs
     - Source
   * - Illumination ramp code error, LSB (function_tt, function)
     - at most 82
     - 12.62
     - 9.86
     - 9.09
     - 15.27
     - A
     - extracted core
   * - Endpoint INL at gain 2, % of 2 V (inl)
     - at most 1.0
     - 0.228
     - 0.577
     - 0.411
     - 0.196
     - A
     - extracted core
   * - Endpoint INL, stretch (inl_stretch)
     - at most 0.3
     - 0.228
     - 0.577 (missed)
     - 0.411 (missed)
     - 0.196
     - A
     - extracted core
   * - Gain ratio error, % (gain_ratio)
     - at most 0.5
     - 0.097
     - 0.166
     - 0.110
     - 0.088
     - K
     - extracted core
   * - Column offset sigma at gain 2, mV (column_fpn)
     - at most 2.0
     - no figure (open)
     -
     -
     -
     -
     -
   * - Settling of a full-scale step at gain 2, ns (settling)
     - at most 110
     - 74.9
     - 104.2
     - 80.3
     - 54.1
     - F, H
     - extracted core
   * - Phase margin, PGA at gain 0.5, deg (pm_pga)
     - at least 55
     - 83.6
     - 87.9
     - 85.1
     - 79.7
     - K
     - extracted core
   * - Phase margin, SHA, deg (pm_sha)
     - at least 55
     - 71.3
     - 76.1
     - 74.3
     - 65.6
     - K
     - extracted core
   * - Phase margin, CMFB in hold, deg (pm_cmfb)
     - at least 55
     - 98.2
     - 98.7
     - 98.4
     - 98.0
     - K
     - extracted core
   * - Read noise at gain 2 and 70 C, uV rms at the pixel node (read_noise)
     - at most 400
     - 225.3
     - 219.8
     - 219.8
     - 237.8
     - K
     - extracted core, estimate from .noise
   * - Read noise, stretch (read_noise_stretch)
     - at most 250
     - 225.3
     - 219.8
     - 219.8
     - 237.8
     - K
     - extracted core, estimate from .noise
   * - Analog power, mW (power)
     - at most 15 at tt
     - 13.85
     - 13.07
     - 13.06
     - 14.68
     - A
     - extracted core
   * - Model against transistors over the ramp, mV (model_agreement)
     - at most 2 at tt
     - 1.039
     - (2.71)
     - (1.58)
     - (0.58)
     - P, L
     - model against transistors with extracted core

The settling figure at tt is the same, 74.9 ns, in runs F and H. A stretch row is printed and gates
nothing, and neither does a figure in parentheses. Those come from the model bench at the other
corners (run L), whose rows are kept to tt.

The project's own rows
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 9 9 9 10 20

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Runs
     - Source
   * - Hold plate below VDDA, V (plate_headroom)
     - at least 0.1
     - 0.263
     - 0.236
     - 0.229
     - 0.291
     - A
     - extracted core
   * - Far P2 fall to PGA P1 rise, ns (p2_break_before_p1)
     - at least 5
     - 12.82
     - 12.50
     - 12.64
     - 13.07
     - A
     - extracted core
   * - Far P2 fall to next select, ns (p2_break_before_select)
     - at least 5
     - 25.91
     - 26.96
     - 27.34
     - 25.56
     - A
     - extracted core
   * - Overexposed pixel's largest gate voltage, V (overexposed_gate)
     - at most 3.0
     - 2.793
     - 2.720
     - 2.759
     - 2.872
     - A
     - extracted core
   * - Overexposed pixel node, lowest, V (overexposed_junction)
     - at least 0
     - 0.505
     - 0.413
     - 0.374
     - 0.590
     - A
     - extracted core
   * - Lowest code of four overexposed reads at gain 2, 1 to 50 uA held through the dump
       (overexposed_code)
     - at least 4095
     - 4095
     - 4095
     - 4095
     - 4095
     - N
     - extracted core
   * - Phase margin, PGA reset loop, deg (pm_pga_reset)
     - at least 55
     - 70.5
     - 72.2
     - 71.5
     - 67.2
     - K
     - extracted core
   * - Output at the product's own sampling instants, mV (edge_error)
     - at most 1
     - 0.151
     - 0.121
     - 0.128
     - 0.184
     - F, H
     - extracted core
   * - Far column's P2 lag, ns (far_lag)
     - at most 5
     - 2.46
     - 3.49
     - 2.98
     - 1.87
     - F, H
     - extracted core
   * - Start-up time, us (startup)
     - at most 20
     - 6.98
     - 7.28
     - 7.13
     - 6.62
     - D, E
     - extracted core
   * - Forward current from REFT at power-up, mA (reft_junction)
     - at most 0.001
     - 2.9e-10
     - 1.0e-7
     - 6.9e-12
     - 7.6e-12
     - D, E
     - extracted core
   * - Forward current from REFB at power-up, mA (refb_junction)
     - at most 0.001
     - 2.7e-10
     - 2.4e-8
     - 6.6e-12
     - 7.2e-12
     - D, E
     - extracted core
   * - Forward current from a pixel node at power-up, mA (pixel_junction)
     - at most 0.001
     - no figure
     - no figure
     - -6.4e-19
     - no figure
     - G4
     - extracted core
   * - Hold droop CHS - CHR over 135 us at 70 C, mV (hold_droop)
     - at most 0.2 at ff_cold
     -
     -
     -
     - 0.034 with 0.114 V held, the droop grows faster than the held difference
     - K
     - schematic
   * - Model's ramp codes against its own column swing, LSB (model_function)
     - at most 82 at tt
     - 13.35
     - (10.24)
     - (10.43)
     - (17.36)
     - P, L
     - model

The junction currents are printed signed, so a junction that never conducts shows its reverse
leakage as a negative figure. The start-up figures at ss_hot, ss_cold and ff_cold (run E) were made
before each column's bottom-plate gate was added, and at tt that gate left the start-up time and the
junction currents unchanged to three digits. The hold droop is taken at ff_cold and 70 C only, with
the 0.114 V between CHR and CHS that the hold bench printed in its development run on the circuits
of 8bae72c (a signal sample of a lit pixel, not a full-scale hold), and the crossing runs give
0.0624 mV at ff, 3.135 V and 70 C with best-case passives and 0.0013 mV at ss_cold and 70 C
(Crossing runs). The sequencer's rows (logic_bench, logic_reset, flow_violations,
slack_slow and slack_fast) and the drawn cells' DRC, LVS and own rows are run in CI and have no
figure in the runs that this datasheet names. The sequencer's bench drives the model and checks
every strobed code against the code that the model gives for its light pattern.

The planted fault sha_feedback_cap, which draws the SHA's feedback capacitors at 1.2 pF, must fail
the model_function row. In a development run with it the fitted SHA gain fell to 1.843 and the row
read 328 LSB.

Every block bench also ran once at the crossings of the specification's ranges (slow and cold,
fast and hot at the low supply, and each process against the opposite passives), and every row
was met there (Crossing runs).

Model
~~~~~

The model bench fits the real-number model's parameters to block runs of the pixel, the column
hold, the PGA and the SHA at a corner, then runs the model and a transistor chain with the
extracted core over the same light ramp. In run J it took 680 s of CPU time at tt, within the
12 minutes that the architecture allows it. The parameters below are those of run J, and the
PGA's gains are in the gain code table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - At tt
     - Meaning
   * - v_reset
     - 2.8004 V
     - pixel node as the reset opens in the dark
   * - r_reset
     - 9.80 kOhm
     - resistance of the reset device, which sets its drop with the photocurrent
   * - i_dark
     - 0.342 nA
     - dark current of the pixel node
   * - sf0, sf1, sf2, sf3
     - 1.4659, 0.8386, -0.0064, -0.0131
     - column level in V, sf0 + sf1 x + sf2 x^2 + sf3 x^3, with x the pixel node minus 2.5 V
   * - tau_col
     - 138 ns
     - lag of the held level behind the pixel node
   * - v_reference_floor
     - 1.2369 V (run P)
     - lowest reference sample, the column level at which column_clamp holds it in SHR
   * - pedestal
     - -0.162 mV
     - offset of the held difference, at the column
   * - pga_offset
     - 0.079 mV
     - PGA output offset
   * - sha_gain, sha_offset
     - 2.01042, -0.605 mV
     - SHA gain and output offset

The linearity of the chain over a ramp of 65,536 steps is recorded on the model, not on the
transistors, because a transistor run cannot take that many reads. Run M drove the model with the
parameters of runs J and L through whole 512-column lines at gain 2, and gave the figures below.
The INL is taken against the pixel-node swing, as in the inl row, but these figures gate no row.
The definitions and the runs are in the Model linearity document ("How the record is made" and
"Results").

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Model figure (run M)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Endpoint INL, % of 2 V
     - 0.0973
     - 0.2601
     - 0.2839
     - 0.0127
   * - DNL, LSB
     - 0.064
     - 0.064
     - 0.064
     - 0.065
   * - Code error, LSB
     - 13.19
     - 9.11
     - 10.64
     - 17.53

Runs
~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 44 24 26

   * - Run
     - Command
     - Commit and date
     - Figures
   * - A
     - ``signoff sim signoff/readout.toml ramp --corner tt``, then
       ``--corner ss_hot,ss_cold,ff_cold``
     - the circuits of 8bae72c, 2026-12-22
     - ramp rows at every corner
   * - D
     - ``signoff sim signoff/readout.toml startup``
     - f9610a9, 2026-12-21
     - start-up at tt
   * - E
     - ``signoff sim signoff/readout.toml startup``
     - 1727460, 2026-12-21
     - start-up at ss_hot, ss_cold and ff_cold
   * - F
     - ``signoff sim signoff/readout.toml settle``
     - e679c0b, 2026-12-21
     - settle rows at every corner
   * - G4
     - ``signoff sim crossings/readout.toml startup --corner ss_cold``
     - 44cfe00 with uncommitted changes, 2026-12-21
     - pixel junction at ss_cold
   * - H
     - ``signoff sim signoff/readout.toml settle --corner tt``
     - development run of 2026-12-22 on the working tree over fb11965
     - settle rows at tt, settling plot
   * - J
     - ``signoff sim signoff/readout.toml model --corner tt``, from ``make linearity``
     - d40e8ee, 2026-12-22
     - model rows at tt, model parameters, codes and residual plots
   * - K
     - ``signoff sim signoff/readout.toml gains loops noise hold``
     - 6f912f2, 2026-12-22
     - gain ratio, phase margins, read noise and hold droop at every corner, noise plot
   * - L
     - ``signoff sim signoff/readout.toml model --corner CORNER``, from ``make linearity``
     - d40e8ee, 2026-12-22
     - model rows at ss_hot, ss_cold and ff_cold, for information
   * - M
     - ``python3 model/linearity.py`` at each corner, from ``make linearity``
     - d40e8ee with uncommitted changes to README.md, 2026-12-22
     - model INL, DNL and code error
   * - N
     - ``signoff sim signoff/readout.toml overexposure``
     - 8bae72c, 2026-12-22
     - overexposed codes at every corner
   * - P
     - ``signoff sim signoff/readout.toml model --corner tt``
     - fe72c8b, 2026-12-22
     - model rows at tt, v_reference_floor
   * - Q
     - ``signoff sim signoff/readout.toml BENCH --corner tt`` for BENCH ramp, overexposure, gains,
       loops, noise, settle, startup and model, one run each
     - the circuits of f190454, 2026-12-24
     - the tt rows on ota_fc with its lower substrate ties

Runs A, D, E, F, J, K, L, N and P give the figures of the README's results table, run G4 is listed
in the Crossing runs document, and run M in the Model linearity document. Between e679c0b and
fb11965 neither the settle deck nor the circuits changed. Commit 8bae72c added the column clamp
after runs D to M, and fe72c8b set the model bench's chain run to a relative tolerance of 1e-4
(Design notes, "Model bench under the planted SHA fault"). On its circuits, development runs at tt of the settle, gains, loops, noise and
startup benches, and of the hold bench at ff_cold, repeated the figures of runs D, F and K to the
digits shown, except the gain ratio error at tt (0.095 % against 0.097 %). The same startup run
printed -3.5e-17 mA for the pixel junction at tt, where the table has no figure.

Commit f190454 added substrate ties below ota_fc's wide NMOS rows (Design notes, "Latch-up spacing
of the OTA's current sinks"), which moved its wiring capacitances by up to about 1 %. Run Q on its
circuits repeated the tt figures of the tables to the digits shown, except the PGA's phase margin
(83.5 deg), the gain ratio error (0.094 %), the settling time (75.3 ns), the edge error (0.150 mV)
and the model agreement (1.025 mV). The hold bench holds no drawn cell.

Plots
-----

.. figure:: datasheet_codes.png
   :width: 600px

   Codes over the model bench's light ramp at gain 2 and tt, from the transistors (extracted core)
   and from the model, against the model's held column swing, with the ideal code line. Drawn by
   tools/datasheet_plots.py from run J. The model differs from the transistors by up to 1.116 mV
   (at a swing of 0.500 V), within the limit of 2 mV of the model_agreement row.

.. figure:: datasheet_inl.png
   :width: 600px

   Residual of each read with a swing of 0 to 0.5 V to the line through the first and last of
   them, in % of 2 V, from run J, drawn by tools/datasheet_plots.py. The x axis is the model's held
   column swing, so the plot shows the chain from the column to the output. The model is nearly
   linear in that swing, and its residual is 0.002 % at most. The transistors' residual (0.024 % at
   most) holds the chain's nonlinearity and any difference between the model's held swing and the
   transistors'. The specification's INL is taken against the pixel-node swing by the ramp bench
   (0.228 % at tt, run A).

.. figure:: datasheet_settle.png
   :width: 600px

   Full-scale step at gain 2 and tt from run H, drawn by tools/datasheet_plots.py. The PGA is
   timed from the rise of P2 and the SHA from the rise of P1 at the level shifters' inputs, each
   against its value at the end of its held phase. The PGA comes within 0.5 mV after 74.9 ns and
   the SHA within 1 mV after 24.4 ns (dotted bands). The SHA starts near -2.6 V because it has no
   feedback in the tick between P2 and P1 (Design notes, "SHA open in the gap between P2 and P1").

.. figure:: datasheet_noise.png
   :width: 600px

   Read noise terms at gain 2, referred to the pixel node, at tt and 70 C from run K, drawn by
   tools/datasheet_plots.py. Each term is an estimate from .noise with its phase held static,
   because ngspice has no periodic noise analysis. The terms add to 225.3 uV rms.

The plots are drawn again with::

    python3 tools/datasheet_plots.py --model RUN_J --settle RUN_H --noise RUN_K --out doc

where each argument is the run folder of a bench at tt (spec/model/tt, spec/settle/tt and
spec/noise/tt_temp_70 under the folder that ``signoff sim --out`` was given). For run J this is
build/linearity/tt/spec/model/tt, where ``make linearity`` leaves it.

Design decisions
----------------

CDS and gain in one differential stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A classic 5 V chain reads the pixel's source follower through three single-ended buffers ahead
of its gain stage. At 3.3 V the pixel's own follower already uses much of the supply. In the model
bench's pixel runs at tt (run J) the pixel node resets to 2.800 V and the column sits at 1.717 V,
so the in-pixel follower drops 1.08 V, and its fitted small-signal gain is 0.839. A 0.5 V swing
takes the column down to about 1.22 V. A second follower on the column would drop another VGS with
its own body effect and multiply the swing by a second gain below 1. No run of the project
simulates such a buffer. If it dropped as much as the pixel's follower, its output would sit near
0.13 V at full signal, far below the 0.45 V from which the column's own cascoded sink is sized to
hold its current.

The slice has no buffer in the signal path. The hold capacitors are read by charge transfer onto
a bus that the PGA holds at a virtual ground, so the bus capacitance does not attenuate the signal,
and shorting the column-side plates transfers only VR - VS, which performs the CDS in the same step
as the gain. The gain table is the PGA's own feedback array, so no further stage is needed.

Both halves of the path see the same supply, the same clock edges and the same switch charge, and
what they share cancels in OUTP - OUTN. The offsets that remain at tt, as fitted from the model
bench's block runs (run J), are a pedestal of -0.162 mV referred to the column, 0.079 mV at the
PGA output and -0.605 mV at the SHA output, and they include whatever charge injection the two
halves do not cancel. No run of the project measures the rejection of supply noise or clock
feedthrough on its own. The settle run at tt (run H) shows the common-mode side of it. VCM fell by
17.8 mV over the run and the output common modes of the PGA and the SHA started 22 and 30 mV away
from VCM, while the output at the product's own sampling instants came within 0.151 mV of its
settled level.

Reference subtraction in the SHA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PGA resets to zero differential, and the charge of a brighter pixel only adds to it, so at
gain 2 its output VGAT - VGAC (pgap - pgan in the netlists) runs from 0 V in the dark to +1 V at a
0.5 V swing. The ADC spans +/-(REFT - REFB), +/-1 V around its zero, and fed directly the PGA
output would use only the upper half of the codes. The SHA therefore doubles the PGA output and
subtracts the references in the same flip-around step. In P2 both 1 pF capacitors of each side
track the PGA output, and in P1 the feedback capacitor closes around the OTA while the sampling
capacitor is switched to REFT on one side and REFB on the other, which gives
2 * (VGAT - VGAC) - (REFT - REFB). The dark level lands on -1 V (code 0) and full scale on +1 V.
Because the subtracted term is the ADC's own reference span, dark stays at code 0 for any span that
you apply. The SHA uses the same OTA and common-mode loop as the PGA.

In run J the fitted SHA gain at tt is 2.0104, and the model subtracts the references with the
same factor, half the gain times REFT - REFB. With the pedestal and offsets above, a column with
no swing would put the output 6.3 mV below -1 V. A dark read also holds the swing of the pixel's
dark current over its exposure, 1.4 mV at the column in the model, and the transistors' dark read
in run J was -1.00070 V. That is 0.7 mV (about 1.4 LSB) below -1 V, the lower edge of code 0, so
a dark pixel reads code 0, and a further column swing of about 0.3 mV takes the code out of 0.

Drawn cells
-----------

The OTA, its CMFB and the MIM gain array are drawn as common-centroid cells by layout/draw.py from
the kit's PCells, checked by DRC and LVS, and extracted with capacitance only. Each part of
their active areas lies within 20 um of a well or substrate tie (the kit's LU.a and LU.b), which
tests/test_layout_latchup.py measures. Every bench that
contains one of them simulates its extraction, with parallel fingers merged by
tools/merge_fingers.py. The plots are drawn by layout/draw.py (make layout).

.. figure:: layout_ota_fc.png
   :width: 420px

   ota_fc, the folded-cascode OTA of the PGA and the SHA.

.. figure:: layout_cmfb_sc.png
   :width: 420px

   cmfb_sc, the switched-capacitor common-mode feedback.

.. figure:: layout_gain_array.png
   :width: 420px

   gain_array, the PGA's feedback array of 3 fixed and 1, 2 and 6 switched units a side.

Open items
----------

These items stay open in the pending list (signoff/pending) and are printed by every sign-off run.

- Column offset sigma (column_fpn) has no figure, because no sample of the fpn bench runs to its
  end. After three recorded attempts, sample 1 stops with "timestep too small" at 15.73 us, at the
  first pixel period of the read line, and the other samples reach their time limit. A sample needs
  about 3,000 CPU seconds against its budget of 5 CPU minutes, so in CI each sample stops at that
  budget without a figure (Design notes, "Column offset on one read line").
- The wire loads (line_load, bus_load and the bias lines) are written as plain resistors with the
  corner's sheet resistance and the kit's tc1 of 3.53e-3, because signoff's cell reader does not
  accept the kit's Rparasitic as a device. The list marks this item as a tool limitation.
- 2x2 and 4x4 charge-sharing binning and the on-chip regulators of VRST and of the row-select level
  are later work and are not built.
- The architecture gives the overexposure bench no CPU budget, so the CI's CPU report prints its
  runs without one.
