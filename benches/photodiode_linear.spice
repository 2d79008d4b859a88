* bench photodiode, linear junction
.subckt photodiode_linear pd light vssa copies=1
* junction: the 4.8 pF that the kit's dantenna of 90 x 90 um shows at 2.5 V reverse
* This stands in for the dantenna in the slice benches, which stop at sequencer edges with
* "timestep too small" in its darea diode. Its 0.3 nA of dark current is left out.
cj pd vssa {copies*4.8p}
* photocurrent: light in W/cm^2 as a voltage, 1.54e3 A/m^2 per W/cm^2 (photodiode modelling reference, Table 1)
gph pd vssa light 0 {copies*8100e-12*1.54e3}
.ends photodiode_linear
