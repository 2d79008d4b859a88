* common-mode loop of the PGA through the CMFB, capacitors in hold
.include ip/ota_fc.spice
.include ip/gain_array.spice
.include ip/cmfb_sc.spice

* supplies, common mode and bias current
vdda vdda 0 {vdd}
vss vssa 0 0
vvcm vcm 0 1.3
ibias vdda ib 10u

* P2 of the PGA: refresh closed, share open
vph ph 0 0
vphb phb 0 {vdd}
vphr phr 0 {vdd}
vphrb phrb 0 0

* gain code, altered in .control: 0 for gain 0.5, 3 for gain 2
vcode code 0 0
ben1 en1 0 v = v(code) < 2.5 ? {vdd} : 0
ben1b en1b 0 v = v(code) < 2.5 ? 0 : {vdd}
ben2 en2 0 v = v(code) < 1.5 ? {vdd} : 0
ben2b en2b 0 v = v(code) < 1.5 ? 0 : {vdd}
ben6 en6 0 v = v(code) < 0.5 ? {vdd} : 0
ben6b en6b 0 v = v(code) < 0.5 ? 0 : {vdd}

* PGA around the drawn CMFB
xota busp busn poutp poutn pcmx pcmref ib vdda vssa ota_fc
xarray busp busn poutp poutn vcm en1 en1b en2 en2b en6 en6b vdda vssa gain_array
xcmfb poutp poutn pcmo pcmref vcm ph phb phr phrb vdda vssa cmfb_sc

* bus with hold capacitors and idle columns, SHA sampling capacitors on the outputs
cbusp busp 0 11p
cbusn busn 0 11p
cloadp poutp 0 2p
cloadn poutn 0 2p

* DC paths for the nodes that only capacitors hold, open above 1 kHz
rkbp busp poutn 1e9
rkbn busn poutp 1e9
bkcm kcm 0 v = v(pcmref) + (v(poutp) + v(poutn))/2 - v(vcm)
rkcm kcm pcmx 1e9

* Tian probe at the CMFB output
vpcm pcmo pcmx dc 0 ac 0
ipcm 0 pcmx dc 0 ac 0

.control
set wr_singlescale
op
let cm_error_mv = 1e3*((v(poutp) + v(poutn))/2 - v(vcm))
echo "dc_cm_error_mv = $&cm_error_mv"

foreach code 0 3
  alter vcode dc = $code

  * inject a voltage in series
  alter vpcm acmag = 1
  ac dec 20 1k 2g
  let tv = -v(pcmo)/v(pcmx)
  set voltage_plot = $curplot
  alter vpcm acmag = 0

  * inject a current in shunt
  alter ipcm acmag = 1
  ac dec 20 1k 2g
  let ti = -i(vpcm)/(i(vpcm) + 1)
  let tv = {$voltage_plot}.tv
  wrdata loop_cmfb_code{$code}.txt tv ti
  alter ipcm acmag = 0
end
.endc
.end
