* switched-capacitor common-mode feedback
.subckt cmfb_sc outp outn cmc cmref vcm ph ph_b phr phr_b vdda vssa

* sense capacitors
xcsp cmc outp cap_cmim w=11.49u l=11.49u  $ 200 fF, light on the outputs
xcsn cmc outn cap_cmim w=11.49u l=11.49u

* refresh capacitors
xcrp cp rp cap_cmim w=8.11u l=8.11u  $ 100 fF, leaves 2/3 of the error each cycle
xcrn cn rn cap_cmim w=8.11u l=8.11u

* refresh on phr, from vcm to cmref
xm1 rp phr vcm vssa sg13_hv_nmos w=1u l=0.6u  $ a few kOhm, under 1 ns with 100 fF
xm2 rp phr_b vcm vdda sg13_hv_pmos w=2u l=0.5u
xm3 rn phr vcm vssa sg13_hv_nmos w=1u l=0.6u
xm4 rn phr_b vcm vdda sg13_hv_pmos w=2u l=0.5u
xm5 cp phr cmref vssa sg13_hv_nmos w=1u l=0.6u
xm6 cp phr_b cmref vdda sg13_hv_pmos w=2u l=0.5u
xm7 cn phr cmref vssa sg13_hv_nmos w=1u l=0.6u
xm8 cn phr_b cmref vdda sg13_hv_pmos w=2u l=0.5u

* share with the sense capacitors on ph
xm9 rp ph outp vssa sg13_hv_nmos w=1u l=0.6u
xm10 rp ph_b outp vdda sg13_hv_pmos w=2u l=0.5u
xm11 rn ph outn vssa sg13_hv_nmos w=1u l=0.6u
xm12 rn ph_b outn vdda sg13_hv_pmos w=2u l=0.5u
xm13 cp ph cmc vssa sg13_hv_nmos w=1u l=0.6u
xm14 cp ph_b cmc vdda sg13_hv_pmos w=2u l=0.5u
xm15 cn ph cmc vssa sg13_hv_nmos w=1u l=0.6u
xm16 cn ph_b cmc vdda sg13_hv_pmos w=2u l=0.5u
.ends cmfb_sc
