illumination ramp through the whole slice
.include ip/column.spice
.include ip/drivers.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include ip/readout_slice.spice
.include benches/photodiode.spice
.include benches/adc_frontend.spice
.include benches/sequencer_io.spice
.include benches/ramp_light.inc
.include benches/ramp_breaks.inc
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
* The first line after reset is idle (no select, no strobe) and, like the five read lines, runs
* four columns. Until the end of its dump the bench holds the common-mode sense nodes at their
* level (benches/slice_cm_preset.inc), so the loops start their five refreshes close to it instead
* of from the power-up. Five lines then read the four real columns of rows 1 to 3, row 0 and row 1
* again; the first read of a row integrates from the reset that the sequencer holds until it
* starts. The lines are those of tools/ramp_light.py, which also writes the preset's release, the
* instants of the measurements below and the stop (benches/ramp_light.inc); benches/ramp_breaks.inc
* follows the same lines and stop, so regenerate both (make bench-inputs) after a change.
vrstn rstn_s 0 pwl(0 0 3u 0 3.001u {vddd})
rrstn rstn_s rstn 100
vhi hi 0 pwl(0 0 1u {vddd})
vlo lo 0 0
vcol2 col2 0 pwl(0 0 1u {vddd})
.include benches/slice_cm_preset.inc
xseq vddd 0 rstn hi hi lo lo lo lo lo lo lo col2 lo lo
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gainq1 gainq0
+ strobe rowid1 rowid0 colid9 colid8 colid7 colid6 colid5 colid4 colid3 colid2 colid1 colid0 sequencer_io

* photodiodes of the four real columns, one light each
xpd0 pd0 light_r0c0 0 photodiode
xpd1 pd1 light_r1c0 0 photodiode
xpd2 pd2 light_r2c0 0 photodiode
xpd3 pd3 light_r3c0 0 photodiode
xpd4 pd4 light_r0c1 0 photodiode
xpd5 pd5 light_r1c1 0 photodiode
xpd6 pd6 light_r2c1 0 photodiode
xpd7 pd7 light_r3c1 0 photodiode
xpd8 pd8 light_r0c2 0 photodiode
xpd9 pd9 light_r1c2 0 photodiode
xpd10 pd10 light_r2c2 0 photodiode
xpd11 pd11 light_r3c2 0 photodiode
xpd12 pd12 light_r0c3 0 photodiode
xpd13 pd13 light_r1c3 0 photodiode
xpd14 pd14 light_r2c3 0 photodiode
xpd15 pd15 light_r3c3 0 photodiode

* slice with column 0
xslice vdda 0 vddd vrst ibias reft refb pd3 pd2 pd1 pd0 outp outn
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gainq1 gainq0
+ rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n busp busn vbn vbc vcm vae sel_1 readout_slice

* columns 1 to 3 on the pointer chain, each its own instance for its own mismatch
xcol1 pd7 pd6 pd5 pd4 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n sel_1 sel_2 busp busn vbn vbc vrst vcm vae vddd vdda 0 column
xcol2 pd11 pd10 pd9 pd8 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n sel_2 sel_3 busp busn vbn vbc vrst vcm vae vddd vdda 0 column
xcol3 pd15 pd14 pd13 pd12 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n sel_3 sel_4 busp busn vbn vbc vrst vcm vae vddd vdda 0 column

* the other 508 columns: one replica under column 0's light, never selected
xpdr0 pdr0 light_r0c0 0 photodiode copies=508
xpdr1 pdr1 light_r1c0 0 photodiode copies=508
xpdr2 pdr2 light_r2c0 0 photodiode copies=508
xpdr3 pdr3 light_r3c0 0 photodiode copies=508
xrep pdr3 pdr2 pdr1 pdr0 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n 0 sel_r busp busn vbn vbc vrst vcm vae vddd vdda 0 column copies=508

* ADC front end, tracking in P1 of the sequencer, shifted to 3.3 V at the bench
etrk trk 0 p1 0 {vdd/vddd}
etrkb trkb vdda p1 0 {-vdd/vddd}
xadc outp outn smp_p smp_n trk trkb vdda 0 adc_frontend

* half swings of the 1.2 V and 3.3 V lines, for the edge timing
vhalf_lv half_lv 0 {vddd/2}
vhalf_hv half_hv 0 {vdd/2}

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
save v(strobe) v(rowid1) v(rowid0) v(colid3) v(colid2) v(colid1) v(colid0) v(shs) v(shr) v(smp_p) v(smp_n)
+ v(xslice.xcol0.col) v(xcol1.col) v(xcol2.col) v(xcol3.col) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
+ v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ i(vdda) i(vrst) v(vdda_s) v(vrst_s) v(vdda) v(rst_b0) v(xslice.xcol0.xsh.cs) v(outp) v(outn)
+ v(xslice.pgap) v(xslice.pgan) v(rst_b1) v(p2) v(p2_col) v(half_lv) v(half_hv) v(xslice.p1e_hv)
+ v(xslice.xcol0.xsh.xfer_bus) v(xcol1.xsh.sel_hv)
* The largest step is 50 ns, so the quiet dump takes few points; the breakpoint source ends a
* step at every sequencer event and shortens it through every drive chain.
tran 10n $&t_stop 0 50n uic
let pwr = -v(vdda_s)*i(vdda) - v(vrst_s)*i(vrst)
meas tran vrst_peak_a min i(vrst) from=0 to=3u
let vrst_peak = 1e3*abs(vrst_peak_a)
echo "vrst_peak_ma = $&vrst_peak"
* overexposed pixel: row 1 of column 1
let gd_follower = v(vdda) - v(pd5)
let gd_reset = v(rst_b1) - v(pd5)
meas tran gd_follower_v max gd_follower from=5u to=$&t_end
meas tran gd_reset_v max gd_reset from=5u to=$&t_end
meas tran pd_min_v min v(pd5) from=5u to=$&t_end
let gate_max = gd_follower_v
if gd_reset_v > gate_max
  let gate_max = gd_reset_v
end
echo "gate_max_v = $&gate_max"
let plate = v(xslice.xcol0.xsh.cs)
let plate_margin = v(vdda) - plate
meas tran plate_max_v max plate from=5u to=$&t_end
meas tran vdda_min_v min v(vdda) from=5u to=$&t_end
meas tran headroom min plate_margin from=5u to=$&t_end
let pga_cm = 0.5*(v(xslice.pgap) + v(xslice.pgan))
let out_cm = 0.5*(v(outp) + v(outn))
meas tran pga_cm_first find pga_cm at=$&t_cm_first
meas tran out_cm_first find out_cm at=$&t_cm_first
meas tran pga_cm_last find pga_cm at=$&t_end
* column-wide P2 at the first period of the first read line: column 0 is selected, column 1 next
meas tran t_in_rise when v(p2)=v(half_lv) rise=1 td=$&t_read
meas tran t_far_rise when v(p2_col)=v(half_hv) rise=1 td=$&t_read
meas tran t_in_fall when v(p2)=v(half_lv) fall=1 td=$&t_in_rise
meas tran t_far_fall when v(p2_col)=v(half_hv) fall=1 td=$&t_in_rise
meas tran t_p1_rise when v(xslice.p1e_hv)=v(half_hv) rise=1 td=$&t_in_rise
meas tran t_bus_open when v(xslice.xcol0.xsh.xfer_bus)=v(half_hv) fall=1 td=$&t_in_rise
meas tran t_sel_next when v(xcol1.xsh.sel_hv)=v(half_hv) rise=1 td=$&t_in_rise
let lag_rise = 1e9*(t_far_rise - t_in_rise)
let lag_fall = 1e9*(t_far_fall - t_in_fall)
let far_lag = lag_rise
if lag_fall > lag_rise
  let far_lag = lag_fall
end
let bbm_p1 = 1e9*(t_p1_rise - t_far_fall)
let bbm_sel = 1e9*(t_sel_next - t_far_fall)
let bus_open = 1e9*(t_p1_rise - t_bus_open)
echo "far_lag_ns = $&far_lag"
echo "bbm_p1_ns = $&bbm_p1"
echo "bbm_sel_ns = $&bbm_sel"
echo "bus_open_margin_ns = $&bus_open"
echo "plate_headroom_v = $&headroom"
wrdata power.txt pwr
set wr_singlescale
wrdata ramp_wave.txt v(strobe) v(rowid1) v(rowid0) v(colid3) v(colid2) v(colid1) v(colid0) v(shs) v(shr) v(smp_p)-v(smp_n)
+ v(xslice.xcol0.col) v(xcol1.col) v(xcol2.col) v(xcol3.col) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
+ v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
rusage all
.endc
.end
