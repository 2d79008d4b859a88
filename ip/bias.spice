* bias currents, column bias lines, VCM and VAE
.subckt bias ibias vrst vcm vae ib_pga ib_sha vbn_col vbc_col vdda vssa

* reference from IBIAS
xmn0 ibias ibias vssa vssa sg13_hv_nmos w=32u l=4u  $ gm/ID 10 at 10 uA
xmn1 vbp ibias vssa vssa sg13_hv_nmos w=32u l=4u
xmp0 vbp vbp vdda vdda sg13_hv_pmos w=28u l=2u  $ gm/ID 8 at 10 uA, gm/gds 1400

* OTA bias currents
xmp1 ib_pga vbp vdda vdda sg13_hv_pmos w=27u l=2u  $ 10 uA at VSD 2.5 V
xmp2 ib_sha vbp vdda vdda sg13_hv_pmos w=27u l=2u

* column sink lines, four times the column's 3 uA sink
xmp3 vbn_col vbp vdda vdda sg13_hv_pmos w=32.3u l=2u  $ 12 uA
xmc0 vbn_col vbc_col xs vssa sg13_hv_nmos w=20u l=1u  $ 4 x the column cascode, gm/ID 14
xms0 xs vbn_col vssa vssa sg13_hv_nmos w=32u l=2u  $ 4 x the column sink, gm/ID 12 at VDS 0.3 V
xmp4 vbc_col vbp vdda vdda sg13_hv_pmos w=32.3u l=2u  $ 12 uA
xmc1 vbc_col vbc_col xr vssa sg13_hv_nmos w=20u l=1u
xrc xr vssa vssa rppd w=0.5u l=49u  $ 25 kOhm, sets 0.3 V across the column sink
xcbn vbn_col vssa cap_cmim w=57.68u l=57.68u  $ 5 pF against the dump kick
xcbc vbc_col vssa cap_cmim w=57.68u l=57.68u

* VCM as a fixed share of VDDA, 30 uA through matched poly
xrt vdda vcm vssa rppd w=1u l=259u  $ 66.7 kOhm
xrb vcm vssa vssa rppd w=1u l=168u  $ 43.3 kOhm, VCM = 0.394 VDDA
xcvcm vcm vssa cap_cmim w=81.6u l=81.6u  $ 10 pF

* VAE, the column clamp level, as 0.8 VRST from five equal rhigh units, so it follows the reset level
xra0 vrst vae vssa rhigh w=0.5u l=50u  $ about 160 kOhm a unit, 3.5 uA from VRST
xra1 vae vae1 vssa rhigh w=0.5u l=50u
xra2 vae1 vae2 vssa rhigh w=0.5u l=50u
xra3 vae2 vae3 vssa rhigh w=0.5u l=50u
xra4 vae3 vssa vssa rhigh w=0.5u l=50u
xcvae vae vssa cap_cmim w=36.4u l=36.4u  $ 2 pF against the column clamps' gate charge
.ends bias
