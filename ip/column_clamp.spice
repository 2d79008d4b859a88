* column anti-eclipse clamp
.subckt column_clamp col shr vae vdda vssa
* A pixel under the direct beam falls from its reset to its clamp within the reference sample, and
* its reset level would land on its signal level. During SHR this follower holds the column at
* the level of a pixel node at VAE, 0.56 V below the reset level, where it stays off for any pixel
* in range. The enable sits on the drain side, so the column sees the same device in both samples.
xmen drain shr vdda vssa sg13_hv_nmos w=1.2u l=0.6u  $ switch, its gate on the column-wide SHR
xmae drain vae col vssa sg13_hv_nmos w=1.2u l=0.6u  $ the pixel follower's size, so the clamp tracks it
.ends column_clamp
