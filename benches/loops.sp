* loop gains of the PGA, the SHA and their CMFB, Tian's method
.include benches/adc_frontend.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, references and bias current through their source impedance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vss vssa 0 0
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
vrst vrst_s vssa {vrst}
rrst vrst_s vrst 10
vreft reft_s 0 {reft}
rreft reft_s reft 50
vrefb refb_s 0 {refb}
rrefb refb_s refb 50
ibias ibias_s ibias {ibias}
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg
xbias ibias vrst vcm vae ib_pga ib_sha vbn_col vbc_col vdda vssa bias
* gate load of the 512 column sinks
xcgbn vbn_col vssa cparasitic c=15p
xcgbc vbc_col vssa cparasitic c=5p

* Configuration of each run, altered in the control section: phase is 1 in P2 and 0 in P1, select
* is 1 while the slice's column is on the bus, code is the gain code (0 for gain 0.5 to 3 for gain 2).
vphase phase 0 1
vselect select 0 1
vcode code 0 0

* phase lines through 100 Ohm; the early edges are the same lines when held
bp1 p1_s 0 v = {vdd}*(1 - v(phase))
bp1b p1b_s 0 v = {vdd}*v(phase)
bp2 p2_s 0 v = {vdd}*v(phase)
bp2b p2b_s 0 v = {vdd}*(1 - v(phase))
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100

* gain code: CF = 3 Cu plus 1 Cu below code 3, 2 Cu below code 2 and 6 Cu at code 0
ben1 en1_s 0 v = v(code) < 2.5 ? {vdd} : 0
ben1b en1b_s 0 v = v(code) < 2.5 ? 0 : {vdd}
ben2 en2_s 0 v = v(code) < 1.5 ? {vdd} : 0
ben2b en2b_s 0 v = v(code) < 1.5 ? 0 : {vdd}
ben6 en6_s 0 v = v(code) < 0.5 ? {vdd} : 0
ben6b en6b_s 0 v = v(code) < 0.5 ? 0 : {vdd}
ren1 en1_s en1 100
ren1b en1b_s en1b 100
ren2 en2_s en2 100
ren2b en2b_s en2b 100
ren6 en6_s en6 100
ren6b en6b_s en6b 100

* column pointer: the slice's stage follows select, the idle columns' stages are cleared
* A held clock leaves the flip-flop's state to the operating point, so its slave latch is pulled
* to the wanted level through 1 kOhm.
bset set_s 0 v = {vddd}*v(select)
rset xcol.xff.net5 set_s 1k
vclk clk 0 0
vhold clrn 0 {vddd}
vclear clear 0 0
vlow low 0 0
vcol col_s 0 1.6
rcol col_s col 1k

* column at the far end of the bus with the 511 idle columns, dump lines off
xcol col busp_c busn_c low low low p2 clk clrn vddd selo vddd vdda vssa column_sh
xidle col busp_c busn_c low low low p2 clk clear low selr vddd vdda vssa column_sh copies=511
xbus busp_c busn_c busp busn vssa bus_load

* PGA from its leaves, as ip/pga_cds.spice, so the loops break at the OTA outputs
xpota busp busn pop pon pcmx pcmref ib_pga vdda vssa ota_fc
xparray busp busn poutp poutn vcm en1 en1b en2 en2b en6 en6b vdda vssa gain_array
xpcmfb poutp poutn pcmo pcmref vcm p1 p1b p2 p2b vdda vssa cmfb_sc
xprp busp p1 poutn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xprpp busp p1b poutn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xprn busn p1 poutp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xprnp busn p1b poutp vdda sg13_hv_pmos w=20u l=0.5u ng=2

* Tian probes at the PGA's breaks: series voltage and shunt current, the n side in antiphase
vpdp pop poutp dc 0 ac 0
vpdn pon poutn dc 0 ac 0 180
ipdp 0 poutp dc 0 ac 0
ipdn 0 poutn dc 0 ac 0 180
vpcm pcmo pcmx dc 0 ac 0
ipcm 0 pcmx dc 0 ac 0

* SHA from its leaves, as ip/sha.spice
xsota sump sumn sop son scmx scmref ib_sha vdda vssa ota_fc
xscmfb soutp soutn scmo scmref vcm p2 p2b p1 p1b vdda vssa cmfb_sc
xcsp sumn sp cap_cmim w=25.77u l=25.77u
xcfp sumn fp cap_cmim w=25.77u l=25.77u
xcsn sump sn cap_cmim w=25.77u l=25.77u
xcfn sump fn cap_cmim w=25.77u l=25.77u
xtsp sp p2 poutp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtspp sp p2b poutp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtfp fp p2 poutp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtfpp fp p2b poutp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtsn sn p2 poutn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtsnp sn p2b poutn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtfn fn p2 poutn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtfnp fn p2b poutn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xup sumn p2 soutp vssa sg13_hv_nmos w=40u l=0.6u ng=2
xupp sumn p2b soutp vdda sg13_hv_pmos w=40u l=0.5u ng=2
xun sump p2 soutn vssa sg13_hv_nmos w=40u l=0.6u ng=2
xunp sump p2b soutn vdda sg13_hv_pmos w=40u l=0.5u ng=2
xrsp sp p1 reft vssa sg13_hv_nmos w=20u l=0.6u ng=2
xrspp sp p1b reft vdda sg13_hv_pmos w=20u l=0.5u ng=2
xrsn sn p1 refb vssa sg13_hv_nmos w=20u l=0.6u ng=2
xrsnp sn p1b refb vdda sg13_hv_pmos w=20u l=0.5u ng=2
xffp fp p1 soutp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xffpp fp p1b soutp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xffn fn p1 soutn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xffnp fn p1b soutn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xctp ctp vssa cap_cmim w=63.2u l=63.2u
xctn ctn vssa cap_cmim w=63.2u l=63.2u
xtcp soutp p2 ctp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtcpp soutp p2b ctp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtcn soutn p2 ctn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtcnp soutn p2b ctn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xpcp ctp p1 vcm vssa sg13_hv_nmos w=2u l=0.6u
xpcn ctn p1 vcm vssa sg13_hv_nmos w=2u l=0.6u

* Tian probes at the SHA's breaks
vsdp sop soutp dc 0 ac 0
vsdn son soutn dc 0 ac 0 180
isdp 0 soutp dc 0 ac 0
isdn 0 soutn dc 0 ac 0 180
vscm scmo scmx dc 0 ac 0
iscm 0 scmx dc 0 ac 0

* ADC front end, tracking in P1
xadc soutp soutn smp_p smp_n p1 p1b vdda vssa adc_frontend

* DC paths for the nodes that only capacitors hold, open above 1 kHz
rkbp busp poutn 1e9
rkbn busn poutp 1e9
rksp sump soutn 1e9
rksn sumn soutp 1e9
rkap smp_p soutp 1e9
rkan smp_n soutn 1e9
vkcs kcs 0 2.9
rkcs xcol.cs kcs 1e9
rkcr xcol.cr kcs 1e9
rkbs xcol.bs vcm 1e9
rkbr xcol.br vcm 1e9
rkrcs xidle.cs col 1e9
rkrcr xidle.cr col 1e9
rkrbs xidle.bs vssa 1e9
rkrbr xidle.br vssa 1e9

* DC level of each cmc as its refreshed capacitors set it
bkpga kpga 0 v = v(pcmref) + (v(poutp) + v(poutn))/2 - v(vcm)
rkpga kpga pcmx 1e9
bksha ksha 0 v = v(scmref) + (v(soutp) + v(soutn))/2 - v(vcm)
rksha ksha scmx 1e9

* Skip the direct Newton attempt at the operating point, which fails here before gmin stepping
* finds it. Every AC run repeats the operating point, and those set the bench's CPU time.
.option noopiter

.control
set wr_singlescale

* operating point in P2 with the column on the bus
op
let pga_cm_err_mv = 1e3*((v(poutp) + v(poutn))/2 - v(vcm))
let sha_cm_err_mv = 1e3*((v(soutp) + v(soutn))/2 - v(vcm))
let vcm_v = v(vcm)
let vdda_v = v(vdda)
let supply_ma = -1e3*i(vdda)
let transfer_v = v(xcol.xfer_bus)
echo "dc_pga_cm_err_mv = $&pga_cm_err_mv"
echo "dc_sha_cm_err_mv = $&sha_cm_err_mv"
echo "vcm_v = $&vcm_v"
echo "vdda_v = $&vdda_v"
echo "idd_ma = $&supply_ma"
echo "column_switch_v = $&transfer_v"

* Each column of these lists is one run: phase (1 for P2), select, gain code, and the loop that each
* probe measures in it, with its flag. Every loop has a run of its own, except the PGA's reset and
* the SHA's amplifying loop: in P1 the stages are apart and the PGA is symmetric, so neither probe
* reaches the other loop (each margin matched its own run to 1e-4 deg at tt). A differential and a
* common-mode probe of one stage never share a run, because the open common-mode loop turns the
* smallest asymmetry into a large differential error.
set phases = ( 1 1 1 1 1 1 1 0 0 )
set selects = ( 1 0 1 1 1 1 1 0 0 )
set codes = ( 0 0 0 0 1 2 3 0 0 )
set pga_loops = ( pga_column pga_idle - - - - - pga_reset - )
set pga_flags = ( 1 1 0 0 0 0 0 1 0 )
set sha_loops = ( - - sha_track - - - - sha_amplify - )
set sha_flags = ( 0 0 1 0 0 0 0 1 0 )
set pga_cm_loops = ( - - - cmfb_pga_gain05 cmfb_pga_gain1 cmfb_pga_gain15 cmfb_pga_gain2 - - )
set pga_cm_flags = ( 0 0 0 1 1 1 1 0 0 )
set sha_cm_loops = ( - - - - - - - - cmfb_sha )
set sha_cm_flags = ( 0 0 0 0 0 0 0 0 1 )

setplot const
let run = 0
foreach phase $phases
  let const.run = const.run + 1
  let n = const.run
  alter vphase dc = $phase
  alter vselect dc = $selects[$&n]
  alter vcode dc = $codes[$&n]
  set pga_on = $pga_flags[$&n]
  set sha_on = $sha_flags[$&n]
  set pga_cm_on = $pga_cm_flags[$&n]
  set sha_cm_on = $sha_cm_flags[$&n]
  echo "loops: phase $phase, select $selects[$&n], code $codes[$&n]"

  * inject voltages in series
  alter vpdp acmag = $pga_on
  alter vpdn acmag = $pga_on
  alter vsdp acmag = $sha_on
  alter vsdn acmag = $sha_on
  alter vpcm acmag = $pga_cm_on
  alter vscm acmag = $sha_cm_on
  ac dec 20 1k 2g
  set voltage_plot = $curplot
  if $pga_on = 1
    let tv_pga = -(v(pop) - v(pon))/(v(poutp) - v(poutn))
  end
  if $sha_on = 1
    let tv_sha = -(v(sop) - v(son))/(v(soutp) - v(soutn))
  end
  if $pga_cm_on = 1
    let tv_pga_cm = -v(pcmo)/v(pcmx)
  end
  if $sha_cm_on = 1
    let tv_sha_cm = -v(scmo)/v(scmx)
  end
  alter vpdp acmag = 0
  alter vpdn acmag = 0
  alter vsdp acmag = 0
  alter vsdn acmag = 0
  alter vpcm acmag = 0
  alter vscm acmag = 0

  * inject currents in shunt
  alter ipdp acmag = $pga_on
  alter ipdn acmag = $pga_on
  alter isdp acmag = $sha_on
  alter isdn acmag = $sha_on
  alter ipcm acmag = $pga_cm_on
  alter iscm acmag = $sha_cm_on
  ac dec 20 1k 2g
  if $pga_on = 1
    let tv = {$voltage_plot}.tv_pga
    let ti = -(i(vpdp) - i(vpdn))/(i(vpdp) - i(vpdn) + 2)
    wrdata loop_{$pga_loops[$&n]}.txt tv ti
  end
  if $sha_on = 1
    let tv = {$voltage_plot}.tv_sha
    let ti = -(i(vsdp) - i(vsdn))/(i(vsdp) - i(vsdn) + 2)
    wrdata loop_{$sha_loops[$&n]}.txt tv ti
  end
  if $pga_cm_on = 1
    let tv = {$voltage_plot}.tv_pga_cm
    let ti = -i(vpcm)/(i(vpcm) + 1)
    wrdata loop_{$pga_cm_loops[$&n]}.txt tv ti
  end
  if $sha_cm_on = 1
    let tv = {$voltage_plot}.tv_sha_cm
    let ti = -i(vscm)/(i(vscm) + 1)
    wrdata loop_{$sha_cm_loops[$&n]}.txt tv ti
  end
  alter ipdp acmag = 0
  alter ipdn acmag = 0
  alter isdp acmag = 0
  alter isdn acmag = 0
  alter ipcm acmag = 0
  alter iscm acmag = 0
end
rusage all
.endc
.end
