Design review
=============

The plan of the slice was reviewed before design work by reviewers who had no part in it and who
were given only the requirement and the plan. They worked concrete cases through it and reported
only faults that they could show. The table keeps each finding, its severity, the fix now in the
architecture, and the bench or run that covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - In a dump every CHS plate of 512 columns moves by up to 0.5 V against a bottom-plate
       reference budgeted at 150 uA (0.5 nC, about 1.5 mA). The reference is still 0.1 V off at
       the SHB edge, and the error depends on the whole line (streaks).
     - Breaks the function on the die
     - The hold capacitors are sampled against VSSA. The floating column-side plates then rise to
       VCOL + VCM at transfer, so the plate short is a transmission gate (column_sh).
     - The m=511 column replica in the ramp and fpn benches. The ramp bench prints the largest
       column-side plate voltage (``plate_max_v``) against VDDA - 0.1 V at every corner.
   * - 2
     - With the bus reset to a reference and the OTA outside the loop, an OTA offset of sigma
       2 mV appears as 36 mV (74 LSB) at the output, so half of all parts clip dark below code 0.
     - Breaks the function on real parts
     - The PGA resets with the OTA in unity gain, so its offset is stored on the bus. Input and
       output common mode become one level, VCM = 1.3 V (pga_cds).
     - The fpn bench prints the mean and the spread of the dark output over its mismatch samples.
   * - 3
     - With beta = 0.095 after the real bus and idle-column load, the PGA needs about 115 ns to
       reach 0.5 mV at gain 2, against a 112.5 ns P2 less driver delay. The settle bench held the
       phases for 1 us and did not show it.
     - Misses the settling row at ss_hot
     - CH = 4 pF (beta = 0.15 at gain 2), P2 = 150 ns and P1 = 75 ns, input gm of at least
       2.5 mS at ss_hot.
     - The settle bench also prints the error at the product's own sampling edges
       (``edge_error_mv``). The ramp bench runs the sequencer's own timing.
   * - 4
     - The column pointer is never cleared, and SEL has no break-before-make. With COLUMNS = 1 the
       slice's column reads dark from the second row on, column k loses about 17% of full scale
       when SEL(k) and SEL(k+1) switch on one edge, and the last column's sample falls after the
       next dump.
     - Breaks the function
     - COL_CLR clears the pointer before each dump, the pointer advances in P1, SEL_k closes only
       with P2, and a line runs COLUMNS + 1 periods with STROBE and COL_ID one period late.
     - The logic bench with a 512-stage pointer at COLUMNS = 1, 2, 511 and 512. The ramp bench
       reads every row three times with two real columns.
   * - 5
     - The noise frozen on the bus at the end of the PGA reset reaches the output with a gain of
       Cp/CF = 7.5 at gain 2. The chain came to 235 to 325 uV against a 220 uV budget, and over
       400 uV with the coupling between BUSP and BUSN.
     - Thin margin on a binding row, stretch lost
     - CH = 4 pF halves Cp/CF, a VSSA shield runs between BUSP and BUSN (bus_load), and the
       budget carries the term (135 uV).
     - The noise bench runs .noise in the reset and in the transfer phase and prints each term.
   * - 6
     - 70 dB of OTA gain makes 1/(A beta) 0.33% at gain 2 and 0.11% at gain 0.5. Their
       difference uses the whole 0.2% ratio budget before unit mismatch and settling.
     - Thin margin
     - DC gain of at least 76 dB over the +/-0.5 V output swing at every corner.
     - The gains bench at every corner.
   * - 7
     - Under the direct beam the pixel node falls until the photodiode conducts at about -0.5 V.
       At ff_cold the follower and the reset PMOS then see 3.97 V gate to drain.
     - Device limit
     - An NMOS clamp with its gate at VCM holds the pixel node at about 0.5 V. Gates that see
       VDDA use L of at least 0.6 um (NMOS) or 0.5 um (PMOS). The datasheet states that VDDA
       reaches 3.465 V, 5% above the kit's VGS maximum.
     - An overexposed read in the ramp bench, with the largest gate-to-drain voltages of its
       pixel printed (``gd_follower_v``, ``gd_reset_v``) at every corner.
   * - 8
     - Column 511 holds for 128 us. With the column pulled to 0 V during readout the hold
       switches leak about 75 pA at 70 C, which gives millivolts of droop and a CHS - CHR
       difference that shades the line.
     - Misses the FPN row at fast and hot
     - ROW stays high through the readout and the column bias is on only for the dump, so the
       column sits near its reference level and every hold switch has VGS of about -1 V.
     - The hold bench at ff_cold and 70 C, with CHS - CHR droop of at most 0.2 mV as the
       project's own row (``hold_droop``).
   * - 9
     - With VRST at 2.8 V and VDDA ramping from 0, the reset PMOS source conducts into a VDDA
       n-well for about 7 us and back-powers VDDA from every pixel. REFT does the same through
       PMOS switches in the SHA.
     - Latch-up risk
     - The reset PMOS n-well is tied to VRST. VRST, REFT and REFB never exceed VDDA + 0.3 V, and
       REFT and REFB are switched by transmission gates.
     - The startup bench brings every reference up at t = 0 with VDDA ramping and prints their
       peak currents.
   * - 10
     - The power figure multiplied one column's bias branch by 512 and left out the charge that
       511 columns draw from the dump drivers and references.
     - Understated power
     - Every slice bench carries the m=511 column replica, so its currents are simulated.
     - The ramp bench's power figure.
   * - 11
     - The CI budget left out the planted faults, each of which reruns its row at every corner.
     - Thin margin against the 30-minute aim
     - Faults aim at the short benches (loops, gains, settle). A simulator probe later showed the
       kit's PSP models cost about 6 us a device evaluation, so one driver serves each phase line
       and block benches drive their phases from bench sources.
     - Each bench prints its CPU time in the CI log, compared with the budget of the
       architecture's bench table.

The first cut was reviewed again, with its netlists, benches and the ramp's waveforms, and the
column-wide lines of the architecture were worked against the specification. The rows below keep
those findings. Each names the bench or test that covers it, and the figures are in the README's
results table. A second review of the plan found two cases that hold: the settle bench could pass
without timing the PGA at the product's own edges, and the P2 driver was simulated without the
other 511 columns and its 51.2 mm line. Rows 14 and 13 answer them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The ramp and fpn benches stopped with "timestep too small" at tt (26.6 us), ss_cold
       (10.7 us) and ff_cold (0.26 us), so the function, INL, power and FPN rows had no figure.
       A step across a fast drive-chain transition makes the compiled PSP model diverge.
     - No figure for five binding rows
     - A breakpoint source made from the sequencer's own Icarus run (tools/breakpoints.py)
       shortens the step through every drive chain, every Icarus event, the supply ramp and the
       overexposed read. The plates no longer rise above VDDA, and the slice benches run at a
       trtol of 7, which keeps the pointer flip-flops from flipping inside a step (Design notes).
     - The ramp and fpn benches at every corner in CI.
   * - 13
     - The column copy of P2 had one 2 kOhm section and COL_CLK and COL_CLR_N none, yet each is
       51.2 mm with 511 gate loads. The far column's P2 would lag by about 20 ns, longer than the
       12.5 ns gap before P1.
     - Breaks the function on the die
     - Every column-wide line is modelled as 8 sections of TopMetal2 (line_load) and has its own
       driver: a three-stage chain for the column's P2, a kit buf_16 for COL_CLK and an inv_8
       for COL_CLR_N. The select gate's P2 devices are 1 um wide, and each idle column has its
       own pointer level shifter (copies).
     - far_lag_ns of the ramp and settle benches, and the project rows p2_break_before_p1 and
       p2_break_before_select (ramp) at every corner.
   * - 14
     - The settle bench closed the column switch from an ideal 1 ns edge without bus_load or the
       idle columns, and gated no error at the product's own edges.
     - A binding row can pass on a chain that fails it
     - The settle bench drives a column through column_sh on the modelled P2 line with the idle
       columns' loads, bus_load and every phase through its real level shifter and driver, and
       times the PGA to 0.5 mV from P2 and the SHA to 1 mV from P1. Its column samples last
       1 us, long enough to settle at ss_hot, so that both lines carry the same swing.
     - settle_ns (settling) and the project row edge_error at every corner.
   * - 15
     - The SHA's unity-gain tracking loop and the PGA's reset loop were never broken, the PGA at
       gain 0.5 was checked only with a column selected, and its CMFB only at gain 0.5.
     - Binding phase margins passed on the easier loops
     - The loops bench breaks every loop that a phase sets up and reports the worst of each. The
       SHA's tracking loop had 38 to 43 degrees, so the SHA now switches 6 pF onto each output
       while it tracks.
     - pm_pga_deg, pm_sha_deg and pm_cmfb_deg as the worst of their loops, and the project row
       pm_pga_reset.
   * - 16
     - Wire resistors followed no corner: res_rpara is 1.0 in every resistor corner, and the
       plain resistors dropped the Rparasitic's tc1.
     - Timing margins overstated at the slow corners
     - Every wire section takes the corner's sheet resistance of its layer (rsh_metal, rsh_tm1,
       rsh_tm2) and tc1 = 3.53e-3.
     - The ramp's far-column figures at ss_hot.
   * - 17
     - The ramp's samples spanned 0.19 to 0.49 V of column swing at ss_hot, because reads that
       integrated from power-up started from a pixel below VRST, and the overexposed pixel was
       the last read of its row.
     - INL and function judged on part of the range
     - The sequencer holds every row in reset until it starts, so every read integrates from a
       reset. One read is at zero light, 18 in-range reads reach about 0.5 V of column swing,
       and in-range pixels follow the overexposed one in its row.
     - The ramp's samples in ramp.csv and the function rows.
   * - 18
     - The plate headroom, the largest gate and junction voltages and the current into REFT at
       power-up were printed but gated nothing, and the ramp brought VRST up in 10 ns.
     - A later change can break a reviewed rule unseen
     - Project rows on the shortest bench that shows each. The benches ramp their references in
       the datasheet's order, never above VDDA + 0.3 V. The plate short no longer lifts the
       floating plates (Design notes).
     - plate_headroom, overexposed_gate and overexposed_junction (ramp), reft_junction,
       refb_junction and pixel_junction (startup), at every corner.
   * - 19
     - VCM is 0.394 VDDA, so OUTN reaches 0.735 V at full scale and 3.135 V, and the gains bench
       stopped at 0.4 V of swing.
     - The gain rows may not hold at full scale
     - The gains bench adds the full-scale point at every code and corner.
     - gain_ratio.
   * - 20
     - The --windows path of meas.settle and the --worst path of meas.loopgain had no tests, and
       a clipped step could report an early settling time.
     - A max or min slip would pass CI
     - Tests with unequal values in both orders, and no settling figure when the step's
       amplitude is off by more than 1%.
     - The project's pytest run.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Under a beam held through the dump, 5 uA read code 176 and 50 uA code 0 at tt.
     - Breaks overexposed reads
     - column_clamp holds the column in SHR at a pixel node of 0.8 VRST.
     - overexposed_code, every corner.
   * - L2
     - The lowest 6 um of ota_fc's first current-sink row lay more than 20 um from a substrate
       tie (LU.b), which the kit's deck in signoff's drc does not flag.
     - Latch-up risk
     - NMOS rows with fingers over 18 um wide have a substrate tie below as well as above.
     - tests/test_layout_latchup.py, every drawn cell.
