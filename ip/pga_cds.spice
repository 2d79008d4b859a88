* charge-transfer CDS and gain stage
.subckt pga_cds busp busn outp outn vcm ib p1 p1b p1e p1eb p2 p2b p2e p2eb en1 en1b en2 en2b en6 en6b
+ vdda vssa

xota busp busn outp outn cmc cmref ib vdda vssa ota_fc
xarray busp busn outp outn vcm en1 en1b en2 en2b en6 en6b vdda vssa gain_array

* common-mode sense refreshed during the transfer, shared during reset
xcmfb outp outn cmc cmref vcm p1 p1b p2 p2b vdda vssa cmfb_sc

* unity-gain reset, opened by the early edge
xrp busp p1e outn vssa sg13_hv_nmos w=20u l=0.6u ng=2  $ 280 Ohm at VCM and ss_hot
xrpp busp p1eb outn vdda sg13_hv_pmos w=20u l=0.5u ng=2
xrn busn p1e outp vssa sg13_hv_nmos w=20u l=0.6u ng=2
xrnp busn p1eb outp vdda sg13_hv_pmos w=20u l=0.5u ng=2
.ends pga_cds
