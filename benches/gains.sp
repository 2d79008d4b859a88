gain codes through column, bus, PGA and SHA
.include ip/pga_cds.spice
.include ip/sha.spice
.include benches/adc_frontend.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* column input: reset level 1.7 V, signal level 1.7 V minus the swing
* Periods of 1 us, three swings for each of the gain codes 0, 1, 2, 3: 0.1 V, 0.4 V and the full
* scale, the swing that takes OUT to +1 V (0.5 V at gain 2, 0.667 V at gain 1.5, 1 V at gain 1).
* Gain 0.5 would need 2 V; its last point is 1.6 V (OUT at +0.6 V), because the hold capacitors
* are sampled through NMOS switches from a column that stays above 0.1 V.
vswing swing 0 pwl(0 0.1 0.999u 0.1 1u 0.4 1.999u 0.4 2u 1.6 2.999u 1.6
+ 3u 0.1 3.999u 0.1 4u 0.4 4.999u 0.4 5u 1.0 5.999u 1.0
+ 6u 0.1 6.999u 0.1 7u 0.4 7.999u 0.4 8u 0.6667 8.999u 0.6667
+ 9u 0.1 9.999u 0.1 10u 0.4 10.999u 0.4 11u 0.5 12u 0.5)
vshs_ref shs_l 0 pulse(0 1 0 1n 1n 300n 1u)
bcol col_s 0 v = 1.7 - v(swing)*v(shs_l)
rcol col_s col 1k

* gain code: steps every 3 us during the held reset
ven1 en1 0 pwl(0 3.3 8.999u 3.3 9u 0)
ven1b en1b 0 pwl(0 0 8.999u 0 9u 3.3)
ven2 en2 0 pwl(0 3.3 5.999u 3.3 6u 0)
ven2b en2b 0 pwl(0 0 5.999u 0 6u 3.3)
ven6 en6 0 pwl(0 3.3 2.999u 3.3 3u 0)
ven6b en6b 0 pwl(0 0 2.999u 0 3u 3.3)

* dump phases, 1 ns edges through 50 Ohm
vshs shs_s 0 pulse(0 3.3 10n 1n 1n 290n 1u)
rshs shs_s shs 50
vshr shr_s 0 pulse(0 3.3 315n 1n 1n 290n 1u)
rshr shr_s shr 50
vshb shb_s 0 pwl(0 0 10n 0 11n 3.3 298n 3.3 299n 0 315n 0 316n 3.3 603n 3.3 604n 0 1u 0 r=0)
rshb shb_s shb 50

* PGA and SHA phases: P1 held through the dump, P2 150 ns, P1 75 ns, early edges 1 ns ahead
vp1 p1_s 0 pwl(0 3.3 700n 3.3 701n 0 875n 0 876n 3.3 950n 3.3 951n 0 999n 0 1u 3.3 r=0)
rp1 p1_s p1 50
vp1b p1b_s 0 pwl(0 0 700n 0 701n 3.3 875n 3.3 876n 0 950n 0 951n 3.3 999n 3.3 1u 0 r=0)
rp1b p1b_s p1b 50
vp1e p1e_s 0 pwl(0 3.3 699n 3.3 700n 0 875n 0 876n 3.3 949n 3.3 950n 0 999n 0 1u 3.3 r=0)
rp1e p1e_s p1e 50
vp1eb p1eb_s 0 pwl(0 0 699n 0 700n 3.3 875n 3.3 876n 0 949n 0 950n 3.3 999n 3.3 1u 0 r=0)
rp1eb p1eb_s p1eb 50
vp2 p2_s 0 pulse(0 3.3 712.5n 1n 1n 149n 1u)
rp2 p2_s p2 50
vp2b p2b_s 0 pulse(3.3 0 712.5n 1n 1n 149n 1u)
rp2b p2b_s p2b 50
vp2e p2e_s 0 pulse(0 3.3 712.5n 1n 1n 148n 1u)
rp2e p2e_s p2e 50
vp2eb p2eb_s 0 pulse(3.3 0 712.5n 1n 1n 148n 1u)
rp2eb p2eb_s p2eb 50

* pointer stage set once, so the column follows P2
vsel selin 0 {vddd}
vclk clk_s 0 pwl(0 0 5n 0 5.1n {vddd} 8n {vddd} 8.1n 0)
rclk clk_s clk 50
vclr clrn 0 {vddd}

* column hold and transfer, bus, references, PGA, SHA, ADC
xsh col busp_c busn_c shs shr shb p2 clk clrn selin selo vddd vdda 0 column_sh
xbus busp_c busn_c busp busn 0 bus_load

* the other 511 columns: one replica at the column end of the bus, never selected, sampling its
* own column at the reset level through 2 Ohm (1 kOhm a column)
vcolr colr_s 0 1.7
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

* The operating point fails at the slow corners with a relative tolerance of 1e-4, so 1e-3, and
* 1 TOhm from every node to ground gives the capacitor-only nodes a DC path (4 s with 4 pF)
.option method=gear reltol=1e-3 rshunt=1e12
.control
save v(smp_p) v(smp_n) v(outp) v(outn) v(pgap) v(pgan) v(swing)
tran 0.5n 12u
let vs = v(smp_p) - v(smp_n)
echo "code vin vout" > gains.csv
let k = 0
while k < 12
  let tk = k*1u + 960n
  meas tran vo find vs at=$&tk
  meas tran vin find v(swing) at=$&tk
  let code = floor(k/3)
  echo "$&code $&vin $&vo" >> gains.csv
  let k = k + 1
end
wrdata gains_wave.txt vs v(pgap)-v(pgan)
rusage totalcputime
.endc
.end
