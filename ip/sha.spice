* flip-around sample-and-hold amplifier
.subckt sha inp inn outp outn vcm reft refb ib p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa

xota sump sumn outp outn cmc cmref ib vdda vssa ota_fc

* common-mode sense shared while tracking, refreshed while amplifying
xcmfb outp outn cmc cmref vcm p2 p2b p1 p1b vdda vssa cmfb_sc

* sampling and feedback capacitors, top plates on the summing nodes
xcsp sumn sp cap_cmim w=25.77u l=25.77u  $ 1 pF
xcfp sumn fp cap_cmim w=25.77u l=25.77u  $ 1 pF
xcsn sump sn cap_cmim w=25.77u l=25.77u
xcfn sump fn cap_cmim w=25.77u l=25.77u

* track on p2
xtsp sp p2 inp vssa sg13_hv_nmos w=20u l=0.6u ng=2  $ 500 Ohm with the PMOS at 1.8 V, ss_hot
xtspp sp p2b inp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtfp fp p2 inp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtfpp fp p2b inp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtsn sn p2 inn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtsnp sn p2b inn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtfn fn p2 inn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtfnp fn p2b inn vdda sg13_hv_pmos w=20u l=0.5u ng=2

* unity gain while tracking, opened first by the early edge
xup sumn p2e outp vssa sg13_hv_nmos w=40u l=0.6u ng=2  $ smaller adds lag at the summing node, larger injects more
xupp sumn p2eb outp vdda sg13_hv_pmos w=40u l=0.5u ng=2
xun sump p2e outn vssa sg13_hv_nmos w=40u l=0.6u ng=2
xunp sump p2eb outn vdda sg13_hv_pmos w=40u l=0.5u ng=2

* Tracking load: 6 pF a side on the outputs while tracking, parked at VCM while amplifying. Alone,
* the unity-gain loop crossed near 200 MHz with 38 to 43 deg; the gate's few hundred Ohm in series
* put a zero near crossover, so the loop crosses near 100 MHz with 67 to 78 deg at every corner.
xctp ctp vssa cap_cmim w=63.2u l=63.2u  $ 6 pF
xctn ctn vssa cap_cmim w=63.2u l=63.2u
xtcp outp p2 ctp vssa sg13_hv_nmos w=20u l=0.6u ng=2  $ wider gates lose the zero: 60 deg at 80u, ff_cold
xtcpp outp p2b ctp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xtcn outn p2 ctn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xtcnp outn p2b ctn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xpcp ctp p1 vcm vssa sg13_hv_nmos w=2u l=0.6u
xpcn ctn p1 vcm vssa sg13_hv_nmos w=2u l=0.6u

* references and flip on p1, wells on VDDA
xrsp sp p1 reft vssa sg13_hv_nmos w=20u l=0.6u ng=2
xrspp sp p1b reft vdda sg13_hv_pmos w=20u l=0.5u ng=2
xrsn sn p1 refb vssa sg13_hv_nmos w=20u l=0.6u ng=2
xrsnp sn p1b refb vdda sg13_hv_pmos w=20u l=0.5u ng=2
xffp fp p1 outp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xffpp fp p1b outp vdda sg13_hv_pmos w=20u l=0.5u ng=2
xffn fn p1 outn vssa sg13_hv_nmos w=20u l=0.6u ng=2
xffnp fn p1b outn vdda sg13_hv_pmos w=20u l=0.5u ng=2
.ends sha
