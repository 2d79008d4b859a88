model parameters of the pixel and its column
.include benches/photodiode.spice

* supplies and bias through their source resistance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vrst vrst_s 0 {vrst}
rrst vrst_s vrst 10
ibias ibias_s ibias {ibias}
vibias vdda ibias_s 0
ribias vdda ibias_s 100meg
xbias ibias vrst vcm vae ib_pga ib_sha vbn vbc vdda 0 bias

* row, column bias and sample line on, 50 Ohm each
vrow row_s 0 {vdd}
rrow row_s row 50
vcb cbias_s 0 {vdd}
rcb cbias_s cbias 50
vshs shs_s 0 {vdd}
rshs shs_s shs 50
vlow low 0 0

* follower transfer: pixel node forced, column loaded by the other three pixels and CHS
vpdf pdf 0 {vrst}
xpixf pdf colf vrst row vrst vcm vdda 0 pixel_3t
xpixf1 pdf1 colf low low vrst vcm vdda 0 pixel_3t
xpixf2 pdf2 colf low low vrst vcm vdda 0 pixel_3t
xpixf3 pdf3 colf low low vrst vcm vdda 0 pixel_3t
xpdf1 pdf1 low 0 photodiode
xpdf2 pdf2 low 0 photodiode
xpdf3 pdf3 low 0 photodiode
xbiasf colf cbias vbn vbc 0 column_bias
xccolf colf 0 cparasitic c=60f
xmshsf colf shs csf 0 sg13_hv_nmos w=1u l=0.6u
xchsf 0 csf cap_cmim w=51.6u l=51.6u

* photodiode discharge: reset opened at 1 us by a bench edge, then the brightest read's light
.param light_level=1
vlight light 0 {light_level}
vrstb rstb_s 0 pwl(0 0 1u 0 1.001u {vdd})
rrstb rstb_s rstb 50
xpd pd light 0 photodiode
xpix pd col rstb row vrst vcm vdda 0 pixel_3t
xpix1 pd1 col low low vrst vcm vdda 0 pixel_3t
xpix2 pd2 col low low vrst vcm vdda 0 pixel_3t
xpix3 pd3 col low low vrst vcm vdda 0 pixel_3t
xpd1 pd1 low 0 photodiode
xpd2 pd2 low 0 photodiode
xpd3 pd3 low 0 photodiode
xbiasc col cbias vbn vbc 0 column_bias
xccol col 0 cparasitic c=60f
xmshs col shs cs 0 sg13_hv_nmos w=1u l=0.6u
xchs 0 cs cap_cmim w=51.6u l=51.6u

* the same pixel in the dark, for the reset level without the photocurrent's drop, sampled by a
* real column hold as the ramp samples it
vdark dark 0 0
xpdd pdd dark 0 photodiode
xpixd pdd cold rstb row vrst vcm vdda 0 pixel_3t
xpixd1 pdd1 cold low low vrst vcm vdda 0 pixel_3t
xpixd2 pdd2 cold low low vrst vcm vdda 0 pixel_3t
xpixd3 pdd3 cold low low vrst vcm vdda 0 pixel_3t
xpdd1 pdd1 low 0 photodiode
xpdd2 pdd2 low 0 photodiode
xpdd3 pdd3 low 0 photodiode
xbiasd cold cbias vbn vbc 0 column_bias
xccold cold 0 cparasitic c=60f
xshd cold vcm vcm shsc low shbc low low low low seld vddd vdda 0 column_sh

* a pixel at the ramp's light, 0.1 uA, sampled by its column hold at the same instant as the dark
* one: the two held levels give the lag of the held column behind the pixel node, with the dip
* that the opening bottom-plate switch leaves on the column
.param light_ramp=1
vlightr lightr 0 {light_ramp}
xpdr pdr lightr 0 photodiode
xpixr pdr colr rstb row vrst vcm vdda 0 pixel_3t
xpixr1 pdr1 colr low low vrst vcm vdda 0 pixel_3t
xpixr2 pdr2 colr low low vrst vcm vdda 0 pixel_3t
xpixr3 pdr3 colr low low vrst vcm vdda 0 pixel_3t
xpdr1 pdr1 low 0 photodiode
xpdr2 pdr2 low 0 photodiode
xpdr3 pdr3 low 0 photodiode
xbiasr colr cbias vbn vbc 0 column_bias
xccolr colr 0 cparasitic c=60f
xshr colr vcm vcm shsc low shbc low low low low selr vddd vdda 0 column_sh

* sample lines of the two holds: on from 1.5 us, SHB opening at 5 us and SHS 3 ns after it
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
vshbc shbc_s 0 pwl(0 0 1.5u 0 1.501u {vdd} 5u {vdd} 5.001u 0)
rshbc shbc_s shbc 50
vshsc shsc_s 0 pwl(0 0 1.5u 0 1.501u {vdd} 5.003u {vdd} 5.004u 0)
rshsc shsc_s shsc 50

* clamp under the direct beam, 5 uA, reset off, and the column clamp on as in SHR
vbeam beam 0 0.4008
xpdc pdc beam 0 photodiode
xpixc pdc colc vdda row vrst vcm vdda 0 pixel_3t
xbiasc2 colc cbias vbn vbc 0 column_bias
xclampc colc shs vae vdda 0 column_clamp

.control
op
let clamp = v(pdc)
echo "v_clamp = $&clamp"
let floor = v(colc)
echo "v_reference_floor = $&floor"
dc vpdf 1.8 2.9 0.005
wrdata follower_dc.txt v(colf)
set wr_singlescale
tran 2n 9u 0 5n
wrdata pixel_tran.txt v(pd) v(col) v(pdd) v(pdr) v(cold) v(colr) v(xshd.cs)-v(xshd.bs) v(xshr.cs)-v(xshr.bs)
rusage totalcputime
.endc
.end
