* readout slice
.subckt readout_slice vdda vssa vddd vrst ibias reft refb pd3 pd2 pd1 pd0 outp outn
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gain1 gain0
+ arr_rst_b3 arr_rst_b2 arr_rst_b1 arr_rst_b0 arr_row3 arr_row2 arr_row1 arr_row0
+ arr_shs arr_shr arr_shb arr_cbias arr_p2 arr_col_clr_n arr_busp arr_busn arr_vbn arr_vbc arr_vcm sel_out
* line drivers
xdrv rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clr p1 p2 gain1 gain0
+ drv_rst_b3 drv_rst_b2 drv_rst_b1 drv_rst_b0 drv_row3 drv_row2 drv_row1 drv_row0
+ drv_shs drv_shr drv_shb drv_cbias arr_col_clr_n
+ p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv en1 en1b en2 en2b en6 en6b vddd vdda vssa drivers

* global lines: 51.2 mm of 2 um Metal3, 2 kOhm and 5 pF, every column taken at the far end
* (the body of the kit's Rparasitic, r * res_rpara, as in bus_load)
xcrst_b0a drv_rst_b0 vssa cparasitic c=2.5p
rrst_b0 drv_rst_b0 arr_rst_b0 r={2e3*res_rpara}
xcrst_b0b arr_rst_b0 vssa cparasitic c=2.5p
xcrst_b1a drv_rst_b1 vssa cparasitic c=2.5p
rrst_b1 drv_rst_b1 arr_rst_b1 r={2e3*res_rpara}
xcrst_b1b arr_rst_b1 vssa cparasitic c=2.5p
xcrst_b2a drv_rst_b2 vssa cparasitic c=2.5p
rrst_b2 drv_rst_b2 arr_rst_b2 r={2e3*res_rpara}
xcrst_b2b arr_rst_b2 vssa cparasitic c=2.5p
xcrst_b3a drv_rst_b3 vssa cparasitic c=2.5p
rrst_b3 drv_rst_b3 arr_rst_b3 r={2e3*res_rpara}
xcrst_b3b arr_rst_b3 vssa cparasitic c=2.5p
xcrow0a drv_row0 vssa cparasitic c=2.5p
rrow0 drv_row0 arr_row0 r={2e3*res_rpara}
xcrow0b arr_row0 vssa cparasitic c=2.5p
xcrow1a drv_row1 vssa cparasitic c=2.5p
rrow1 drv_row1 arr_row1 r={2e3*res_rpara}
xcrow1b arr_row1 vssa cparasitic c=2.5p
xcrow2a drv_row2 vssa cparasitic c=2.5p
rrow2 drv_row2 arr_row2 r={2e3*res_rpara}
xcrow2b arr_row2 vssa cparasitic c=2.5p
xcrow3a drv_row3 vssa cparasitic c=2.5p
rrow3 drv_row3 arr_row3 r={2e3*res_rpara}
xcrow3b arr_row3 vssa cparasitic c=2.5p
xcshsa drv_shs vssa cparasitic c=2.5p
rshs drv_shs arr_shs r={2e3*res_rpara}
xcshsb arr_shs vssa cparasitic c=2.5p
xcshra drv_shr vssa cparasitic c=2.5p
rshr drv_shr arr_shr r={2e3*res_rpara}
xcshrb arr_shr vssa cparasitic c=2.5p
xcshba drv_shb vssa cparasitic c=2.5p
rshb drv_shb arr_shb r={2e3*res_rpara}
xcshbb arr_shb vssa cparasitic c=2.5p
xccbiasa drv_cbias vssa cparasitic c=2.5p
rcbias drv_cbias arr_cbias r={2e3*res_rpara}
xccbiasb arr_cbias vssa cparasitic c=2.5p
xcp2a p2_hv vssa cparasitic c=2.5p
rp2 p2_hv arr_p2 r={2e3*res_rpara}
xcp2b arr_p2 vssa cparasitic c=2.5p
xcvbna vbn_src vssa cparasitic c=2.5p
rvbn vbn_src arr_vbn r={2e3*res_rpara}
xcvbnb arr_vbn vssa cparasitic c=2.5p
xcvbca vbc_src vssa cparasitic c=2.5p
rvbc vbc_src arr_vbc r={2e3*res_rpara}
xcvbcb arr_vbc vssa cparasitic c=2.5p
xcvcma vcm vssa cparasitic c=2.5p
rvcm vcm arr_vcm r={2e3*res_rpara}
xcvcmb arr_vcm vssa cparasitic c=2.5p

* stage 0 of the column array
xcol0 pd3 pd2 pd1 pd0 arr_rst_b3 arr_rst_b2 arr_rst_b1 arr_rst_b0 arr_row3 arr_row2 arr_row1 arr_row0
+ arr_shs arr_shr arr_shb arr_cbias arr_p2 col_clk arr_col_clr_n sel_in sel_out arr_busp arr_busn
+ arr_vbn arr_vbc vrst arr_vcm vddd vdda vssa column

* bus to the PGA
xbus arr_busp arr_busn busp busn vssa bus_load

* references and bias
xbias ibias vcm ib_pga ib_sha vbn_src vbc_src vdda vssa bias

* CDS and gain stage
xpga busp busn pgap pgan vcm ib_pga p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv
+ en1 en1b en2 en2b en6 en6b vdda vssa pga_cds

* sample-and-hold: tracks in P2, amplifies in P1
xsha pgap pgan outp outn vcm reft refb ib_sha p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv
+ vdda vssa sha
.ends readout_slice
