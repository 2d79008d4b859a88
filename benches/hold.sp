hold droop of the column hold capacitors
.include ip/column.spice
.include benches/photodiode.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies through their source resistance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
vrst vrst_s 0 {vrst}
rrst vrst_s vrst 10
ibias ibias_s ibias {ibias}
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

* references and column bias lines from the bias block, OTA currents into bench loads
xbias ibias vrst vcm vae ib_pga ib_sha vbn vbc vdda 0 bias
rpga ib_pga 0 10k
rsha ib_sha 0 10k

* bus held at VCM
vbus vbus_s 0 {0.394*vdd}
rbusp vbus_s busp 1k
rbusn vbus_s busn 1k

* pixels: light on row 0 until the reset, so the two samples differ by about 0.1 V
vl0 l0 0 pwl(0 20e-3 3.9u 20e-3 3.902u 0)
xpd0 pd0 l0 0 photodiode
xpd1 pd1 0 0 photodiode
xpd2 pd2 0 0 photodiode
xpd3 pd3 0 0 photodiode

* dump of row 0, then ROW held high and the bias off for 135 us
vrow0 row0_s 0 pwl(0 0 0.1u 0 0.102u 3.3)
rrow0 row0_s row0 100
vrst0 rstb0_s 0 pwl(0 0 1u 0 1.002u 3.3 4u 3.3 4.002u 0 5u 0 5.002u 3.3)
rrstb0 rstb0_s rstb0 100
vrst123 rstb_s 0 pwl(0 0 1u 0 1.002u 3.3)
rrstb rstb_s rstb 100
vcb cbias_s 0 pwl(0 0 0.1u 0 0.102u 3.3 8u 3.3 8.002u 0)
rcb cbias_s cbias 100
vshs shs_s 0 pwl(0 0 1.2u 0 1.202u 3.3 3.7u 3.3 3.702u 0)
rshs shs_s shs 100
vshr shr_s 0 pwl(0 0 5.1u 0 5.102u 3.3 7.6u 3.3 7.602u 0)
rshr shr_s shr 100
vshb shb_s 0 pwl(0 0 1.2u 0 1.202u 3.3 3.698u 3.3 3.7u 0 5.1u 0 5.102u 3.3 7.598u 3.3 7.6u 0)
rshb shb_s shb 100
vlow low 0 0
vclr clrn 0 {vddd}

xcol pd3 pd2 pd1 pd0 rstb rstb rstb rstb0 low low low row0 shs shr shb cbias low
+ low clrn low selo busp busn vbn vbc vrst vcm vae vddd vdda 0 column

.option method=gear reltol=1e-4
.control
save v(pd0) v(xcol.xsh.cs) v(xcol.xsh.cr) v(xcol.xsh.bs) v(xcol.xsh.br) v(xcol.col)
tran 20n 143u
let held = v(xcol.xsh.cs) - v(xcol.xsh.bs) - v(xcol.xsh.cr) + v(xcol.xsh.br)
meas tran held_start find held at=8u
meas tran held_end find held at=143u
let droop = abs(held_end - held_start) * 1000
meas tran pds find v(pd0) at=3.6u
meas tran pdr find v(pd0) at=7.5u
meas tran cols find v(xcol.col) at=3.6u
meas tran colr find v(xcol.col) at=7.5u
echo "droop_mv = $&droop"
rusage totalcputime
.endc
.end
