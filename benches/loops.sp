* loop gains of the PGA, the SHA and their CMFB, Tian's method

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

* supplies, references, bias
vdd vdda 0 {vdd}
vss vssa 0 0
vhi hi 0 {vdd}
vlo lo 0 0
iref vdda ibias_src {ibias}
rref ibias_src ibias 1k
vreft reft_src 0 {reft}
rreft reft_src reft 50
vrefb refb_src 0 {refb}
rrefb refb_src refb 50
xbias ibias vcm ib_pga ib_sha vbn_col vbc_col vdda vssa bias
* gate load of the 512 column sinks
xcgbn vbn_col vssa cparasitic c=15p
xcgbc vbc_col vssa cparasitic c=5p

* PGA in P2 at gain 0.5, built from its leaves so the loop can be broken at the OTA outputs
ven1 en1 0 {vdd}
ven1b en1b 0 0
ven2 en2 0 {vdd}
ven2b en2b 0 0
ven6 en6 0 {vdd}
ven6b en6b 0 0
xpota busp busn pop pon pcmx pcmref ib_pga vdda vssa ota_fc
* Tian probes: series voltage and shunt current at each break
vpdp pop poutp dc 0 ac 0
vpdn pon poutn dc 0 ac 0
ipdp 0 poutp dc 0 ac 0
ipdn 0 poutn dc 0 ac 0
xparray busp busn poutp poutn vcm en1 en1b en2 en2b en6 en6b vdda vssa gain_array
xpcmfb poutp poutn pcmo pcmref vcm lo hi hi lo vdda vssa cmfb_sc
vpcm pcmo pcmx dc 0 ac 0
ipcm 0 pcmx dc 0 ac 0
xprp busp lo poutn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xprpp busp hi poutn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xprn busn lo poutp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xprnp busn hi poutp vdda sg13_hv_pmos w=20u l=0.5u ng=2

* bus and hold capacitors of the selected column
xbus colp coln busp busn vssa bus_load
* idle columns, 2 pF a line, half at each end
xidp1 colp vssa cparasitic c=1p
xidp2 busp vssa cparasitic c=1p
xidn1 coln vssa cparasitic c=1p
xidn2 busn vssa cparasitic c=1p
xselp colp hi chsb vssa sg13_hv_nmos w=6u l=0.6u
xseln coln hi chrb vssa sg13_hv_nmos w=6u l=0.6u
xchs chsb chst cap_cmim w=51.58u l=51.58u
xchr chrb chrt cap_cmim w=51.58u l=51.58u
xshort chst lo chrt vdda sg13_hv_pmos w=40u l=0.5u

* SHA input while tracking; its OTA holds the summing nodes, taken here as VCM
xtsp poutp hi ssp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtspp poutp lo ssp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtfp poutp hi sfp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtfpp poutp lo sfp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtsn poutn hi ssn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtsnp poutn lo ssn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtfn poutn hi sfn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtfnp poutn lo sfn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcssp shold ssp cap_cmim w=25.77u l=25.77u
xcsfp shold sfp cap_cmim w=25.77u l=25.77u
xcssn shold ssn cap_cmim w=25.77u l=25.77u
xcsfn shold sfn cap_cmim w=25.77u l=25.77u
vshold shold vcm 0

* SHA in P1, likewise
xsota sump sumn sop son scmx scmref ib_sha vdda vssa ota_fc
vsdp sop soutp dc 0 ac 0
vsdn son soutn dc 0 ac 0
isdp 0 soutp dc 0 ac 0
isdn 0 soutn dc 0 ac 0
xscmfb soutp soutn scmo scmref vcm lo hi hi lo vdda vssa cmfb_sc
vscm scmo scmx dc 0 ac 0
iscm 0 scmx dc 0 ac 0
xcsp sumn asp cap_cmim w=25.77u l=25.77u
xcfp sumn afp cap_cmim w=25.77u l=25.77u
xcsn sump asn cap_cmim w=25.77u l=25.77u
xcfn sump afn cap_cmim w=25.77u l=25.77u
xrsp asp hi reft vssa sg13_hv_nmos w=20u l=0.6u ng=2
xrspp asp lo reft vdda sg13_hv_pmos w=20u l=0.5u ng=2
xrsn asn hi refb vssa sg13_hv_nmos w=20u l=0.6u ng=2
xrsnp asn lo refb vdda sg13_hv_pmos w=20u l=0.5u ng=2
xffp afp hi soutp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xffpp afp lo soutp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xffn afn hi soutn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xffnp afn lo soutn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xup sumn lo soutp vssa sg13_hv_nmos w=40u l=0.6u ng=2
xupp sumn hi soutp vdda sg13_hv_pmos w=40u l=0.5u ng=2
xun sump lo soutn vssa sg13_hv_nmos w=40u l=0.6u ng=2
xunp sump hi soutn vdda sg13_hv_pmos w=40u l=0.5u ng=2
xadc soutp soutn vcm hi lo lo vdda vssa adc_load

* DC paths for nodes held only by capacitors, open above 1 kHz
rdc1 poutp busn 1e9
rdc2 poutn busp 1e9
rdc3 soutp sumn 1e9
rdc4 soutn sump 1e9
rdc5 chst colbias 1e9
vcolbias colbias 0 2.9

* DC level of each cmc as its refreshed capacitors set it
bpset pset 0 v = v(pcmref) + (v(poutp) + v(poutn))/2 - v(vcm)
rdc6 pset pcmx 1e9
bsset sset 0 v = v(scmref) + (v(soutp) + v(soutn))/2 - v(vcm)
rdc7 sset scmx 1e9

.control
set wr_singlescale

* operating point
op
let pga_cm_err_mv = 1e3*((v(poutp) + v(poutn))/2 - v(vcm))
let sha_cm_err_mv = 1e3*((v(soutp) + v(soutn))/2 - v(vcm))
let vcm_v = v(vcm)
echo "dc_pga_cm_err_mv = $&pga_cm_err_mv"
echo "dc_sha_cm_err_mv = $&sha_cm_err_mv"
echo "vcm_v = $&vcm_v"
let supply_ma = -1e3*i(vdd)
echo "idd_ma = $&supply_ma"

* differential loops: voltage, then current injection
alter vpdp acmag = 1
alter vpdn acmag = 1
alter vpdn acphase = 180
alter vsdp acmag = 1
alter vsdn acmag = 1
alter vsdn acphase = 180
ac dec 20 1k 2g
let pga_tv = -(v(pop) - v(pon))/(v(poutp) - v(poutn))
let sha_tv = -(v(sop) - v(son))/(v(soutp) - v(soutn))
alter vpdp acmag = 0
alter vpdn acmag = 0
alter vsdp acmag = 0
alter vsdn acmag = 0
alter ipdp acmag = 1
alter ipdn acmag = 1
alter ipdn acphase = 180
alter isdp acmag = 1
alter isdn acmag = 1
alter isdn acphase = 180
ac dec 20 1k 2g
let pga_ti = -(i(vpdp) - i(vpdn))/(i(vpdp) - i(vpdn) + 2)
let sha_ti = -(i(vsdp) - i(vsdn))/(i(vsdp) - i(vsdn) + 2)
let pga_tv = ac1.pga_tv
let sha_tv = ac1.sha_tv
let tloop = (pga_tv*pga_ti - 1)/(pga_tv + pga_ti + 2)
wrdata loop_pga.txt tloop
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac unity_pga when tmag=1 fall=1
meas ac phase_pga find tph at=unity_pga
let tloop = (sha_tv*sha_ti - 1)/(sha_tv + sha_ti + 2)
wrdata loop_sha.txt tloop
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac unity_sha when tmag=1 fall=1
meas ac phase_sha find tph at=unity_sha
let pm_pga = 180 + phase_pga
let pm_sha = 180 + phase_sha
let unity_pga_mhz = unity_pga/1e6
let unity_sha_mhz = unity_sha/1e6
alter ipdp acmag = 0
alter ipdn acmag = 0
alter isdp acmag = 0
alter isdn acmag = 0

* common-mode loops, capacitors in hold
alter vpcm acmag = 1
alter vscm acmag = 1
ac dec 20 1k 2g
let pcm_tv = -v(pcmo)/v(pcmx)
let scm_tv = -v(scmo)/v(scmx)
alter vpcm acmag = 0
alter vscm acmag = 0
alter ipcm acmag = 1
alter iscm acmag = 1
ac dec 20 1k 2g
let pcm_ti = -i(vpcm)/(i(vpcm) + 1)
let scm_ti = -i(vscm)/(i(vscm) + 1)
let pcm_tv = ac3.pcm_tv
let scm_tv = ac3.scm_tv
let tloop = (pcm_tv*pcm_ti - 1)/(pcm_tv + pcm_ti + 2)
wrdata loop_cmfb_pga.txt tloop
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac unity_cmfb_pga when tmag=1 fall=1
meas ac phase_cmfb_pga find tph at=unity_cmfb_pga
let tloop = (scm_tv*scm_ti - 1)/(scm_tv + scm_ti + 2)
wrdata loop_cmfb_sha.txt tloop
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac unity_cmfb_sha when tmag=1 fall=1
meas ac phase_cmfb_sha find tph at=unity_cmfb_sha
let pm_cmfb_pga = 180 + phase_cmfb_pga
let pm_cmfb_sha = 180 + phase_cmfb_sha
let pm_cmfb = pm_cmfb_pga
if pm_cmfb_sha < pm_cmfb_pga
  let pm_cmfb = pm_cmfb_sha
end
let unity_cmfb_pga_mhz = unity_cmfb_pga/1e6
let unity_cmfb_sha_mhz = unity_cmfb_sha/1e6
rusage all
.endc
.end
