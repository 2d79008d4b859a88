overexposed reads through the whole slice, photocurrent held through the dump
.include ip/column.spice
.include ip/drivers.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include ip/readout_slice.spice
.include benches/photodiode.spice
.include benches/adc_frontend.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing
* One row of the sensor's line: the dump of row 0 on the sequencer's ticks (SHS 2 to 202, RST 203
* to 283, SHR 284 to 484), then four columns read in five pixel periods, gain code 3. The run
* stops after the ADC has sampled the last column, in P1 of period 4. The lines come from bench
* sources through kit buffers into the slice's own drivers, as the sequencer drives them.
.param tick=12.5n edge=100p tramp=200n hi={vddd}
.param tdump=1.5u tline={tdump+485*tick}
.param tshs={tdump+2*tick} teshs={tdump+202*tick} trst={tdump+203*tick} terst={tdump+283*tick}
.param tshr={tdump+284*tick} teshr={tdump+484*tick}
.param tp0={tline} tp1={tline+20*tick} tp2={tline+40*tick} tp3={tline+60*tick} tp4={tline+80*tick}
.param tstop={tp4+6*tick+10n}

* photocurrents of the four columns, held from t = 0 to the end: column 0 at the datasheet's direct
* beam with the other 508 columns under it, and 1, 3 and 50 uA
.param responsivity={8100e-12*1.54e3}
.param i0=5u i1=1u i2=3u i3=50u

* supplies, references and bias through their source impedance, up together over 200 ns, so VRST
* and the references stay below VDDA
vdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 {tramp} {vddd})
rddd vddd_s vddd 1
vrst vrst_s 0 pwl(0 0 {tramp} {vrst})
rrst vrst_s vrst 10
vreft reft_s 0 pwl(0 0 {tramp} {reft})
rreft reft_s reft 50
vrefb refb_s 0 pwl(0 0 {tramp} {refb})
rrefb refb_s refb 50
ibias ibias_s ibias pwl(0 0 {tramp} {ibias})
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg

* sequencer lines at 1.2 V, 100 ps edges through kit buffers
* No reset is held before the dump, so every pixel starts at its clamp, as a frame under the beam
* leaves it. P1 follows VDDD up and stays high through the dump, so the PGA powers up in its reset.
vrow a_row0 0 pwl(0 0 {tdump+tick} 0 {tdump+tick+edge} {hi})
vcbias a_cbias 0 pwl(0 0 {tdump+tick} 0 {tdump+tick+edge} {hi} {tline} {hi} {tline+edge} 0)
vshs a_shs 0 pwl(0 0 {tshs} 0 {tshs+edge} {hi} {teshs} {hi} {teshs+edge} 0)
vrst0 a_rst0 0 pwl(0 0 {trst} 0 {trst+edge} {hi} {terst} {hi} {terst+edge} 0)
vshr a_shr 0 pwl(0 0 {tshr} 0 {tshr+edge} {hi} {teshr} {hi} {teshr+edge} 0)
vshb a_shb 0 pwl(0 0 {tshs} 0 {tshs+edge} {hi} {teshs} {hi} {teshs+edge} 0
+ {tshr} 0 {tshr+edge} {hi} {teshr} {hi} {teshr+edge} 0)
vclr a_col_clr 0 pwl(0 0 {tdump} 0 {tdump+edge} {hi} {tdump+2*tick} {hi} {tdump+2*tick+edge} 0)
vsel a_sel_in 0 pwl(0 0 {tp0} 0 {tp0+edge} {hi} {tp0+4*tick} {hi} {tp0+4*tick+edge} 0)
vp1 a_p1 0 pwl(0 0 {tramp} {hi} {tp0+6*tick} {hi} {tp0+6*tick+edge} 0
+ {tp1} 0 {tp1+edge} {hi} {tp1+6*tick} {hi} {tp1+6*tick+edge} 0
+ {tp2} 0 {tp2+edge} {hi} {tp2+6*tick} {hi} {tp2+6*tick+edge} 0
+ {tp3} 0 {tp3+edge} {hi} {tp3+6*tick} {hi} {tp3+6*tick+edge} 0
+ {tp4} 0 {tp4+edge} {hi} {tp4+6*tick} {hi} {tp4+6*tick+edge} 0)
vp2 a_p2 0 pwl(0 0 {tp0+7*tick} 0 {tp0+7*tick+edge} {hi} {tp0+19*tick} {hi} {tp0+19*tick+edge} 0
+ {tp1+7*tick} 0 {tp1+7*tick+edge} {hi} {tp1+19*tick} {hi} {tp1+19*tick+edge} 0
+ {tp2+7*tick} 0 {tp2+7*tick+edge} {hi} {tp2+19*tick} {hi} {tp2+19*tick+edge} 0
+ {tp3+7*tick} 0 {tp3+7*tick+edge} {hi} {tp3+19*tick} {hi} {tp3+19*tick+edge} 0)
vclk a_col_clk 0 pwl(0 0 {tp0+tick} 0 {tp0+tick+edge} {hi} {tp0+3*tick} {hi} {tp0+3*tick+edge} 0
+ {tp1+tick} 0 {tp1+tick+edge} {hi} {tp1+3*tick} {hi} {tp1+3*tick+edge} 0
+ {tp2+tick} 0 {tp2+tick+edge} {hi} {tp2+3*tick} {hi} {tp2+3*tick+edge} 0
+ {tp3+tick} 0 {tp3+tick+edge} {hi} {tp3+3*tick} {hi} {tp3+3*tick+edge} 0
+ {tp4+tick} 0 {tp4+tick+edge} {hi} {tp4+3*tick} {hi} {tp4+3*tick+edge} 0)
vgain a_gain 0 pwl(0 0 {tramp} {hi})
vlo lo 0 0
xbuf_row row0 a_row0 vddd 0 sg13g2_buf_2
xbuf_cbias cbias a_cbias vddd 0 sg13g2_buf_2
xbuf_shs shs a_shs vddd 0 sg13g2_buf_2
xbuf_rst rst0 a_rst0 vddd 0 sg13g2_buf_2
xbuf_shr shr a_shr vddd 0 sg13g2_buf_2
xbuf_shb shb a_shb vddd 0 sg13g2_buf_2
xbuf_clr col_clr a_col_clr vddd 0 sg13g2_buf_2
xbuf_sel sel_in a_sel_in vddd 0 sg13g2_buf_2
xbuf_p1 p1 a_p1 vddd 0 sg13g2_buf_2
xbuf_p2 p2 a_p2 vddd 0 sg13g2_buf_2
xbuf_clk col_clk a_col_clk vddd 0 sg13g2_buf_2
xbuf_gain gain a_gain vddd 0 sg13g2_buf_2

* photodiodes: each column under one light in all four rows
vlight0 light0 0 {i0/responsivity}
vlight1 light1 0 {i1/responsivity}
vlight2 light2 0 {i2/responsivity}
vlight3 light3 0 {i3/responsivity}
xpd0 pd0 light0 0 photodiode
xpd1 pd1 light0 0 photodiode
xpd2 pd2 light0 0 photodiode
xpd3 pd3 light0 0 photodiode
xpd4 pd4 light1 0 photodiode
xpd5 pd5 light1 0 photodiode
xpd6 pd6 light1 0 photodiode
xpd7 pd7 light1 0 photodiode
xpd8 pd8 light2 0 photodiode
xpd9 pd9 light2 0 photodiode
xpd10 pd10 light2 0 photodiode
xpd11 pd11 light2 0 photodiode
xpd12 pd12 light3 0 photodiode
xpd13 pd13 light3 0 photodiode
xpd14 pd14 light3 0 photodiode
xpd15 pd15 light3 0 photodiode

* slice with column 0
xslice vdda 0 vddd vrst ibias reft refb pd3 pd2 pd1 pd0 outp outn
+ lo lo lo rst0 lo lo lo row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gain gain
+ rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n busp busn vbn vbc vcm vae sel_1 readout_slice

* columns 1 to 3 on the pointer chain, each its own instance
xcol1 pd7 pd6 pd5 pd4 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n sel_1 sel_2 busp busn vbn vbc vrst vcm vae vddd vdda 0 column
xcol2 pd11 pd10 pd9 pd8 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n sel_2 sel_3 busp busn vbn vbc vrst vcm vae vddd vdda 0 column
xcol3 pd15 pd14 pd13 pd12 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n sel_3 sel_4 busp busn vbn vbc vrst vcm vae vddd vdda 0 column

* the other 508 columns: one replica under column 0's light, never selected
xpdr0 pdr0 light0 0 photodiode copies=508
xpdr1 pdr1 light0 0 photodiode copies=508
xpdr2 pdr2 light0 0 photodiode copies=508
xpdr3 pdr3 light0 0 photodiode copies=508
xrep pdr3 pdr2 pdr1 pdr0 rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0
+ shs_hv shr_hv shb_hv cbias_hv p2_col col_clk_far col_clr_n 0 sel_r busp busn vbn vbc vrst vcm vae vddd vdda 0 column copies=508

* ADC front end, tracking in P1, shifted to 3.3 V at the bench
etrk trk 0 p1 0 {vdd/vddd}
etrkb trkb vdda p1 0 {-vdd/vddd}
xadc outp outn smp_p smp_n trk trkb vdda 0 adc_frontend

* common-mode preset: the sense nodes are held where the refresh leaves them until five ticks
* before the end of the dump (benches/slice_cm_preset.inc)
.param cm_release={tdump+480*tick} cm_released={tdump+480*tick+20n}
.include benches/slice_cm_preset.inc

* sampling instants: the ADC holds column k from the fall of P1 in period k + 1
.csparam tstop={tstop} tsig={teshs} tref={teshr}
.csparam ts0={tp1+6*tick+3n} ts1={tp2+6*tick+3n} ts2={tp3+6*tick+3n} ts3={tp4+6*tick+3n}
.csparam span={reft-refb}

* The ramp's relative tolerance of 1e-3. With the ramp's 1 fF on every node (cshunt) as well, the run
* stopped at ss_cold with "timestep too small" in the P1 after the first overloaded transfer.
.option reltol=1e-3

.control
save v(smp_p) v(smp_n) v(xslice.xcol0.col) v(xcol1.col) v(xcol2.col) v(xcol3.col)
tran 10n $&tstop 0 50n uic

* column levels at the end of each sample
let k = 0
foreach column xslice.xcol0.col xcol1.col xcol2.col xcol3.col
  meas tran col_signal find v($column) at=$&tsig
  meas tran col_reference find v($column) at=$&tref
  let swing = col_reference - col_signal
  echo "column_swing_$&k = $&swing"
  let k = k + 1
end

* codes at the ADC's sampling instants, clipped to 12 bits
let vdiff = v(smp_p) - v(smp_n)
let k = 0
let code_min = 4096
foreach instant $&ts0 $&ts1 $&ts2 $&ts3
  meas tran sampled find vdiff at=$instant
  let raw = floor((sampled + span)/(2*span)*4096)
  let code = raw
  if raw > 4095
    let code = 4095
  end
  if raw < 0
    let code = 0
  end
  if code < code_min
    let code_min = code
  end
  echo "vdiff_$&k = $&sampled"
  echo "code_$&k = $&code"
  let k = k + 1
end
echo "code_min = $&code_min"
rusage all
.endc
.end
