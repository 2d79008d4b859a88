* DC gain of the OTA over its output swing
.include ip/ota_fc.spice

* supplies and bias current
vdda vdda 0 {vdd}
vss vssa 0 0
ibias vdda ib 10u

* Close the loop at DC only, through 1 GH and a differential offset of v(set), so the outputs sit
* at VCM +- v(set)/2 while the AC drive at 1 Hz meets no feedback.
vset set 0 0
eshp shp outn set 0 0.5
eshn shn outp set 0 -0.5
lfbp shp inp 1e9
lfbn shn inn 1e9

* ideal common-mode control around VCM = 1.3 V
bcm cmc 0 v = v(cmref) + 20*((v(outp) + v(outn))/2 - 1.3)

* differential AC drive through 1 F
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cinp acp inp 1
cinn acn inn 1

xota inp inn outp outn cmc cmref ib vdda vssa ota_fc

.control
set lowest = 1000
foreach vod -1.0 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1.0
  alter vset dc = $vod
  op
  let swing = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  echo "output $&swing V around $&common V"
  ac lin 1 1 1
  let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  echo "gain $&gain dB"
  if gain < $lowest
    set lowest = "$&gain"
  end
end
echo "gain_min_db = $lowest"
.endc
.end
