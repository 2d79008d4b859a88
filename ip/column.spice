* pixel column
.subckt column pd3 pd2 pd1 pd0 rst_b3 rst_b2 rst_b1 rst_b0 row3 row2 row1 row0 shs shr shb cbias p2
+ col_clk col_clr_n sel_in sel_out busp busn vbn vbc vrst vcm vae vddd vdda vssa copies=1
* copies stands for idle columns in parallel: ngspice loses an m given two levels up, so it is passed down
* pixels at 100 um pitch
xpix0 pd0 col rst_b0 row0 vrst vcm vdda vssa pixel_3t m={copies}
xpix1 pd1 col rst_b1 row1 vrst vcm vdda vssa pixel_3t m={copies}
xpix2 pd2 col rst_b2 row2 vrst vcm vdda vssa pixel_3t m={copies}
xpix3 pd3 col rst_b3 row3 vrst vcm vdda vssa pixel_3t m={copies}

* column line: Metal2 over four 100 um pixels
xccol col vssa cparasitic c={60f*copies}

xbias col cbias vbn vbc vssa column_bias m={copies}
xclamp col shr vae vdda vssa column_clamp m={copies}
xsh col busp busn shs shr shb p2 col_clk col_clr_n sel_in sel_out vddd vdda vssa column_sh copies={copies}
.ends column
