* column hold capacitors, transfer switches and pointer stage
.subckt column_sh col busp busn shs shr shb p2 col_clk col_clr_n sel_in sel_out vddd vdda vssa copies=1
* hold capacitors: 4 pF sets beta = 0.15 at gain 2, bus-side plate on top
xchs bs cs cap_cmim w=51.6u l=51.6u m={copies}
xchr br cr cap_cmim w=51.6u l=51.6u m={copies}

* sample switches: column at 1.1 to 1.6 V, NMOS with 3.3 V gate has Vov above 0.8 V
xmshs col shs cs vssa sg13_hv_nmos w=1u l=0.6u m={copies}
xmshr col shr cr vssa sg13_hv_nmos w=1u l=0.6u m={copies}

* bottom-plate switches: open first, so the sample switches inject onto a floating plate
xmbs bs shb vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}
xmbr br shb vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}

* pointer stage: kit flip-flop on the core supply, shifted up for the 3.3 V switches
* The shifter is not multiplied with copies: ngspice rejects an m two levels above its devices,
* and in idle copies it holds a static level.
xff sel_out sel_out_n col_clk sel_in col_clr_n vddd vssa sg13g2_dfrbp_1 m={copies}
xls sel_out sel_hv sel_hv_b vddd vdda vssa level_shifter

* select gate: the column reaches the bus only while its stage is set and P2 is high
xmna1 xfer_b sel_hv vdda vdda sg13_hv_pmos w=4u l=0.5u m={copies}
xmna2 xfer_b p2 vdda vdda sg13_hv_pmos w=4u l=0.5u m={copies}
xmna3 xfer_b sel_hv nand_mid vssa sg13_hv_nmos w=4u l=0.6u m={copies}
xmna4 nand_mid p2 vssa vssa sg13_hv_nmos w=4u l=0.6u m={copies}
xmxi1 xfer xfer_b vdda vdda sg13_hv_pmos w=4u l=0.5u m={copies}
xmxi2 xfer xfer_b vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}

* Delay the bus switches by two stages, so the plate short opens while the plates still hang on
* the bus. Its 40 um of channel charge then lands on the bus as common mode, after the SHA has
* sampled, instead of lifting the floating plates above VDDA.
xmxd1 xfer_d xfer vdda vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmxd2 xfer_d xfer vssa vssa sg13_hv_nmos w=0.5u l=0.6u m={copies}
xmxd3 xfer_bus xfer_d vdda vdda sg13_hv_pmos w=4u l=0.5u m={copies}
xmxd4 xfer_bus xfer_d vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}

* bus switches: bus sits at VCM = 1.3 V, NMOS with Vgs of 2 V; about 4 fF of junction on the bus,
* 2 pF over 511 idle columns, and a few hundred Ohm in series with CH
xmbp bs xfer_bus busp vssa sg13_hv_nmos w=6u l=0.6u m={copies}
xmbn br xfer_bus busn vssa sg13_hv_nmos w=6u l=0.6u m={copies}

* plate short: the column-side plates rise to VCOL + VCM (up to 3.0 V), where the PMOS carries it;
* 40u keeps its resistance in series with CH under the bus's own at ss_hot
xmshp cs xfer_b cr vdda sg13_hv_pmos w=40u l=0.5u m={copies}
xmshn cs xfer cr vssa sg13_hv_nmos w=4u l=0.6u m={copies}
.ends column_sh
