* full-scale step at gain 2 through the PGA and the SHA
.include ip/pga_cds.spice
.include ip/sha.spice
.option method=gear reltol=1e-4

* ADC front end, 200 Ohm and 2 pF a side, reset to VCM while converting
.subckt adc_load inp inn vcm trk trk_b rst vdda vssa
r1p inp ap 200
xsp ap trk cp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xspp ap trk_b cp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcp cp vssa cap_cmim w=36.46u l=36.46u
xrp cp rst vcm vssa sg13_hv_nmos w=4u l=0.6u
r1n inn an 200
xsn an trk cn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xsnp an trk_b cn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcn cn vssa cap_cmim w=36.46u l=36.46u
xrn cn rst vcm vssa sg13_hv_nmos w=4u l=0.6u
.ends adc_load

* timing: init, held P2 and P1 of 1 us, then the product's P2 (150 ns) and P1 (75 ns)
.param tick=12.5n edge=1n early=1n tinit=300n thold=1u tp2=150n tp1=75n
.param ts2h={tinit+tick} te2h={ts2h+thold}
.param ts1h={te2h+tick} te1h={ts1h+thold}
.param ts2p={te1h+tick} te2p={ts2p+tp2}
.param ts1p={te2p+tick} te1p={ts1p+tp1}
.param tstop={te1p+5n}
.param tshs={tinit-100n} tshr={ts1h+100n} tshe={te1h-100n}
.param hi={vdd}

* pixel levels on the hold capacitors, full scale at gain 2
.param vrst_col=1.6 vsig_col=1.1

* supplies, references, bias
vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias_src {ibias}
rref ibias_src ibias 1k
vreft reft_src 0 {reft}
rreft reft_src reft 50
vrefb refb_src 0 {refb}
rrefb refb_src refb 50
xbias ibias vcm ib_pga ib_sha vbn_col vbc_col vdda vssa bias

* drive the phase lines through 100 Ohm, early edges 1 ns ahead
vp1 p1s 0 pwl(0 {hi} {ts2h-tick} {hi} {ts2h-tick+edge} 0 {ts1h} 0 {ts1h+edge} {hi} {te1h} {hi} {te1h+edge} 0
+ {ts1p} 0 {ts1p+edge} {hi} {te1p} {hi} {te1p+edge} 0)
vp1b p1bs 0 pwl(0 0 {ts2h-tick} 0 {ts2h-tick+edge} {hi} {ts1h} {hi} {ts1h+edge} 0 {te1h} 0 {te1h+edge} {hi}
+ {ts1p} {hi} {ts1p+edge} 0 {te1p} 0 {te1p+edge} {hi})
vp1e p1es 0 pwl(0 {hi} {ts2h-tick-early} {hi} {ts2h-tick-early+edge} 0 {ts1h-early} 0 {ts1h-early+edge} {hi}
+ {te1h-early} {hi} {te1h-early+edge} 0 {ts1p-early} 0 {ts1p-early+edge} {hi} {te1p-early} {hi} {te1p-early+edge} 0)
vp1eb p1ebs 0 pwl(0 0 {ts2h-tick-early} 0 {ts2h-tick-early+edge} {hi} {ts1h-early} {hi} {ts1h-early+edge} 0
+ {te1h-early} 0 {te1h-early+edge} {hi} {ts1p-early} {hi} {ts1p-early+edge} 0 {te1p-early} 0 {te1p-early+edge} {hi})
vp2 p2s 0 pwl(0 0 {ts2h} 0 {ts2h+edge} {hi} {te2h} {hi} {te2h+edge} 0 {ts2p} 0 {ts2p+edge} {hi} {te2p} {hi}
+ {te2p+edge} 0)
vp2b p2bs 0 pwl(0 {hi} {ts2h} {hi} {ts2h+edge} 0 {te2h} 0 {te2h+edge} {hi} {ts2p} {hi} {ts2p+edge} 0 {te2p} 0
+ {te2p+edge} {hi})
vp2e p2es 0 pwl(0 0 {ts2h-early} 0 {ts2h-early+edge} {hi} {te2h-early} {hi} {te2h-early+edge} 0 {ts2p-early} 0
+ {ts2p-early+edge} {hi} {te2p-early} {hi} {te2p-early+edge} 0)
vp2eb p2ebs 0 pwl(0 {hi} {ts2h-early} {hi} {ts2h-early+edge} 0 {te2h-early} 0 {te2h-early+edge} {hi}
+ {ts2p-early} {hi} {ts2p-early+edge} 0 {te2p-early} 0 {te2p-early+edge} {hi})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100

* let the SHA track during the init, then share the PGA's lines
vs1 s1s 0 pwl(0 0 {ts1h} 0 {ts1h+edge} {hi} {te1h} {hi} {te1h+edge} 0 {ts1p} 0 {ts1p+edge} {hi} {te1p} {hi}
+ {te1p+edge} 0)
vs1b s1bs 0 pwl(0 {hi} {ts1h} {hi} {ts1h+edge} 0 {te1h} 0 {te1h+edge} {hi} {ts1p} {hi} {ts1p+edge} 0 {te1p} 0
+ {te1p+edge} {hi})
vs2 s2s 0 pwl(0 {hi} {te2h} {hi} {te2h+edge} 0 {ts2p} 0 {ts2p+edge} {hi} {te2p} {hi} {te2p+edge} 0)
vs2b s2bs 0 pwl(0 0 {te2h} 0 {te2h+edge} {hi} {ts2p} {hi} {ts2p+edge} 0 {te2p} 0 {te2p+edge} {hi})
vs2e s2es 0 pwl(0 {hi} {te2h-early} {hi} {te2h-early+edge} 0 {ts2p-early} 0 {ts2p-early+edge} {hi}
+ {te2p-early} {hi} {te2p-early+edge} 0)
vs2eb s2ebs 0 pwl(0 0 {te2h-early} 0 {te2h-early+edge} {hi} {ts2p-early} {hi} {ts2p-early+edge} 0
+ {te2p-early} 0 {te2p-early+edge} {hi})
rs1 s1s s1 100
rs1b s1bs s1b 100
rs2 s2s s2 100
rs2b s2bs s2b 100
rs2e s2es s2e 100
rs2eb s2ebs s2eb 100

* gain 2: the fixed 3 Cu alone
ven en 0 0
venb enb 0 {vdd}

* sample the hold capacitors against VSSA, again during the held P1, and read them through the bus
vshs shs_s 0 pwl(0 {hi} {tshs} {hi} {tshs+edge} 0 {tshr} 0 {tshr+edge} {hi} {tshe} {hi} {tshe+edge} 0)
rshs shs_s shs 100
vsig sig_s 0 {vsig_col}
rsig sig_s sig 100
vrstc rst_s 0 {vrst_col}
rrstc rst_s rst 100
xsmps chst shs sig vssa sg13_hv_nmos w=4u l=0.6u
xsmpr chrt shs rst vssa sg13_hv_nmos w=4u l=0.6u
xsmpsb chsb shs vssa vssa sg13_hv_nmos w=4u l=0.6u
xsmprb chrb shs vssa vssa sg13_hv_nmos w=4u l=0.6u
xchs chsb chst cap_cmim w=51.58u l=51.58u
xchr chrb chrt cap_cmim w=51.58u l=51.58u
xselp colp p2 chsb vssa sg13_hv_nmos w=6u l=0.6u
xseln coln p2 chrb vssa sg13_hv_nmos w=6u l=0.6u
xshort chst p2b chrt vdda sg13_hv_pmos w=40u l=0.5u
xshortn chst p2 chrt vssa sg13_hv_nmos w=4u l=0.6u
xbus colp coln busp busn vssa bus_load
* idle columns, 2 pF a line, half at each end
xidp1 colp vssa cparasitic c=1p
xidp2 busp vssa cparasitic c=1p
xidn1 coln vssa cparasitic c=1p
xidn2 busn vssa cparasitic c=1p

* PGA, SHA and the ADC
xpga busp busn pgap pgan vcm ib_pga p1 p1b p1e p1eb p2 p2b p2e p2eb en enb en enb en enb vdda vssa pga_cds
xsha pgap pgan outp outn vcm reft refb ib_sha s1 s1b p1e p1eb s2 s2b s2e s2eb vdda vssa sha
xadc outp outn vcm s1 s1b s2 vdda vssa adc_load

* DC level of each cmc for the operating point; 1 GOhm is open during the run
bpset pset 0 v = v(xpga.cmref) + (v(pgap) + v(pgan))/2 - v(vcm)
rpset pset xpga.cmc 1e9
bsset sset 0 v = v(xsha.cmref) + (v(outp) + v(outn))/2 - v(vcm)
rsset sset xsha.cmc 1e9

.csparam ts2h={ts2h} te2h={te2h} ts1h={ts1h} te1h={te1h} ts2p={ts2p} te2p={te2p} ts1p={ts1p} te1p={te1p}
.csparam early={early} tstop={tstop} swing={vrst_col-vsig_col}

* settle_ns, from the post script, is the later of two times: the PGA within 0.5 mV (1 mV at OUT)
* from the held P2 start, and the SHA within 1 mV from the held P1 start. edge_error_mv compares the ADC sample taken at the
* product's own P1 edge with the held one.
.control
set wr_singlescale
save pgap pgan outp outn xadc.cp xadc.cn vcm
tran 0.5n $&tstop

* PGA settling from the held P2 start, 0.5 mV at the PGA is 1 mV at OUT
let pga = v(pgap) - v(pgan)
let sha = v(outp) - v(outn)
let adc = v(xadc.cp) - v(xadc.cn)
let pga_cm = (v(pgap) + v(pgan))/2 - v(vcm)
let sha_cm = (v(outp) + v(outn))/2 - v(vcm)
let t_pga = te2h - early - 0.5e-9
meas tran pga_final find pga at=$&t_pga
let pga_err = abs(pga - pga_final)
meas tran pga_in when pga_err=0.5e-3 cross=last from=$&ts2h to=$&t_pga
let settle_pga_ns = (pga_in - ts2h)*1e9

* SHA settling from the held P1 start
let t_sha = te1h - 0.5e-9
meas tran sha_final find sha at=$&t_sha
let sha_err = abs(sha - sha_final)
meas tran sha_in when sha_err=1e-3 cross=last from=$&ts1h to=$&t_sha
let settle_sha_ns = (sha_in - ts1h)*1e9
let settle_ns = settle_pga_ns
if settle_sha_ns > settle_ns
  let settle_ns = settle_sha_ns
end

* errors at the product's own edges, against the held run
let t_adc_held = te1h + 3e-9
let t_adc_edge = te1p + 3e-9
let t_pga_edge = te2p - early - 0.5e-9
meas tran adc_held find adc at=$&t_adc_held
meas tran adc_edge find adc at=$&t_adc_edge
meas tran pga_edge find pga at=$&t_pga_edge
meas tran pga_cm_end find pga_cm at=$&t_pga
meas tran sha_cm_end find sha_cm at=$&t_sha
let edge_error_mv = (adc_edge - adc_held)*1e3
let pga_edge_error_mv = (pga_edge - pga_final)*1e3
let pga_gain = pga_final/swing
let pga_cm_mv = pga_cm_end*1e3
let sha_cm_mv = sha_cm_end*1e3

echo "edge_error_mv = $&edge_error_mv"
echo "pga_edge_error_mv = $&pga_edge_error_mv"
echo "pga_final_v = $&pga_final"
echo "sha_final_v = $&sha_final"
echo "adc_held_v = $&adc_held"
echo "pga_gain = $&pga_gain"
echo "pga_cm_mv = $&pga_cm_mv"
echo "sha_cm_mv = $&sha_cm_mv"
* write both differential outputs and their windows for the post script
wrdata settle_out.txt sha
wrdata settle_pga.txt pga
echo "name file start stop tolerance" > windows.csv
echo "pga settle_pga.txt $&ts2h $&t_pga 0.5e-3" >> windows.csv
echo "sha settle_out.txt $&ts1h $&t_sha 1e-3" >> windows.csv
rusage all
.endc
.end
