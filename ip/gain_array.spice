* MIM feedback array of the PGA
.subckt gain_array sump sumn outp outn vcm en1 en1b en2 en2b en6 en6b vdda vssa
* sump pairs with outn and sumn with outp, as the OTA feeds back

* fixed 3 Cu, p half
xcp3_0 sump outn cap_cmim w=21.03u l=21.03u  $ Cu 667 fF, CH/6
xcp3_1 sump outn cap_cmim w=21.03u l=21.03u
xcp3_2 sump outn cap_cmim w=21.03u l=21.03u

* 1 Cu segment, p half
xcp1_0 tp1 bp1 cap_cmim w=21.03u l=21.03u
xsp1a sump en1 tp1 vssa sg13_hv_nmos w=10u l=0.6u
xsp1b outn en1 bp1 vssa sg13_hv_nmos w=10u l=0.6u
xsp1c outn en1b bp1 vdda sg13_hv_pmos w=10u l=0.5u
xsp1d vcm en1b tp1 vssa sg13_hv_nmos w=2u l=0.6u
xsp1e vcm en1b bp1 vssa sg13_hv_nmos w=2u l=0.6u

* 2 Cu segment, p half
xcp2_0 tp2 bp2 cap_cmim w=21.03u l=21.03u
xcp2_1 tp2 bp2 cap_cmim w=21.03u l=21.03u
xsp2a sump en2 tp2 vssa sg13_hv_nmos w=20u l=0.6u ng=2
xsp2b outn en2 bp2 vssa sg13_hv_nmos w=20u l=0.6u ng=2
xsp2c outn en2b bp2 vdda sg13_hv_pmos w=20u l=0.5u ng=2
xsp2d vcm en2b tp2 vssa sg13_hv_nmos w=2u l=0.6u
xsp2e vcm en2b bp2 vssa sg13_hv_nmos w=2u l=0.6u

* 6 Cu segment, p half
xcp6_0 tp6 bp6 cap_cmim w=21.03u l=21.03u
xcp6_1 tp6 bp6 cap_cmim w=21.03u l=21.03u
xcp6_2 tp6 bp6 cap_cmim w=21.03u l=21.03u
xcp6_3 tp6 bp6 cap_cmim w=21.03u l=21.03u
xcp6_4 tp6 bp6 cap_cmim w=21.03u l=21.03u
xcp6_5 tp6 bp6 cap_cmim w=21.03u l=21.03u
xsp6a sump en6 tp6 vssa sg13_hv_nmos w=60u l=0.6u ng=6  $ 10 um a unit, 95 Ohm at VCM and ss_hot
xsp6b outn en6 bp6 vssa sg13_hv_nmos w=60u l=0.6u ng=6
xsp6c outn en6b bp6 vdda sg13_hv_pmos w=60u l=0.5u ng=6
xsp6d vcm en6b tp6 vssa sg13_hv_nmos w=2u l=0.6u
xsp6e vcm en6b bp6 vssa sg13_hv_nmos w=2u l=0.6u

* fixed 3 Cu, n half
xcn3_0 sumn outp cap_cmim w=21.03u l=21.03u
xcn3_1 sumn outp cap_cmim w=21.03u l=21.03u
xcn3_2 sumn outp cap_cmim w=21.03u l=21.03u

* 1 Cu segment, n half
xcn1_0 tn1 bn1 cap_cmim w=21.03u l=21.03u
xsn1a sumn en1 tn1 vssa sg13_hv_nmos w=10u l=0.6u
xsn1b outp en1 bn1 vssa sg13_hv_nmos w=10u l=0.6u
xsn1c outp en1b bn1 vdda sg13_hv_pmos w=10u l=0.5u
xsn1d vcm en1b tn1 vssa sg13_hv_nmos w=2u l=0.6u
xsn1e vcm en1b bn1 vssa sg13_hv_nmos w=2u l=0.6u

* 2 Cu segment, n half
xcn2_0 tn2 bn2 cap_cmim w=21.03u l=21.03u
xcn2_1 tn2 bn2 cap_cmim w=21.03u l=21.03u
xsn2a sumn en2 tn2 vssa sg13_hv_nmos w=20u l=0.6u ng=2
xsn2b outp en2 bn2 vssa sg13_hv_nmos w=20u l=0.6u ng=2
xsn2c outp en2b bn2 vdda sg13_hv_pmos w=20u l=0.5u ng=2
xsn2d vcm en2b tn2 vssa sg13_hv_nmos w=2u l=0.6u
xsn2e vcm en2b bn2 vssa sg13_hv_nmos w=2u l=0.6u

* 6 Cu segment, n half
xcn6_0 tn6 bn6 cap_cmim w=21.03u l=21.03u
xcn6_1 tn6 bn6 cap_cmim w=21.03u l=21.03u
xcn6_2 tn6 bn6 cap_cmim w=21.03u l=21.03u
xcn6_3 tn6 bn6 cap_cmim w=21.03u l=21.03u
xcn6_4 tn6 bn6 cap_cmim w=21.03u l=21.03u
xcn6_5 tn6 bn6 cap_cmim w=21.03u l=21.03u
xsn6a sumn en6 tn6 vssa sg13_hv_nmos w=60u l=0.6u ng=6  $ 10 um a unit, 95 Ohm at VCM and ss_hot
xsn6b outp en6 bn6 vssa sg13_hv_nmos w=60u l=0.6u ng=6
xsn6c outp en6b bn6 vdda sg13_hv_pmos w=60u l=0.5u ng=6
xsn6d vcm en6b tn6 vssa sg13_hv_nmos w=2u l=0.6u
xsn6e vcm en6b bn6 vssa sg13_hv_nmos w=2u l=0.6u
.ends gain_array
