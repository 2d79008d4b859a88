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

The first cut was reviewed again, with its netlists, benches and the ramp's waveforms. The rows
below are the findings that the slice benches of this release answer. The others of that review
(the column-wide lines, the settle and loops benches, wire corners, the ramp's span and review
figures as rows, full scale at the low supply, and the worst-case tests) are open in the pending
list.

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
       shortens the step through every drive chain, every Icarus event and the part of the supply
       ramp where the latches settle (Design notes, "Slice benches stopping with timestep too
       small").
     - The ramp and fpn benches at every corner in CI.
   * - 17
     - The ramp's samples spanned 0.19 to 0.49 V of column swing at ss_hot, because reads that
       integrated from power-up started from a pixel below VRST, and the overexposed pixel was
       the last read of its row.
     - INL and function judged on part of the range
     - Every read integrates from a reset in a dump, one read is at zero light, 19 in-range reads
       reach about 0.5 V of column swing, and in-range pixels follow the overexposed one in its
       row.
     - The ramp's samples in ramp.csv and the function rows.
