dark column offsets over 16 columns
.include ip/column.spice
.include ip/drivers.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include ip/readout_slice.spice
.include benches/photodiode.spice
.include benches/adc_frontend.spice
.include benches/sequencer_io.spice
.include benches/fpn_columns.inc
.include benches/fpn_breaks.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bias current through their source impedance in the datasheet's order: VDDA and
* VDDD in 1 us, the references with them and never above VDDA, VRST over 2.5 us, because the
* sequencer holds all 2,048 pixels in reset and their 10.6 nF charge from it (12 mA)
* The run starts from zero (uic) because the operating point of the whole slice with its
* switched-capacitor nodes does not converge.
vdda vdda_s 0 pwl(0 0 1u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 1u {vddd})
rddd vddd_s vddd 1
vrst vrst_s 0 pwl(0 0 2.5u {vrst})
rrst vrst_s vrst 10
vreft reft_s 0 pwl(0 0 1u {reft})
rreft reft_s reft 50
vrefb refb_s 0 pwl(0 0 1u {refb})
rrefb refb_s refb 50
ibias ibias_s ibias pwl(0 0 1u {ibias})
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

* sequencer: reset released at 3 us, gain code 3 (gain 2)
* Row 0 is the idle first line after reset and runs one column. Until the end of its dump the
* bench holds the common-mode sense nodes at their level (benches/slice_cm_preset.inc, released at
* cm_release from benches/fpn_columns.inc), so the common-mode loops start close to their level
* instead of from the power-up; a common-mode residue is common to every column and leaves the
* sigma alone. Row 1 is then read over seventeen columns: sixteen dark for
* the sigma, and column 16 lit for the gain from the pixel node to the output, so that no second
* read line is needed. Row 1 integrates from the reset that the sequencer holds until it starts.
* The sequencer takes COLUMNS at the start of each row, so the count changes in the middle of the
* row before. benches/fpn_breaks.inc follows these inputs and the stop time, so regenerate it with
* tools/breakpoints.py after a change.
vrstn rstn_s 0 pwl(0 0 3u 0 3.001u {vddd})
rrstn rstn_s rstn 100
vhi hi 0 pwl(0 0 1u {vddd})
vlo lo 0 0
vcol4 col4 0 pwl(0 0 6u 0 6.01u {vddd})
vcol0 col0 0 pwl(0 0 1u {vddd})
xseq vddd 0 rstn hi hi lo lo lo lo lo col4 lo lo lo col0
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gainq1 gainq0
+ strobe rowid1 rowid0 colid9 colid8 colid7 colid6 colid5 colid4 colid3 colid2 colid1 colid0 sequencer_io
.include benches/slice_cm_preset.inc

* light on column 16 of row 1 only, for the gain from the pixel node to the output: about 0.2 V at
* the column
vlight light_gain 0 4.2e-3

* slice with column 0, then columns 1 to 16 and the replica
xslice vdda 0 vddd vrst ibias reft refb pd0_3 pd0_2 pd0_1 pd0_0 outp outn
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gainq1 gainq0
+ rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n busp busn vbn vbc vcm vae sel_1 readout_slice

* ADC front end, tracking in P1 of the sequencer, shifted to 3.3 V at the bench
etrk trk 0 p1 0 {vdd/vddd}
etrkb trkb vdda p1 0 {-vdd/vddd}
xadc outp outn smp_p smp_n trk trkb vdda 0 adc_frontend

* A relative tolerance of 1e-4 stops the run at the first dump edge (timestep too small in the
* level shifters), so the slice benches run at 1e-3. 1 fF from every node to ground (cshunt) let the
* run through sequencer edges where it otherwise stopped with "timestep too small"; every node
* already holds several fF.
* The default solver stays: KLU took about a sixth off the run, but with it an fpn sample stopped
* with "timestep too small" in the supply ramp (0.89 us).
.option reltol=1e-3 cshunt=1e-15

.control
* XSPICE drops trtol to 1 when a deck holds 'A' devices, so the analog default of 7 is set again.
* A trtol of 30 let a step flip the pointer flip-flop of column 0 at ff_cold, 12 ns after COL_CLK
* fell, with no edge on its clock or reset.
set xtrtol=7
save v(strobe) v(rowid1) v(rowid0) v(colid4) v(colid3) v(colid2) v(colid1) v(colid0) v(shs) v(shr) v(smp_p) v(smp_n)
+ v(pd0_1) v(pd1_1) v(pd2_1) v(pd3_1) v(pd4_1) v(pd5_1) v(pd6_1) v(pd7_1) v(pd8_1) v(pd9_1) v(pd10_1) v(pd11_1) v(pd12_1) v(pd13_1) v(pd14_1) v(pd15_1) v(pd16_1)
* The largest step is 50 ns, so the quiet dump takes few points; the breakpoint source ends a
* step at every sequencer event and shortens it through every drive chain.
tran 10n 20.05u 0 50n uic
set wr_singlescale
wrdata fpn_wave.txt v(strobe) v(rowid1) v(rowid0) v(colid4) v(colid3) v(colid2) v(colid1) v(colid0) v(shs) v(shr)
+ v(smp_p)-v(smp_n) v(pd0_1) v(pd1_1) v(pd2_1) v(pd3_1) v(pd4_1) v(pd5_1) v(pd6_1) v(pd7_1) v(pd8_1) v(pd9_1) v(pd10_1) v(pd11_1) v(pd12_1) v(pd13_1) v(pd14_1) v(pd15_1) v(pd16_1)
rusage all
.endc
.end
