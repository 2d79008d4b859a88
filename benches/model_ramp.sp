model bench ramp through the pixel, column, PGA and SHA
.include ip/column.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include benches/photodiode.spice
.include benches/adc_frontend.spice

* supplies and references through their source resistance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
vreft reft_s 0 {reft}
rreft reft_s reft 50
vrefb refb_s 0 {refb}
rrefb refb_s refb 50
ibias ibias_s ibias {ibias}
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

vrst vrst_s 0 {vrst}
rrst vrst_s vrst 10
vlow low 0 0

* phases, pointer lines and light of the bench's schedule, written with the run (model.schedule):
* every 3.3 V phase through 50 Ohm with 1 ns edges, the pointer lines at the core supply
.include model_sources.inc

* gain code 3 (gain 2)
ven1 en1 0 0
ven1b en1b 0 {vdd}
ven2 en2 0 0
ven2b en2b 0 {vdd}
ven6 en6 0 0
ven6b en6b 0 {vdd}

* photodiodes of the four rows, each under its own light
xpd0 pd0 light0 0 photodiode
xpd1 pd1 light1 0 photodiode
xpd2 pd2 light2 0 photodiode
xpd3 pd3 light3 0 photodiode

* column hold and transfer, bus, references, PGA, SHA, ADC
xcol pd3 pd2 pd1 pd0 rstb3 rstb2 rstb1 rstb0 row3 row2 row1 row0 shs shr shb cbias p2 clk clrn selin selo
+ busp_c busn_c vbn vbc vrst vcm vae vddd vdda 0 column
xbus busp_c busn_c busp busn 0 bus_load

* the other 511 columns: one replica at the column end of the bus, never selected, sampling its
* own column at the reset level through 2 Ohm (1 kOhm a column)
vcolr colr_s 0 {col_ref}
rcolr colr_s colr 2
xidle colr busp_c busn_c shs shr shb p2 clk clrn lo selr vddd vdda 0 column_sh copies=511
vlo lo 0 0

* Hold the replica's plates through 1 GOhm: at ff_cold the operating point failed while only the
* leakage of 511 open switches set them.
rkrbs xidle.bs 0 1e9
rkrbr xidle.br 0 1e9
rkrcs xidle.cs colr 1e9
rkrcr xidle.cr colr 1e9
xbias ibias vrst vcm vae ib_pga ib_sha vbn vbc vdda 0 bias
xpga busp busn pgap pgan vcm ib_pga p1 p1b p1e p1eb p2 p2b p2e p2eb en1 en1b en2 en2b en6 en6b vdda 0 pga_cds
xsha pgap pgan outp outn vcm reft refb ib_sha p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 sha
xadc outp outn smp_p smp_n p1e p1eb vdda 0 adc_frontend

* DC level of each cmc for the operating point; 1 GOhm is open during the run
bpset pset 0 v = v(xpga.cmref) + (v(pgap) + v(pgan))/2 - v(vcm)
rpset pset xpga.cmc 1e9
bsset sset 0 v = v(xsha.cmref) + (v(outp) + v(outn))/2 - v(vcm)
rsset sset xsha.cmc 1e9

* relative tolerance 1e-3 and 1 TOhm to ground from every node, as in the block runs
.option method=gear reltol=1e-3 rshunt=1e12
.control
save v(smp_p) v(smp_n) v(pd0) v(pd1) v(pd2) v(pd3) v(xcol.col) v(pgap) v(pgan)
* The largest step is 50 ns, so the quiet dumps take few points; every edge is a breakpoint of its
* piecewise-linear source.
tran 1n $&t_stop 0 50n
set wr_singlescale
wrdata ramp_wave.txt v(smp_p)-v(smp_n) v(xcol.col) v(pgap)-v(pgan) v(pd0) v(pd1) v(pd2) v(pd3)
rusage totalcputime
.endc
.end
