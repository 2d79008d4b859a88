read noise at gain 2, estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so each phase is
* held static and the noise on the capacitor that samples it is integrated from .noise over 1 Hz
* to 10 GHz (a sampled kT/C is that integral). The result is an estimate and is printed as one.
.include ip/column.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include benches/photodiode.spice
.include benches/adc_frontend.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and references through their source resistance
* Bench resistors are noiseless (noisy=0), so every term is the slice's own noise.
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5 noisy=0
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1 noisy=0
vrst vrst_s 0 {vrst}
rrst vrst_s vrst 10 noisy=0
vreft reft_s 0 {reft}
rreft reft_s reft 50 noisy=0
vrefb refb_s 0 {refb}
rrefb refb_s refb 50 noisy=0
ibias ibias_s ibias {ibias}
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg noisy=0
vlow low 0 0

* pixel 0 held at the reset level, rows 1 to 3 in reset
vpd pd0_s 0 dc {vrst} ac 0
rpd pd0_s pd0 1 noisy=0
ipd 0 pd0 dc 0 ac 0
xpd0 pd0 low 0 photodiode
xpd1 pd1 low 0 photodiode
xpd2 pd2 low 0 photodiode
xpd3 pd3 low 0 photodiode

* dump lines, 50 Ohm each
vrow0 row0_s 0 {vdd}
rrow0 row0_s row0 50 noisy=0
vrstb0 rstb0_s 0 {vdd}
rrstb0 rstb0_s rstb0 50 noisy=0
vrstb rstb low 0
vcb cbias_s 0 0
rcb cbias_s cbias 50 noisy=0
vshs shs_s 0 0
rshs shs_s shs 50 noisy=0
vshr shr_s 0 0
rshr shr_s shr 50 noisy=0
vshb shb_s 0 0
rshb shb_s shb 50 noisy=0

* PGA and SHA phases, 50 Ohm each, set to P1 here and altered in .control
* Only the piecewise-linear value is used, so an operating point that falls back to a transient
* still sees the phase that was set.
.csparam vhi={vdd}
vp1 p1_s 0 pwl(0 {vdd} 1 {vdd})
rp1 p1_s p1 50 noisy=0
vp1b p1b_s 0 pwl(0 0 1 0)
rp1b p1b_s p1b 50 noisy=0
vp1e p1e_s 0 pwl(0 {vdd} 1 {vdd})
rp1e p1e_s p1e 50 noisy=0
vp1eb p1eb_s 0 pwl(0 0 1 0)
rp1eb p1eb_s p1eb 50 noisy=0
vp2 p2_s 0 pwl(0 0 1 0)
rp2 p2_s p2 50 noisy=0
vp2b p2b_s 0 pwl(0 {vdd} 1 {vdd})
rp2b p2b_s p2b 50 noisy=0
vp2e p2e_s 0 pwl(0 0 1 0)
rp2e p2e_s p2e 50 noisy=0
vp2eb p2eb_s 0 pwl(0 {vdd} 1 {vdd})
rp2eb p2eb_s p2eb 50 noisy=0

* gain 2: every switched segment off
ven1 en1 0 0
ven1b en1b 0 {vdd}
ven2 en2 0 0
ven2b en2b 0 {vdd}
ven6 en6 0 0
ven6b en6b 0 {vdd}

* pointer: this column's stage set, the replica's cleared
* A held clock leaves the flip-flop's state to the operating point, so its slave latch is pulled
* high through 1 kOhm.
vsel selin 0 {vddd}
vclrn clrn 0 {vddd}
vset selset 0 {vddd}
rset xcol.xsh.xff.net5 selset 1k noisy=0

* column, 511 idle columns on the bus, bus, bias, PGA, SHA, ADC
xcol pd3 pd2 pd1 pd0 rstb rstb rstb rstb0 low low low row0 shs shr shb cbias p2
+ low clrn selin selo busp_c busn_c vbn vbc vrst vcm vae vddd vdda 0 column
xrep pdr3 pdr2 pdr1 pdr0 rstb rstb rstb rstb low low low row0 shs shr shb cbias p2
+ low low low selr busp_c busn_c vbn vbc vrst vcm vae vddd vdda 0 column copies=511
xpdr0 pdr0 low 0 photodiode copies=511
xpdr1 pdr1 low 0 photodiode copies=511
xpdr2 pdr2 low 0 photodiode copies=511
xpdr3 pdr3 low 0 photodiode copies=511
xbus busp_c busn_c busp busn 0 bus_load
xbias ibias vrst vcm vae ib_pga ib_sha vbn vbc vdda 0 bias
xpga busp busn pgap pgan vcm ib_pga p1 p1b p1e p1eb p2 p2b p2e p2eb en1 en1b en2 en2b en6 en6b vdda 0 pga_cds
xsha pgap pgan outp outn vcm reft refb ib_sha p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 sha
xadc outp outn smp_p smp_n p1e p1eb vdda 0 adc_frontend

* DC keepers for the nodes that only capacitors hold
* A held phase leaves the summing nodes, the CMFB gates and the hold plates (the idle columns'
* too) without a DC path, and a floating node stops the operating point. Noiseless 10 MOhm
* resistors give each its level (SHA output at the dark level, CMFB at its balance), with poles
* below 20 kHz. They are kept this low on purpose: a larger keeper turns the leakage noise of the
* off switches (511 idle columns on the bus) into a large output noise below its pole, which the
* running circuit resets every cycle. At 1 GOhm that artefact added about 100 uV to the PGA output.
rkbp busp pgan 10meg noisy=0
rkbn busn pgap 10meg noisy=0
vksn ksn outp {(reft-refb)/2}
rksn xsha.sumn ksn 10meg noisy=0
vksp ksp outn {-(reft-refb)/2}
rksp xsha.sump ksp 10meg noisy=0
bkpga kpga 0 v = v(xpga.cmref) + (v(pgap) + v(pgan))/2 - v(vcm)
rkpga xpga.cmc kpga 10meg noisy=0
bksha ksha 0 v = v(xsha.cmref) + (v(outp) + v(outn))/2 - v(vcm)
rksha xsha.cmc ksha 10meg noisy=0
vkcs kcs 0 dc 1.6 ac 0
rkcs xcol.xsh.cs kcs 10meg noisy=0
vkcr kcr 0 dc 1.6 ac 0
rkcr xcol.xsh.cr kcr 10meg noisy=0
vkbs kbs 0 0
rkbs xcol.xsh.bs kbs 10meg noisy=0
vkbr kbr 0 0
rkbr xcol.xsh.br kbr 10meg noisy=0
rkap smp_p outp 10meg noisy=0
rkan smp_n outn 10meg noisy=0
vkrep krep 0 1.6
rkrcs xrep.xsh.cs krep 10meg noisy=0
rkrcr xrep.xsh.cr krep 10meg noisy=0
rkrbs xrep.xsh.bs 0 10meg noisy=0
rkrbr xrep.xsh.br 0 10meg noisy=0

* sampled quantities, noiseless
* Bus: the charge frozen at the end of reset is the whole bus's, so its noise is read as the mean
* of the bus nodes over the wire's 8 equal sections. The PGA end alone also carries the wire's own
* thermal noise above 100 MHz, which only moves charge along the bus (at tt and 70 C it read
* 95 uV there against 50 uV for the mean).
bisl isl 0 v = ((v(busp_c) + v(busp))/2 + v(xbus.p1) + v(xbus.p2) + v(xbus.p3) + v(xbus.p4)
+ + v(xbus.p5) + v(xbus.p6) + v(xbus.p7) - (v(busn_c) + v(busn))/2 - v(xbus.n1) - v(xbus.n2)
+ - v(xbus.n3) - v(xbus.n4) - v(xbus.n5) - v(xbus.n6) - v(xbus.n7)) / 8
* SHA: the charge on its summing nodes at the end of tracking, Cs = Cf
bsmp ssmp 0 v = (v(xsha.sp) + v(xsha.fp))/2 - v(xsha.sumn) - (v(xsha.sn) + v(xsha.fn))/2 + v(xsha.sump)

* differential current into the PGA outputs through the reset, set for the second transient
iinj pgan pgap pwl(0 0 1 0)

* kit witnesses: a poly resistor and a MOS switch, each onto 1 pF, must integrate to kT/C
vwit wit 0 dc 1.3 ac 1
vwitg witg 0 {vdd}
xwr wit witr 0 rppd w=1u l=259u
cwr witr 0 1p
xwm wit witg witm 0 sg13_hv_nmos w=1u l=0.6u
cwm witm 0 1p
btemp celsius 0 v = temper

.control
set wr_singlescale
set wr_vecnames
echo "noise: estimate from .noise with each phase held static (ngspice has no periodic noise analysis)"

* sample the signal onto CHS: row, bias, SHB and SHS on, PGA in reset
* The column drives CHS here, so its keeper is opened.
alter vcb dc=$&vhi
alter vshb dc=$&vhi
alter vshs dc=$&vhi
alter rkcs resistance=1e12
op
let vcol = v(xcol.col)
set vcol = "$&vcol"
let vcm = v(vcm)
set vcm = "$&vcm"
let kt = 1.380649e-23 * (v(celsius) + 273.15)
set kt = "$&kt"
alter vkrep dc=$vcol
echo "column_v = $vcol"

* check that the kit's poly resistor and MOS make noise
let ktc1p = sqrt($kt / 1e-12)
set ktc1p = "$&ktc1p"
noise v(witr) vwit dec 10 1 10g
let ratio = onoise_total / $ktc1p
echo "poly_ktc_ratio = $&ratio"
noise v(witm) vwit dec 10 1 10g
let ratio = onoise_total / $ktc1p
echo "mos_ktc_ratio = $&ratio"

* measure the follower gain from the pixel node onto CHS
alter @vpd[acmag]=1
ac lin 1 1k 1k
let gain = mag(v(xcol.xsh.cs) - v(xcol.xsh.bs))
set follower_gain = "$&gain"
alter @vpd[acmag]=0
echo "follower_gain = $follower_gain"

* integrate the noise sampled on CHS
noise v(xcol.xsh.cs, xcol.xsh.bs) vwit dec 10 1 10g
let uv = onoise_total * 1e6
echo "chs_noise_uv = $&uv"
setplot previous
wrdata noise_shs.txt onoise_spectrum

* measure the pixel node capacitance: row and bias on, reset open, node free
alter vshs dc=0
alter vshb dc=0
alter rpd resistance=1e9
alter @ipd[acmag]=1
ac lin 1 10k 10k
let cpd = 1 / (2 * pi * 1e4 * mag(v(pd0)))
set cpd = "$&cpd"
alter @ipd[acmag]=0
let cpd_pf = $cpd * 1e12
echo "pixel_cap_pf = $&cpd_pf"

* integrate the reset noise of the pixel node through the reset PMOS, against kT/C
* Stop at 100 MHz: above it the node shows the series resistance of its junctions, not its charge.
alter vrstb0 dc=0
noise v(pd0) vwit dec 10 1 100meg
let ratio = onoise_total / sqrt($kt / $cpd)
echo "pixel_reset_ktc_ratio = $&ratio"
alter vrstb0 dc=$&vhi
alter rpd resistance=1
alter vkcs dc=$vcol
alter vkcr dc=$vcol
alter rkcs resistance=10meg

* hold P1: PGA in reset, SHA amplifying, ADC tracking, column idle with its bias off
alter vcb dc=0
noise v(isl) vwit dec 10 1 10g
set noise_reset = "$&onoise_total"
let uv = onoise_total * 1e6
echo "bus_noise_uv = $&uv"
setplot previous
wrdata noise_reset.txt onoise_spectrum
noise v(smp_p, smp_n) vwit dec 10 1 10g
set noise_sha = "$&onoise_total"
let uv = onoise_total * 1e6
echo "adc_noise_uv = $&uv"
setplot previous
wrdata noise_sha.txt onoise_spectrum

* measure the bus and SHA gains: reset, transfer and amplify, then again with a bus offset
* held at the end of reset
* The summing-node keepers are raised to 1 GOhm, so they move no charge in 280 ns. The plate
* keepers stay at 10 MOhm against the leakage of the hold switches at 70 C, and what they move
* is common to both plates.
* P1 until 31 ns, P2 42.5 to 192 ns, P1 from 205 ns, early edges 1 ns ahead, 1 ns edges
alter vkcs dc=$vcol
alter vkcr dc=$vcol
alter vkbs dc=0
alter vkbr dc=0
alter rkbp resistance=1e9
alter rkbn resistance=1e9
alter rksn resistance=1e9
alter rksp resistance=1e9
alter @vp1[pwl] = [ 0 $&vhi 31n $&vhi 32n 0 205n 0 206n $&vhi ]
alter @vp1b[pwl] = [ 0 0 31n 0 32n $&vhi 205n $&vhi 206n 0 ]
alter @vp1e[pwl] = [ 0 $&vhi 30n $&vhi 31n 0 205n 0 206n $&vhi ]
alter @vp1eb[pwl] = [ 0 0 30n 0 31n $&vhi 205n $&vhi 206n 0 ]
alter @vp2[pwl] = [ 0 0 42.5n 0 43.5n $&vhi 192n $&vhi 193n 0 ]
alter @vp2b[pwl] = [ 0 $&vhi 42.5n $&vhi 43.5n 0 192n 0 193n $&vhi ]
alter @vp2e[pwl] = [ 0 0 42.5n 0 43.5n $&vhi 191n $&vhi 192n 0 ]
alter @vp2eb[pwl] = [ 0 $&vhi 42.5n $&vhi 43.5n 0 191n 0 192n $&vhi ]
save v(busp) v(busn) v(pgap) v(pgan) v(outp) v(outn)
+ v(xcol.xsh.cs) v(xcol.xsh.bs) v(xcol.xsh.cr) v(xcol.xsh.br)
tran 0.5n 280n
let bus = v(busp) - v(busn)
let pga = v(pgap) - v(pgan)
let sha = v(outp) - v(outn)
let held = v(xcol.xsh.cs) - v(xcol.xsh.bs) - v(xcol.xsh.cr) + v(xcol.xsh.br)
meas tran bus_a find bus at=29n
meas tran held_a find held at=40n
meas tran pga_a find pga at=190n
meas tran sha_a find sha at=279n
set bus_a = "$&bus_a"
set held_a = "$&held_a"
set pga_a = "$&pga_a"
set sha_a = "$&sha_a"
alter @iinj[pwl] = [ 0 5u 35n 5u 36n 0 ]
tran 0.5n 280n
let bus = v(busp) - v(busn)
let pga = v(pgap) - v(pgan)
let sha = v(outp) - v(outn)
meas tran bus_b find bus at=29n
meas tran pga_b find pga at=190n
meas tran sha_b find sha at=279n
let bus_gain = abs((pga_b - $pga_a) / (bus_b - $bus_a))
let sha_gain = abs((sha_b - $sha_a) / (pga_b - $pga_a))
let offset_mv = (bus_b - $bus_a) * 1e3
set bus_gain = "$&bus_gain"
set sha_gain = "$&sha_gain"
echo "bus_offset_mv = $&offset_mv"
echo "bus_gain = $bus_gain"
echo "sha_gain = $sha_gain"

* measure the PGA gain: 10 mV more held on CHS than on CHR
alter @iinj[pwl] = [ 0 0 1 0 ]
let lifted = $vcol + 0.01
alter vkcs dc=$&lifted
tran 0.5n 280n
let pga = v(pgap) - v(pgan)
let held = v(xcol.xsh.cs) - v(xcol.xsh.bs) - v(xcol.xsh.cr) + v(xcol.xsh.br)
meas tran held_c find held at=40n
meas tran pga_c find pga at=190n
let pga_gain = abs((pga_c - $pga_a) / (held_c - $held_a))
let step_mv = (held_c - $held_a) * 1e3
set pga_gain = "$&pga_gain"
echo "held_step_mv = $&step_mv"
echo "pga_gain = $pga_gain"
alter rkbp resistance=10meg
alter rkbn resistance=10meg
alter rksn resistance=10meg
alter rksp resistance=10meg
save all

* hold P2: column transfers into the PGA, SHA tracks; plates and bus at their transfer levels
alter @vp1[pwl] = [ 0 0 1 0 ]
alter @vp1e[pwl] = [ 0 0 1 0 ]
alter @vp1b[pwl] = [ 0 $&vhi 1 $&vhi ]
alter @vp1eb[pwl] = [ 0 $&vhi 1 $&vhi ]
alter @vp2[pwl] = [ 0 $&vhi 1 $&vhi ]
alter @vp2e[pwl] = [ 0 $&vhi 1 $&vhi ]
alter @vp2b[pwl] = [ 0 0 1 0 ]
alter @vp2eb[pwl] = [ 0 0 1 0 ]
let lift = $vcol + $vcm
alter vkcs dc=$&lift
alter vkcr dc=$&lift
alter vkbs dc=$vcm
alter vkbr dc=$vcm
noise v(ssmp) vwit dec 10 1 10g
set noise_transfer = "$&onoise_total"
let uv = onoise_total * 1e6
echo "sha_sample_noise_uv = $&uv"
setplot previous
wrdata noise_transfer.txt onoise_spectrum

* refer each term through the gain from the pixel node
let at_pga = $follower_gain * $pga_gain
let at_bus = $follower_gain * $pga_gain / $bus_gain
let chain = $follower_gain * $pga_gain * $sha_gain
echo "chain_gain = $&chain"

* write the terms for meas.noise
* The column pair is one term: both samples see the follower's noise, and their difference
* cancels its low-frequency part. The gap is from the end of SHS to the end of SHR (RST 1.0 us,
* SHR 2.5 us).
set cds_gap = 3.5e-6
echo "name,kind,value,gain,spectrum" > noise.csv
echo "pixel_reset_signal,ktc,$cpd,1,-" >> noise.csv
echo "pixel_reset_reference,ktc,$cpd,1,-" >> noise.csv
echo "column_sample,cds,$cds_gap,$follower_gain,noise_shs.txt" >> noise.csv
echo "pga_reset,vrms,$noise_reset,$&at_bus,noise_reset.txt" >> noise.csv
echo "pga_transfer,vrms,$noise_transfer,$&at_pga,noise_transfer.txt" >> noise.csv
echo "sha_amplify,vrms,$noise_sha,$&chain,noise_sha.txt" >> noise.csv
rusage totalcputime
.endc
.end
