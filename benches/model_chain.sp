model parameters of the column hold, PGA and SHA
.include ip/pga_cds.spice
.include ip/sha.spice
.include benches/adc_frontend.spice

* supplies and references through their source resistance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
vrst vrst_s 0 {vrst}
rrst vrst_s vrst 10
vreft reft_s 0 {reft}
rreft reft_s reft 50
vrefb refb_s 0 {refb}
rrefb refb_s refb 50
ibias ibias_s ibias {ibias}
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

* lines of the bench's schedule, written with the run (model.bench): every phase and the pointer
* lines as in the ramp, the gain code of each line, and the column input
.include model_chain_sources.inc

* column input: the follower's reset level and its shift, less the swing while SHS samples
* After a first line that only settles the loops, two swings for each of gain codes 0 to 2 near
* 0.2 V and 0.75 V at the PGA output, four for gain code 3 up to 1.02 V, where the OTA nears the end
* of its swing, and one at gain code 3 with the reference level 50 mV lower, as a lit pixel's is.
* Each line takes the sensor's own timing: the PGA's gain and offset over 1 us periods came out
* 0.08% and 0.67 mV away from those of a line with its 6 us dump.
.param col_ref=1.6
bcol col_s 0 v = col_ref + v(level) - v(swing)*v(shs_l)
rcol col_s col 1k

* column hold and transfer, bus, references, PGA, SHA, ADC
xsh col busp_c busn_c shs shr shb p2 clk clrn selin selo vddd vdda 0 column_sh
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

* relative tolerance 1e-4 and 1 TOhm to ground from every node. At 1e-3 the run under the planted
* SHA fault stopped with "timestep too small" 0.6 ns after the edges of SEL_IN and CBIAS at 80.25 us.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(smp_p) v(smp_n) v(outp) v(outn) v(pgap) v(pgan)
* The largest step is 50 ns, so the quiet dumps take few points; every edge is a breakpoint of its
* piecewise-linear source.
tran 1n $&t_stop 0 50n
set wr_singlescale
wrdata chain_wave.txt v(smp_p)-v(smp_n) v(pgap)-v(pgan) v(outp)-v(outn)
rusage totalcputime
.endc
.end
