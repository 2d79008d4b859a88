* column hold capacitors, transfer switches and pointer stage
.subckt column_sh col busp busn shs shr shb p2 col_clk col_clr_n sel_in sel_out vddd vdda vssa copies=1
* hold capacitors: 4 pF sets beta = 0.15 at gain 2, bus-side plate on top
xchs bs cs cap_cmim w=51.6u l=51.6u m={copies}
xchr br cr cap_cmim w=51.6u l=51.6u m={copies}

* sample switches: the column is sampled at up to 1.75 V, where body effect lifts the NMOS threshold
* to about 1.0 V, so the switch keeps 0.43 V of overdrive at ss_hot (3.135 V gate) and 0.55 V at tt
xmshs col shs cs vssa sg13_hv_nmos w=1u l=0.6u m={copies}
xmshr col shr cr vssa sg13_hv_nmos w=1u l=0.6u m={copies}

* bottom-plate switches: open first, so the sample switches inject onto a floating plate
xmbs bs bpg vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}
xmbr br bpg vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}

* bottom-plate gate: SHB, or no sample line and the column not selected. Between its own sampling
* and its own transfer a column's bottom plates then sit on ground instead of floating where the
* switches kicked them (47 to 68 mV below ground), where each of the 511 idle bus switches leaked
* from the bus into them, unequally, and the PGA crept 0.38 mV/us at ss_hot. The plates float only
* while SHB is low and a sample line is high (bottom-plate sampling) and while the column is
* selected; a plate pair that floats keeps its charge when its plate is grounded again.
* Near-minimum devices: the gate drives 4 um of switch gates within the column.
xmbx1 bpx1 shs vdda vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmbx2 bpx2 shr bpx1 vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmbx3 bpx sel_hv bpx2 vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmbx4 bpx shs vssa vssa sg13_hv_nmos w=0.5u l=0.6u m={copies}
xmbx5 bpx shr vssa vssa sg13_hv_nmos w=0.5u l=0.6u m={copies}
xmbx6 bpx sel_hv vssa vssa sg13_hv_nmos w=0.5u l=0.6u m={copies}
xmbo1 bpo1 shb vdda vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmbo2 bpo bpx bpo1 vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmbo3 bpo shb vssa vssa sg13_hv_nmos w=0.5u l=0.6u m={copies}
xmbo4 bpo bpx vssa vssa sg13_hv_nmos w=0.5u l=0.6u m={copies}
xmbi1 bpg bpo vdda vdda sg13_hv_pmos w=2u l=0.5u m={copies}
xmbi2 bpg bpo vssa vssa sg13_hv_nmos w=1u l=0.6u m={copies}

* pointer stage: kit flip-flop on the core supply, shifted up for the 3.3 V switches
* The shifter takes copies as a parameter, because ngspice rejects an m two levels above its
* devices; each idle column drives its own select gates.
xff sel_out sel_out_n col_clk sel_in col_clr_n vddd vssa sg13g2_dfrbp_1 m={copies}
xls sel_out sel_hv sel_hv_b vddd vdda vssa level_shifter copies={copies}

* select gate: the column reaches the bus only while its stage is set and P2 is high.
* P2 is a column-wide line with 511 of these inputs, so its two devices are near minimum
* (about 8 fF a column); the select side, local to the column, is wider.
xmna1 nand_o sel_hv vdda vdda sg13_hv_pmos w=4u l=0.5u m={copies}
xmna2 nand_o p2 vdda vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmna3 nand_o sel_hv nand_mid vssa sg13_hv_nmos w=4u l=0.6u m={copies}
xmna4 nand_mid p2 vssa vssa sg13_hv_nmos w=1u l=0.6u m={copies}  $ a quarter of the overlap that kicked nand_mid
xmxi1 xfer nand_o vdda vdda sg13_hv_pmos w=4u l=0.5u m={copies}
xmxi2 xfer nand_o vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}

* plate-short gate: a weak pull-up turns the PMOS off over about 6 ns, so its channel charge
* leaves through the closed bus switches as a small current, 20 mV on the plates
xmxb1 xfer_b xfer vdda vdda sg13_hv_pmos w=0.6u l=2u m={copies}
xmxb2 xfer_b xfer vssa vssa sg13_hv_nmos w=4u l=0.6u m={copies}

* The bus switches open only once the plate short is off: a weak pull-down into 38 fF delays
* their fall by 1.5 to 2.5 ns after it, while a strong pull-up closes them within 1 ns of the
* short. Its channel charge then lands on the bus as common mode, after the SHA has sampled.
* Opened first, the floating plates took that charge and rose 0.5 V, above VDDA.
xmxd1 xfer_d xfer_b vdda vdda sg13_hv_pmos w=2u l=0.5u m={copies}
xmxd2 xfer_d xfer_b vssa vssa sg13_hv_nmos w=0.3u l=2u m={copies}
xcxd xfer_d vssa cap_cmim w=5u l=5u m={copies}
xmxd3 xfer_e xfer_d vdda vdda sg13_hv_pmos w=1u l=0.5u m={copies}
xmxd4 xfer_e xfer_d vssa vssa sg13_hv_nmos w=0.5u l=0.6u m={copies}
xmxd5 xfer_bus xfer_e vdda vdda sg13_hv_pmos w=4u l=0.5u m={copies}
xmxd6 xfer_bus xfer_e vssa vssa sg13_hv_nmos w=2u l=0.6u m={copies}

* bus switches: bus sits at VCM = 1.3 V, NMOS with Vgs of 2 V; about 4 fF of junction on the bus,
* 2 pF over 511 idle columns, and a few hundred Ohm in series with CH
xmbp bs xfer_bus busp vssa sg13_hv_nmos w=6u l=0.6u m={copies}
xmbn br xfer_bus busn vssa sg13_hv_nmos w=6u l=0.6u m={copies}

* plate short: the column-side plates rise to VCOL + VCM (up to 3.0 V), where the PMOS carries it;
* 20u keeps its resistance in series with CH under the bus's own at ss_hot
xmshp cs xfer_b cr vdda sg13_hv_pmos w=20u l=0.5u m={copies}
xmshn cs xfer cr vssa sg13_hv_nmos w=4u l=0.6u m={copies}
.ends column_sh
