* 3T pixel with PMOS reset and clamp
.subckt pixel_3t pd col rst_b row vrst vcm vdda vssa
* reset: hard reset to VRST, n-well on VRST so no junction forward-biases at power-up
xmrst pd rst_b vrst vrst sg13_hv_pmos w=0.6u l=0.5u
* source follower: 3 uA column bias, L 0.6u because the drain sits on VDDA
xmsf vdda pd sfs vssa sg13_hv_nmos w=1.2u l=0.6u
* row select: Vgs above 1.4 V during readout, on-resistance well under the follower's 1/gm
xmsel sfs row col vssa sg13_hv_nmos w=1.2u l=0.6u
* overexposure clamp: gate at VCM, conducts once pd falls to about VCM - Vth
xmclamp vdda vcm pd vssa sg13_hv_nmos w=0.3u l=0.6u
.ends pixel_3t
