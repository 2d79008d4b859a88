power-up of bias, PGA and SHA with the clocks running and every reference present
.include ip/column.spice
.include ip/pga_cds.spice
.include ip/sha.spice
.include benches/photodiode.spice
.include benches/adc_frontend.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0: VDDA over 10 us, VDDD over 5 us
vdda vdda_s 0 pwl(0 0 10u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 5u {vddd})
rddd vddd_s vddd 1

* references in the datasheet's order at its limit: each follows VDDA + 0.3 V until it reaches its
* level, through its source resistance; below 0.3 V of VDDA it follows twice VDDA, so that every
* source starts from 0 V with the circuit unpowered
brst vrst_s 0 v = min({vrst}, v(vdda_s) + min(0.3, v(vdda_s)))
vrst vrst_s vrst_m 0
rrst vrst_m vrst 10
breft reft_s 0 v = min({reft}, v(vdda_s) + min(0.3, v(vdda_s)))
vreft reft_s reft_m 0
rreft reft_m reft 50
brefb refb_s 0 v = min({refb}, v(vdda_s) + min(0.3, v(vdda_s)))
vrefb refb_s refb_m 0
rrefb refb_m refb 50
ibias 0 ibias {ibias}
ribias ibias 0 100meg

* clocks at 4 MHz as unit pulses: P2 150 ns from 12.5 ns, P1 75 ns from 175 ns, early edges 1 ns ahead
vu1 u1 0 pulse(0 1 175n 1n 1n 74n 250n)
vu1e u1e 0 pulse(0 1 175n 1n 1n 73n 250n)
vu2 u2 0 pulse(0 1 12.5n 1n 1n 149n 250n)
vu2e u2e 0 pulse(0 1 12.5n 1n 1n 148n 250n)

* phase lines follow VDDA, 50 Ohm each
bp1 p1_s 0 v = v(vdda) * v(u1)
rp1 p1_s p1 50
bp1b p1b_s 0 v = v(vdda) * (1 - v(u1))
rp1b p1b_s p1b 50
bp1e p1e_s 0 v = v(vdda) * v(u1e)
rp1e p1e_s p1e 50
bp1eb p1eb_s 0 v = v(vdda) * (1 - v(u1e))
rp1eb p1eb_s p1eb 50
bp2 p2_s 0 v = v(vdda) * v(u2)
rp2 p2_s p2 50
bp2b p2b_s 0 v = v(vdda) * (1 - v(u2))
rp2b p2b_s p2b 50
bp2e p2e_s 0 v = v(vdda) * v(u2e)
rp2e p2e_s p2e 50
bp2eb p2eb_s 0 v = v(vdda) * (1 - v(u2e))
rp2eb p2eb_s p2eb 50

* static lines: gain 2, pixels out of reset, row 0 sampling with its bias on, pointer cleared
bhi hi_s 0 v = v(vdda)
rhi hi_s hi 50
vlow low 0 0

* pixels under no light
xpd0 pd0 low 0 photodiode
xpd1 pd1 low 0 photodiode
xpd2 pd2 low 0 photodiode
xpd3 pd3 low 0 photodiode

* column, bus, bias, PGA, SHA, ADC; OTA bias currents through 0 V sources
xcol pd3 pd2 pd1 pd0 hi hi hi hi low low low hi hi low hi hi p2
+ low low low selo busp_c busn_c vbn vbc vrst vcm vae vddd vdda 0 column
xbus busp_c busn_c busp busn 0 bus_load
xbias ibias vrst vcm vae ib_pga ib_sha vbn vbc vdda 0 bias
vibp ib_pga ib_pga_o 0
vibs ib_sha ib_sha_o 0
xpga busp busn pgap pgan vcm ib_pga_o p1 p1b p1e p1eb p2 p2b p2e p2eb low hi low hi low hi vdda 0 pga_cds
xsha pgap pgan outp outn vcm reft refb ib_sha_o p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 sha
xadc outp outn smp_p smp_n p1e p1eb vdda 0 adc_frontend

* column bias lines read as the current of one more sink, its column held at 1.6 V
vmon colm_s 0 1.6
vimon colm_s colm 0
xmon colm hi vbn vbc 0 column_bias

* The bands are 10 mV and 1 %, so reltol 1e-3 is enough, and it halves the run.
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames

* run 40 us, saving only what meas.startup reads; every source is 0 V at the start, so the
* unpowered state (every node at 0 V, uic) is the true initial condition and no operating point is
* sought (at 0 V supplies the kit's models gave none, and ngspice's transient fallback hung at ss_hot)
save v(vdda) v(u1) v(u2) v(pgap) v(pgan) v(outp) v(outn) i(vibp) i(vibs) i(vimon) i(vrst) i(vreft) i(vrefb)
+ @n.xsha.xrspp.nsg13_hv_pmos[ijs] @n.xsha.xrsnp.nsg13_hv_pmos[ijs] @n.xcol.xpix0.xmrst.nsg13_hv_pmos[ijd]
tran 25n 40u uic

* write the waveforms for meas.startup
* p+ to n-well junctions: REFT and REFB into the SHA's PMOS switches (wells on VDDA), and a pixel
* node into its reset PMOS (well on VRST); forward current is positive
let supply = v(vdda)
let clk_p1 = v(u1)
let clk_p2 = v(u2)
let ib_pga = i(vibp)
let ib_sha = i(vibs)
let ib_column = i(vimon)
let peak_vrst = i(vrst)
let peak_reft = i(vreft)
let peak_refb = i(vrefb)
let fwd_reft = @n.xsha.xrspp.nsg13_hv_pmos[ijs]
let fwd_refb = @n.xsha.xrsnp.nsg13_hv_pmos[ijs]
let fwd_pixel = @n.xcol.xpix0.xmrst.nsg13_hv_pmos[ijd]
wrdata startup.txt supply clk_p1 clk_p2 v(pgap) v(pgan) v(outp) v(outn) ib_pga ib_sha ib_column
+ peak_vrst peak_reft peak_refb fwd_reft fwd_refb fwd_pixel
rusage totalcputime
.endc
.end
