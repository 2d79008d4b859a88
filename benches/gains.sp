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
vreft reft_s 0 {reft}
rreft reft_s reft 50
vrefb refb_s 0 {refb}
rrefb refb_s refb 50
ibias ibias_s ibias {ibias}
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

* column input: reset level 1.7 V, signal level 1.7 V minus the swing
* periods of 1 us, two swings (0.1 V, 0.4 V) for each of the gain codes 0, 1, 2, 3
vswing swing 0 pwl(0 0.1 0.999u 0.1 1u 0.4 1.999u 0.4 2u 0.1 2.999u 0.1 3u 0.4 3.999u 0.4
+ 4u 0.1 4.999u 0.1 5u 0.4 5.999u 0.4 6u 0.1 6.999u 0.1 7u 0.4 8u 0.4)
vshs_ref shs_l 0 pulse(0 1 0 1n 1n 300n 1u)
bcol col_s 0 v = 1.7 - v(swing)*v(shs_l)
rcol col_s col 1k

* gain code: steps once a microsecond during the held reset
ven1 en1 0 pwl(0 3.3 5.999u 3.3 6u 0)
ven1b en1b 0 pwl(0 0 5.999u 0 6u 3.3)
ven2 en2 0 pwl(0 3.3 3.999u 3.3 4u 0)
ven2b en2b 0 pwl(0 0 3.999u 0 4u 3.3)
ven6 en6 0 pwl(0 3.3 1.999u 3.3 2u 0)
ven6b en6b 0 pwl(0 0 1.999u 0 2u 3.3)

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
xbias ibias vcm ib_pga ib_sha vbn vbc vdda 0 bias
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
tran 0.5n 8u
let vs = v(smp_p) - v(smp_n)
echo "code vin vout" > gains.csv
let k = 0
while k < 8
  let tk = k*1u + 960n
  meas tran vo find vs at=$&tk
  let code = floor(k/2)
  let vin = 0.1 + 0.3*(k - 2*floor(k/2))
  echo "$&code $&vin $&vo" >> gains.csv
  let k = k + 1
end
wrdata gains_wave.txt vs v(pgap)-v(pgan)
rusage totalcputime
.endc
.end
