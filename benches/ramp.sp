illumination ramp through the whole slice
.include ip/column.spice
.include ip/drivers.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include ip/readout_slice.spice
.include benches/photodiode_linear.spice
.include benches/adc_frontend.spice
.include benches/sequencer_io.spice
.include benches/ramp_light.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bias current through their source impedance, ramped up in 1 us, VRST present
* from the start so that the reset devices, on until the drivers are powered, set every pixel
* The run starts from zero (uic) because the operating point of the whole slice with its
* switched-capacitor nodes does not converge.
vdda vdda_s 0 pwl(0 0 1u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 1u {vddd})
rddd vddd_s vddd 1
vrst vrst_s 0 pwl(0 0 10n {vrst})
rrst vrst_s vrst 10
vreft reft_s 0 pwl(0 0 1u {reft})
rreft reft_s reft 50
vrefb refb_s 0 pwl(0 0 1u {refb})
rrefb refb_s refb 50
ibias ibias_s ibias pwl(0 0 1u {ibias})
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

* sequencer: reset released at 3 us, gain code 3 (gain 2)
* The first line after reset is idle (no select, no strobe) and runs sixteen columns, so that the
* common-mode loops, which refresh only in P2, settle before the first read; every later row runs
* the two real columns.
vrstn rstn_s 0 pwl(0 0 3u 0 3.001u {vddd})
rrstn rstn_s rstn 100
vhi hi 0 pwl(0 0 1u {vddd})
vlo lo 0 0
vcol4 col4 0 pwl(0 0 1u {vddd} 6u {vddd} 6.01u 0)
vcol1 col1 0 pwl(0 0 6u 0 6.01u {vddd})
xseq vddd 0 rstn hi hi lo lo lo lo lo col4 lo lo col1 lo
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gainq1 gainq0
+ strobe rowid1 rowid0 colid9 colid8 colid7 colid6 colid5 colid4 colid3 colid2 colid1 colid0 sequencer_io

* photodiodes of the two real columns, one light each
xpd0 pd0 light_r0c0 0 photodiode_linear
xpd1 pd1 light_r1c0 0 photodiode_linear
xpd2 pd2 light_r2c0 0 photodiode_linear
xpd3 pd3 light_r3c0 0 photodiode_linear
xpd4 pd4 light_r0c1 0 photodiode_linear
xpd5 pd5 light_r1c1 0 photodiode_linear
xpd6 pd6 light_r2c1 0 photodiode_linear
xpd7 pd7 light_r3c1 0 photodiode_linear

* slice with column 0
xslice vdda 0 vddd vrst ibias reft refb pd3 pd2 pd1 pd0 outp outn
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gainq1 gainq0
+ rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clr_n busp busn vbn vbc vcm sel_1 readout_slice

* column 1, the second real column on the pointer chain
xcol1 pd7 pd6 pd5 pd4 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk col_clr_n sel_1 sel_2 busp busn vbn vbc vrst vcm vddd vdda 0 column

* the other 511 columns: one replica under column 0's light, never selected
xpdr0 pdr0 light_r0c0 0 photodiode_linear copies=511
xpdr1 pdr1 light_r1c0 0 photodiode_linear copies=511
xpdr2 pdr2 light_r2c0 0 photodiode_linear copies=511
xpdr3 pdr3 light_r3c0 0 photodiode_linear copies=511
xrep pdr3 pdr2 pdr1 pdr0 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk col_clr_n 0 sel_r busp busn vbn vbc vrst vcm vddd vdda 0 column copies=511

* ADC front end, tracking in P1 of the sequencer, shifted to 3.3 V at the bench
etrk trk 0 p1 0 {vdd/vddd}
etrkb trkb vdda p1 0 {-vdd/vddd}
xadc outp outn smp_p smp_n trk trkb vdda 0 adc_frontend

* A relative tolerance of 1e-4 stops the run at the first dump edge (timestep too small in the
* level shifters), so the slice benches run at 1e-3. 1 fF from every node to ground (cshunt) let the
* run through sequencer edges where it otherwise stopped with "timestep too small"; every node
* already holds several fF.
.option reltol=1e-3 cshunt=1e-15

.control
* XSPICE drops trtol to 1 when a deck holds 'A' devices, which doubles the run, so the analog
* default of 7 is set again to keep the run inside its budget
set xtrtol=7
save v(strobe) v(rowid1) v(rowid0) v(colid3) v(colid2) v(colid1) v(colid0) v(shs) v(shr) v(smp_p) v(smp_n)
+ v(xslice.xcol0.col) v(xcol1.col) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
+ i(vdda) i(vrst) v(vdda_s) v(vrst_s) v(vdda) v(rst_b3) v(xslice.xcol0.xsh.cs)
tran 10n 89u uic
let pwr = -v(vdda_s)*i(vdda) - v(vrst_s)*i(vrst)
let gd_follower = v(vdda) - v(pd7)
let gd_reset = v(rst_b3) - v(pd7)
meas tran gd_follower_v max gd_follower from=5u to=89u
meas tran gd_reset_v max gd_reset from=5u to=89u
meas tran pd_min_v min v(pd7) from=5u to=89u
let plate = v(xslice.xcol0.xsh.cs)
meas tran plate_max_v max plate from=5u to=89u
meas tran vdda_min_v min v(vdda) from=5u to=89u
let headroom = vdda_min_v - plate_max_v
echo "plate_headroom_v = $&headroom"
wrdata power.txt pwr
set wr_singlescale
wrdata ramp_wave.txt v(strobe) v(rowid1) v(rowid0) v(colid3) v(colid2) v(colid1) v(colid0) v(shs) v(shr) v(smp_p)-v(smp_n)
+ v(xslice.xcol0.col) v(xcol1.col) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
rusage totalcputime
.endc
.end
