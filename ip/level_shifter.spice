* 1.2 V to 3.3 V level shifter
.subckt level_shifter in out out_b vddd vdda vssa copies=1
* copies stands for the same shifter in parallel idle columns
* input inverter on the core supply
xminp in_b in vddd vddd sg13_lv_pmos w=0.6u l=0.13u m={copies}
xminn in_b in vssa vssa sg13_lv_nmos w=0.3u l=0.13u m={copies}
* pull-downs: wide, because their gates swing only to VDDD (1.08 V at ss)
xmdn1 lat_b in vssa vssa sg13_hv_nmos w=4u l=0.45u m={copies}
xmdn2 lat in_b vssa vssa sg13_hv_nmos w=4u l=0.45u m={copies}
* cross-coupled loads: weak so the pull-downs win at ss and cold
xmup1 lat_b lat vdda vdda sg13_hv_pmos w=0.3u l=0.5u m={copies}
xmup2 lat lat_b vdda vdda sg13_hv_pmos w=0.3u l=0.5u m={copies}
* output inverters
xmo1p out lat_b vdda vdda sg13_hv_pmos w=2u l=0.5u m={copies}
xmo1n out lat_b vssa vssa sg13_hv_nmos w=1u l=0.6u m={copies}
xmo2p out_b lat vdda vdda sg13_hv_pmos w=2u l=0.5u m={copies}
xmo2n out_b lat vssa vssa sg13_hv_nmos w=1u l=0.6u m={copies}
.ends level_shifter
