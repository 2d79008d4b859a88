* bench ADC sampling front end
.subckt adc_frontend inp inn smp_p smp_n trk trk_b vdda vssa
* 200 Ohm of input resistance, kit poly
xrp inp sp vssa rppd w=2u l=1.3u
xrn inn sn vssa rppd w=2u l=1.3u
* track switches: transmission gates, closed in P1
xswpn sp trk smp_p vssa sg13_hv_nmos w=4u l=0.6u
xswpp sp trk_b smp_p vdda sg13_hv_pmos w=8u l=0.5u
xswnn sn trk smp_n vssa sg13_hv_nmos w=4u l=0.6u
xswnp sn trk_b smp_n vdda sg13_hv_pmos w=8u l=0.5u
* sampling capacitors, 2 pF a side
xcp smp_p vssa cap_cmim w=36.4u l=36.4u
xcn smp_n vssa cap_cmim w=36.4u l=36.4u
.ends adc_frontend
