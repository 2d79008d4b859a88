* 3T pixel with PMOS reset and clamp
.subckt pixel_3t pd col rst_b row vrst vcm vdda vssa
* reset: hard reset to VRST, n-well on VRST so no junction forward-biases at power-up
xmrst pd rst_b vrst vrst sg13_hv_pmos w=0.6u l=0.5u  $ triode at Vgs -2.8 V, 4.8 pF reset well inside 1 us
* source follower: L 0.6u because the drain sits on VDDA
xmsf vdda pd sfs vssa sg13_hv_nmos w=1.2u l=0.6u  $ gm/ID 11 at 3 uA, 33 uS, 3 fF on the pixel node
* row select
xmsel sfs row col vssa sg13_hv_nmos w=1.2u l=0.6u  $ triode at Vgs 1.6 V, a few kOhm against the follower's 30 kOhm
* overexposure clamp: gate at VCM, conducts once pd falls to about VCM - Vth
xmclamp vdda vcm pd vssa sg13_hv_nmos w=8u l=0.6u  $ gm/ID 17 at 5 uA of direct beam, holds pd near 0.5 V
.ends pixel_3t
