* readout slice
.subckt readout_slice vdda vssa vddd vrst ibias reft refb pd3 pd2 pd1 pd0 outp outn
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gain1 gain0
+ arr_rst_b3 arr_rst_b2 arr_rst_b1 arr_rst_b0 arr_row3 arr_row2 arr_row1 arr_row0
+ arr_shs arr_shr arr_shb arr_cbias arr_p2 arr_col_clk arr_col_clr_n arr_busp arr_busn arr_vbn arr_vbc arr_vcm arr_vae
+ sel_out
* line drivers
xdrv rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clr p1 p2 gain1 gain0
+ drv_rst_b3 drv_rst_b2 drv_rst_b1 drv_rst_b0 drv_row3 drv_row2 drv_row1 drv_row0
+ drv_shs drv_shr drv_shb drv_cbias drv_col_clr_n p2col_hv
+ p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv en1 en1b en2 en2b en6 en6b vddd vdda vssa drivers

* Column-wide lines: each 51.2 mm of TopMetal2, 10 um wide, driven from the PGA end by its own
* driver, 8 sections with the corner's sheet resistance (line_load); the slice's column and the
* bench's replica hang at the far end. The dump lines keep their level shifter's output stage
* (2/1 um): about 8 kOhm into 6 pF, a 100 ns edge against a 1 us reset and 2.5 us samples.
xlrst_b0 drv_rst_b0 arr_rst_b0 vssa line_load
xlrst_b1 drv_rst_b1 arr_rst_b1 vssa line_load
xlrst_b2 drv_rst_b2 arr_rst_b2 vssa line_load
xlrst_b3 drv_rst_b3 arr_rst_b3 vssa line_load
xlrow0 drv_row0 arr_row0 vssa line_load
xlrow1 drv_row1 arr_row1 vssa line_load
xlrow2 drv_row2 arr_row2 vssa line_load
xlrow3 drv_row3 arr_row3 vssa line_load
xlshs drv_shs arr_shs vssa line_load
xlshr drv_shr arr_shr vssa line_load
xlshb drv_shb arr_shb vssa line_load
xlcbias drv_cbias arr_cbias vssa line_load
* the column copy of P2 has its own three-stage driver in drivers, apart from the PGA's phases
xlp2 p2col_hv arr_p2 vssa line_load
xlcol_clr_n drv_col_clr_n arr_col_clr_n vssa line_load

* Pointer clock on the core supply: about 4.9 pF of line and 511 flip-flop clock pins.
* One kit buf_16 gives an edge of about 1 ns there; adjacent stages see the same edge within a
* few ps, far below the flip-flop's clock-to-output delay, so the shift chain keeps its hold time.
xclkbuf arr_col_clk_drv col_clk vddd vssa sg13g2_buf_16
xlcol_clk arr_col_clk_drv arr_col_clk vssa line_load

* Bias lines: static, one section each of 51.2 mm of 2 um Metal3 (25,600 squares of rsh_metal,
* 2.25 kOhm at tt, tc1 3.53e-3); 86.7 aF/um from the extraction rules, 4.4 pF split at both ends
xcvbna vbn_src vssa cparasitic c=2.2p
rvbn vbn_src arr_vbn r={25600*rsh_metal} tc1=3.53e-3
xcvbnb arr_vbn vssa cparasitic c=2.2p
xcvbca vbc_src vssa cparasitic c=2.2p
rvbc vbc_src arr_vbc r={25600*rsh_metal} tc1=3.53e-3
xcvbcb arr_vbc vssa cparasitic c=2.2p
xcvcma vcm vssa cparasitic c=2.2p
rvcm vcm arr_vcm r={25600*rsh_metal} tc1=3.53e-3
xcvcmb arr_vcm vssa cparasitic c=2.2p
xcvaea vae vssa cparasitic c=2.2p
rvae vae arr_vae r={25600*rsh_metal} tc1=3.53e-3
xcvaeb arr_vae vssa cparasitic c=2.2p

* stage 0 of the column array
xcol0 pd3 pd2 pd1 pd0 arr_rst_b3 arr_rst_b2 arr_rst_b1 arr_rst_b0 arr_row3 arr_row2 arr_row1 arr_row0
+ arr_shs arr_shr arr_shb arr_cbias arr_p2 arr_col_clk arr_col_clr_n sel_in sel_out arr_busp arr_busn
+ arr_vbn arr_vbc vrst arr_vcm arr_vae vddd vdda vssa column

* bus to the PGA
xbus arr_busp arr_busn busp busn vssa bus_load

* references and bias
xbias ibias vrst vcm vae ib_pga ib_sha vbn_src vbc_src vdda vssa bias

* CDS and gain stage
xpga busp busn pgap pgan vcm ib_pga p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv
+ en1 en1b en2 en2b en6 en6b vdda vssa pga_cds

* sample-and-hold: tracks in P2, amplifies in P1
xsha pgap pgan outp outn vcm reft refb ib_sha p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv
+ vdda vssa sha
.ends readout_slice
