* bench photodiode
.subckt photodiode pd light vssa copies=1
* n+/p-well junction, 90 x 90 um at 100 um pitch
xd vssa pd dantenna l=90u w=90u m={copies}
* copies stands for the replica columns under the same light
* photocurrent: light in W/cm^2 as a voltage, 1.54e3 A/m^2 per W/cm^2 (photodiode modelling reference, Table 1)
gph pd vssa light 0 {copies*8100e-12*1.54e3}
.ends photodiode
