* full-scale step at gain 2 from a column through the P2 line, the bus, the PGA and the SHA
.include ip/drivers.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include benches/adc_frontend.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing
* Phases and clocks keep the sequencer's ticks within a pixel period. The dumps are shortened to
* 1 us samples (2.5 us in the sequencer) with 100 ns in place of the pixel reset. The sample switch
* into 4 pF settles with a time constant of 49 ns at ss_hot from the bench's 1 kOhm source, so 1 us
* leaves no error on the held swing; 400 ns left 0.5 mV on the reference sample of the first line
* and 0.14 mV on the second, which came out as 1.37 mV of edge error. The held pairs stretch P2
* and P1 to 1 us,
* because the PGA still moves by tenths of a mV after 500 ns, and at ss_hot a 500 ns hold took 9 ns
* off the settling time. The first dump waits 2 us for the OTA bias, because IBIAS alone takes
* about 1.7 us to charge the large gates of the folding sinks.
.param tick=12.5n edge=100p tramp=200n tpower=2u tsample=1u tgap=100n thold=1u
.param tshs1={tpower} teshs1={tshs1+tsample} tshr1={teshs1+tgap} teshr1={tshr1+tsample}
.param tline1={teshr1+tick}
.param ts2h={tline1+7*tick} te2h={ts2h+thold} ts1h={te2h+tick} te1h={ts1h+thold}
.param ts2d={te1h+tick} te2d={ts2d+thold} ts1d={te2d+tick} tdump2={ts1d+thold}
.param tshs2={tdump2+2*tick} teshs2={tshs2+tsample} tshr2={teshs2+tgap} teshr2={tshr2+tsample}
.param tline2={teshr2+tick}
.param ts2a={tline2+7*tick} te2a={tline2+19*tick} ts1a={tline2+20*tick} te1a={ts1a+6*tick}
.param ts2b={ts1a+7*tick} te2b={ts1a+19*tick} ts1b={ts1a+20*tick} te1b={ts1b+6*tick}
.param tstop={te1b+2n} trelease={ts2h-40n}
.param hi={vddd} tmax=5n

* column levels, full scale at gain 2
.param vrst_col=1.6 vsig_col=1.1 gain=2

* supplies, references and bias through their source impedance
* The run starts from zero (uic) and powers up in the datasheet's order: VDDA, VDDD, IBIAS and the
* references ramp together over 200 ns, so the references stay below VDDA.
vdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 {tramp} {vddd})
rddd vddd_s vddd 1
vrst vrst_s 0 pwl(0 0 {tramp} {vrst})
rrst vrst_s vrst 10
vreft reft_s 0 pwl(0 0 {tramp} {reft})
rreft reft_s reft 50
vrefb refb_s 0 pwl(0 0 {tramp} {refb})
rrefb refb_s refb 50
ibias ibias_s ibias pwl(0 0 {tramp} {ibias})
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

* sequencer lines at 1.2 V, 100 ps edges through kit buffers
* P1 and the pointer clear follow VDDD up, so the PGA powers up in its unity-gain reset.
vp1 a_p1 0 pwl(0 0 {tramp} {hi} {tline1+6*tick} {hi} {tline1+6*tick+edge} 0 {ts1h} 0 {ts1h+edge} {hi}
+ {te1h} {hi} {te1h+edge} 0 {ts1d} 0 {ts1d+edge} {hi} {tline2+6*tick} {hi} {tline2+6*tick+edge} 0
+ {ts1a} 0 {ts1a+edge} {hi} {te1a} {hi} {te1a+edge} 0 {ts1b} 0 {ts1b+edge} {hi} {te1b} {hi} {te1b+edge} 0)
vp2 a_p2 0 pwl(0 0 {ts2h} 0 {ts2h+edge} {hi} {te2h} {hi} {te2h+edge} 0 {ts2d} 0 {ts2d+edge} {hi}
+ {te2d} {hi} {te2d+edge} 0 {ts2a} 0 {ts2a+edge} {hi} {te2a} {hi} {te2a+edge} 0
+ {ts2b} 0 {ts2b+edge} {hi} {te2b} {hi} {te2b+edge} 0)
vshs a_shs 0 pwl(0 0 {tshs1} 0 {tshs1+edge} {hi} {teshs1} {hi} {teshs1+edge} 0
+ {tshs2} 0 {tshs2+edge} {hi} {teshs2} {hi} {teshs2+edge} 0)
vshr a_shr 0 pwl(0 0 {tshr1} 0 {tshr1+edge} {hi} {teshr1} {hi} {teshr1+edge} 0
+ {tshr2} 0 {tshr2+edge} {hi} {teshr2} {hi} {teshr2+edge} 0)
vshb a_shb 0 pwl(0 0 {tshs1} 0 {tshs1+edge} {hi} {teshs1} {hi} {teshs1+edge} 0
+ {tshr1} 0 {tshr1+edge} {hi} {teshr1} {hi} {teshr1+edge} 0
+ {tshs2} 0 {tshs2+edge} {hi} {teshs2} {hi} {teshs2+edge} 0
+ {tshr2} 0 {tshr2+edge} {hi} {teshr2} {hi} {teshr2+edge} 0)
vclr a_col_clr 0 pwl(0 0 {tramp} {hi} {tshs1} {hi} {tshs1+edge} 0 {tdump2} 0 {tdump2+edge} {hi}
+ {tdump2+2*tick} {hi} {tdump2+2*tick+edge} 0)
vsel a_sel_in 0 pwl(0 0 {tline1} 0 {tline1+edge} {hi} {tline1+4*tick} {hi} {tline1+4*tick+edge} 0
+ {tline2} 0 {tline2+edge} {hi} {tline2+4*tick} {hi} {tline2+4*tick+edge} 0)
vclk a_col_clk 0 pwl(0 0
+ {tline1+tick} 0 {tline1+tick+edge} {hi} {tline1+3*tick} {hi} {tline1+3*tick+edge} 0
+ {ts1h+tick} 0 {ts1h+tick+edge} {hi} {ts1h+3*tick} {hi} {ts1h+3*tick+edge} 0
+ {ts1d+tick} 0 {ts1d+tick+edge} {hi} {ts1d+3*tick} {hi} {ts1d+3*tick+edge} 0
+ {tline2+tick} 0 {tline2+tick+edge} {hi} {tline2+3*tick} {hi} {tline2+3*tick+edge} 0
+ {ts1a+tick} 0 {ts1a+tick+edge} {hi} {ts1a+3*tick} {hi} {ts1a+3*tick+edge} 0
+ {ts1b+tick} 0 {ts1b+tick+edge} {hi} {ts1b+3*tick} {hi} {ts1b+3*tick+edge} 0)
xbuf_p1 p1 a_p1 vddd 0 sg13g2_buf_2
xbuf_p2 p2 a_p2 vddd 0 sg13g2_buf_2
xbuf_shs shs a_shs vddd 0 sg13g2_buf_2
xbuf_shr shr a_shr vddd 0 sg13g2_buf_2
xbuf_shb shb a_shb vddd 0 sg13g2_buf_2
xbuf_clr col_clr a_col_clr vddd 0 sg13g2_buf_2
xbuf_sel sel_in a_sel_in vddd 0 sg13g2_buf_2
xbuf_clk col_clk a_col_clk vddd 0 sg13g2_buf_2

* pixel reset, rows and column bias stay off, gain code 3 (gain 2)
vlo lo 0 0
vgain gain_code 0 pwl(0 0 {tramp} {vddd})

* drivers, every phase through its own level shifter
xdrv lo lo lo lo lo lo lo lo shs shr shb lo col_clr p1 p2 gain_code gain_code
+ rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0 shs_drv shr_drv shb_drv cbias_hv col_clr_n_drv
+ p2col_drv p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv en1 en1b en2 en2b en6 en6b vddd vdda 0 drivers

* column-wide lines to the far end, where the two real columns and the replica hang
xlp2 p2col_drv p2_far 0 line_load
xlshs shs_drv shs_far 0 line_load
xlshr shr_drv shr_far 0 line_load
xlshb shb_drv shb_far 0 line_load
xlclr col_clr_n_drv col_clr_n_far 0 line_load
xclkbuf col_clk_drv col_clk vddd 0 sg13g2_buf_16
xlclk col_clk_drv col_clk_far 0 line_load

* column levels from bench sources through 1 kOhm
* Column 0 holds full scale and column 1 dark, so the pointer selects each in turn as in a line.
vcol0 col0_s 0 pwl(0 {vsig_col} {teshs1+tgap/2} {vsig_col} {teshs1+tgap/2+1n} {vrst_col}
+ {tdump2+tick} {vrst_col} {tdump2+tick+1n} {vsig_col} {teshs2+tgap/2} {vsig_col} {teshs2+tgap/2+1n} {vrst_col})
rcol0 col0_s col0 1k
xccol0 col0 0 cparasitic c=60f
vcol1 col1_s 0 {vrst_col}
rcol1 col1_s col1 1k
xccol1 col1 0 cparasitic c=60f
rcolr col1_s col_rep 2

* two columns on the pointer chain and the 510 idle ones, never selected
xcol0 col0 busp_col busn_col shs_far shr_far shb_far p2_far col_clk_far col_clr_n_far sel_in sel_1
+ vddd vdda 0 column_sh
xcol1 col1 busp_col busn_col shs_far shr_far shb_far p2_far col_clk_far col_clr_n_far sel_1 sel_2
+ vddd vdda 0 column_sh
xrep col_rep busp_col busn_col shs_far shr_far shb_far p2_far col_clk_far col_clr_n_far lo sel_rep
+ vddd vdda 0 column_sh copies=510

* bus, bias, PGA, SHA and the ADC front end
xbus busp_col busn_col busp busn 0 bus_load
xbias ibias vrst vcm vae ib_pga ib_sha vbn_col vbc_col vdda 0 bias
xpga busp busn pgap pgan vcm ib_pga p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv
+ en1 en1b en2 en2b en6 en6b vdda 0 pga_cds
xsha pgap pgan outp outn vcm reft refb ib_sha p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv
+ vdda 0 sha
etrk trk 0 p1 0 {vdd/vddd}
etrkb trkb vdda p1 0 {-vdd/vddd}
xadc outp outn smp_p smp_n trk trkb vdda 0 adc_frontend

* power-up levels
* VCM comes from a 26 kOhm divider into 10 pF and, in P1, the SHA's 12 pF of parked tracking load,
* and takes about 4 us to settle to 1 mV. The common-mode loops take about 15 refresh cycles to reach
* their level. Until 40 ns before the first transfer the bench therefore holds VCM at its share of
* VDDA and each sense node where the refresh leaves it (VCM - CMREF across the sense capacitors).
.param vcm_share=0.394
vinit init 0 pwl(0 1 {trelease-20n} 1 {trelease} 0)
bvinit 0 vcm i = v(init)*({vcm_share}*v(vdda) - v(vcm))/1k
bpinit 0 xpga.cmc i = v(init)*(v(xpga.cmref) + (v(pgap) + v(pgan))/2 - v(vcm) - v(xpga.cmc))/100k
bsinit 0 xsha.cmc i = v(init)*(v(xsha.cmref) + (v(outp) + v(outn))/2 - v(vcm) - v(xsha.cmc))/100k

.csparam tstop={tstop} tmax={tmax} tcm={ts2h-1n} tdump2={tdump2} tline1={tline1} tline2={tline2} td2a={ts2a-5n} td2b={ts2b-5n}
.csparam tf2a={te2a-5n} tf2b={te2b-5n}
.csparam half_vddd={vddd/2} half_vdd={vdd/2}
.csparam pga_step={gain*(vrst_col-vsig_col)} sha_step={2*gain*(vrst_col-vsig_col)-(reft-refb)}

* KLU halves the matrix factor time. The relative tolerance stays at 1e-4, because 3e-4 moved the
* settling times at ss_hot by 1.5 ns.
.option klu

.control
save v(pgap) v(pgan) v(outp) v(outn) v(p1) v(p2) v(p2_far) v(xcol0.cs) v(xcol0.cr) v(xcol0.bs) v(xcol0.br)
+ v(vcm) v(ib_pga) v(ib_sha)
tran 1n $&tstop 0 $&tmax uic

* phase edges at the level shifters' inputs, counted from the end of the first dump
meas tran p2_rise_held when v(p2)=$&half_vddd rise=1 td=$&tline1
meas tran p2_fall_held when v(p2)=$&half_vddd fall=1 td=$&tline1
meas tran p1_rise_held when v(p1)=$&half_vddd rise=1 td=$&tline1
meas tran p1_fall_held when v(p1)=$&half_vddd fall=2 td=$&tline1
meas tran p1_fall_full when v(p1)=$&half_vddd fall=4 td=$&tline1
meas tran p1_fall_dark when v(p1)=$&half_vddd fall=5 td=$&tline1

* far column's P2 against the driver's input
meas tran lag_rise_full trig v(p2) val=$&half_vddd td=$&td2a rise=1 targ v(p2_far) val=$&half_vdd td=$&td2a rise=1
meas tran lag_fall_full trig v(p2) val=$&half_vddd td=$&tf2a fall=1 targ v(p2_far) val=$&half_vdd td=$&tf2a fall=1
meas tran lag_rise_dark trig v(p2) val=$&half_vddd td=$&td2b rise=1 targ v(p2_far) val=$&half_vdd td=$&td2b rise=1
meas tran lag_fall_dark trig v(p2) val=$&half_vddd td=$&tf2b fall=1 targ v(p2_far) val=$&half_vdd td=$&tf2b fall=1

* common modes against VCM before the first transfer
let pga_cm_mv = ((v(pgap) + v(pgan))/2 - v(vcm))*1e3
let sha_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
meas tran pga_cm_start find pga_cm_mv at=$&tcm
meas tran sha_cm_start find sha_cm_mv at=$&tcm
meas tran vcm_start find v(vcm) at=$&tcm
meas tran vcm_end find v(vcm) at=$&tstop

* OTA bias lines, settled before the first transfer
meas tran ib_pga_start find v(ib_pga) at=$&tcm
meas tran ib_pga_end find v(ib_pga) at=$&tstop
meas tran ib_sha_start find v(ib_sha) at=$&tcm
meas tran ib_sha_end find v(ib_sha) at=$&tstop
let ib_pga_drift_mv = (ib_pga_end - ib_pga_start)*1e3
let ib_sha_drift_mv = (ib_sha_end - ib_sha_start)*1e3
echo "ib_pga_drift_mv = $&ib_pga_drift_mv"
echo "ib_sha_drift_mv = $&ib_sha_drift_mv"

* column 0's sampled swing after each dump, across its two capacitors: the bottom plates float
* for a few ns after SHR falls and again once the pointer selects the column
let held = (v(xcol0.cr) - v(xcol0.br)) - (v(xcol0.cs) - v(xcol0.bs))
meas tran swing_held find held at=$&tline1
meas tran swing_product find held at=$&tline2
let swing_mismatch_mv = (swing_product - swing_held)*1e3
echo "swing_mismatch_mv = $&swing_mismatch_mv"

* output common modes at the end of the held P2
let pga_cm = (v(pgap) + v(pgan))/2
let t_cm = p2_fall_held - 0.5e-9
meas tran pga_cm_held find pga_cm at=$&t_cm
meas tran sha_cm_held find sha_cm_mv at=$&t_cm

* Windows end and samples are taken 0.5 ns before the input edge, where the ADC's track
* switches, driven straight from the 1.2 V P1, open and kick OUT by about 10 mV.
let pga_stop = p2_fall_held - 0.5e-9
let sha_stop = p1_fall_held - 0.5e-9
let sample_full = p1_fall_full - 0.5e-9
let sample_dark = p1_fall_dark - 0.5e-9

* tables for the post script
set wr_singlescale
wrdata settle_pga.txt v(pgap)-v(pgan)
wrdata settle_sha.txt v(outp)-v(outn)
* The SHA's step counts from its tracked level at the end of P2, because it has no feedback in the
* gap before P1 and leaves that level.
echo "name file start stop tolerance expected initial" > windows.csv
echo "pga settle_pga.txt $&p2_rise_held $&pga_stop 0.5e-3 $&pga_step $&p2_rise_held" >> windows.csv
echo "sha settle_sha.txt $&p1_rise_held $&sha_stop 1e-3 $&sha_step $&p2_fall_held" >> windows.csv
echo "name file instant reference" > samples.csv
echo "full settle_sha.txt $&sample_full $&sha_stop" >> samples.csv
echo "dark settle_sha.txt $&sample_dark $&tdump2" >> samples.csv
echo "name lag" > lags.csv
echo "rise_full $&lag_rise_full" >> lags.csv
echo "fall_full $&lag_fall_full" >> lags.csv
echo "rise_dark $&lag_rise_dark" >> lags.csv
echo "fall_dark $&lag_fall_dark" >> lags.csv
rusage all
.endc
.end
