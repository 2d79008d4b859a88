* phase and dump line drivers
.subckt drivers rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clr p1 p2 gainq1 gainq0
+ rst_b3 rst_b2 rst_b1 rst_b0 row_hv3 row_hv2 row_hv1 row_hv0 shs_hv shr_hv shb_hv cbias_hv col_clr_n p2col_hv
+ p1_hv p1b_hv p1e_hv p1eb_hv p2_hv p2b_hv p2e_hv p2eb_hv en1 en1b en2 en2b en6 en6b vddd vdda vssa

* pixel reset: active low for the PMOS reset devices, 2 pF of row line
xlsr0 rst0 rst_hi0 rst_b0 vddd vdda vssa level_shifter
xlsr1 rst1 rst_hi1 rst_b1 vddd vdda vssa level_shifter
xlsr2 rst2 rst_hi2 rst_b2 vddd vdda vssa level_shifter
xlsr3 rst3 rst_hi3 rst_b3 vddd vdda vssa level_shifter

* row select: plain level shift, the row line is a gate load only
xlsw0 row0 row_hv0 row_lo0 vddd vdda vssa level_shifter
xlsw1 row1 row_hv1 row_lo1 vddd vdda vssa level_shifter
xlsw2 row2 row_hv2 row_lo2 vddd vdda vssa level_shifter
xlsw3 row3 row_hv3 row_lo3 vddd vdda vssa level_shifter

* bottom-plate line: one stage, so it opens ahead of SHS and SHR
xlsb shb shb_a shb_ab vddd vdda vssa level_shifter
xmbp shb_hv shb_ab vdda vdda sg13_hv_pmos w=24u l=0.5u
xmbn shb_hv shb_ab vssa vssa sg13_hv_nmos w=24u l=0.6u

* sample lines: a slow first stage (long channel, 100 fF) ahead of the buffer, so they open 5 to 9 ns after SHB
* at the far column, where the line RC and SHB's larger gate load make SHB the slower line
xlsshs shs shs_a shs_ab vddd vdda vssa level_shifter
xmshs1p shs_c shs_ab vdda vdda sg13_hv_pmos w=0.5u l=4u
xmshs1n shs_c shs_ab vssa vssa sg13_hv_nmos w=0.3u l=4u
xcshsd shs_c vssa cap_cmim w=8u l=8u
xmshs2p shs_d shs_c vdda vdda sg13_hv_pmos w=2u l=0.5u
xmshs2n shs_d shs_c vssa vssa sg13_hv_nmos w=1u l=0.6u
xmshs3p shs_hv shs_d vdda vdda sg13_hv_pmos w=16u l=0.5u
xmshs3n shs_hv shs_d vssa vssa sg13_hv_nmos w=8u l=0.6u
xlsshr shr shr_a shr_ab vddd vdda vssa level_shifter
xmshr1p shr_c shr_ab vdda vdda sg13_hv_pmos w=0.5u l=4u
xmshr1n shr_c shr_ab vssa vssa sg13_hv_nmos w=0.3u l=4u
xcshrd shr_c vssa cap_cmim w=8u l=8u
xmshr2p shr_d shr_c vdda vdda sg13_hv_pmos w=2u l=0.5u
xmshr2n shr_d shr_c vssa vssa sg13_hv_nmos w=1u l=0.6u
xmshr3p shr_hv shr_d vdda vdda sg13_hv_pmos w=16u l=0.5u
xmshr3n shr_hv shr_d vssa vssa sg13_hv_nmos w=8u l=0.6u

* column bias enable
xlsc cbias cbias_hv cbias_lo vddd vdda vssa level_shifter

* pointer clear: the kit flip-flop resets low; inv_8 for the column-wide line and 511 reset pins
xclr col_clr_n col_clr vddd vssa sg13g2_inv_8

* phases: the early pair drives the bottom-plate switches, two stages ahead of the late pair
xlsp1 p1 p1_a p1_ab vddd vdda vssa level_shifter
xmp1e1p p1eb_hv p1_a vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp1e1n p1eb_hv p1_a vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp1e2p p1e_hv p1_ab vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp1e2n p1e_hv p1_ab vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp1l1p p1_m p1e_hv vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp1l1n p1_m p1e_hv vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp1l2p p1_hv p1_m vdda vdda sg13_hv_pmos w=32u l=0.5u
xmp1l2n p1_hv p1_m vssa vssa sg13_hv_nmos w=16u l=0.6u
xmp1l3p p1b_m p1eb_hv vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp1l3n p1b_m p1eb_hv vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp1l4p p1b_hv p1b_m vdda vdda sg13_hv_pmos w=32u l=0.5u
xmp1l4n p1b_hv p1b_m vssa vssa sg13_hv_nmos w=16u l=0.6u
xlsp2 p2 p2_a p2_ab vddd vdda vssa level_shifter
xmp2e1p p2eb_hv p2_a vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp2e1n p2eb_hv p2_a vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp2e2p p2e_hv p2_ab vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp2e2n p2e_hv p2_ab vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp2l1p p2_m p2e_hv vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp2l1n p2_m p2e_hv vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp2l2p p2_hv p2_m vdda vdda sg13_hv_pmos w=32u l=0.5u
xmp2l2n p2_hv p2_m vssa vssa sg13_hv_nmos w=16u l=0.6u
xmp2l3p p2b_m p2eb_hv vdda vdda sg13_hv_pmos w=8u l=0.5u
xmp2l3n p2b_m p2eb_hv vssa vssa sg13_hv_nmos w=4u l=0.6u
xmp2l4p p2b_hv p2b_m vdda vdda sg13_hv_pmos w=32u l=0.5u
xmp2l4n p2b_hv p2b_m vssa vssa sg13_hv_nmos w=16u l=0.6u
* column copy of P2: its own chain from the level shifter, fanout 4 a stage, into the 51.2 mm
* line (4.9 pF) and 511 select gates (about 4 pF): a 2 ns edge, so the far column lags the
* sequencer's P2 by at most 5 ns at ss_hot (far_lag_ns)
xmp2c1p p2c_a p2_ab vdda vdda sg13_hv_pmos w=6u l=0.5u
xmp2c1n p2c_a p2_ab vssa vssa sg13_hv_nmos w=3u l=0.6u
xmp2c2p p2c_b p2c_a vdda vdda sg13_hv_pmos w=24u l=0.5u
xmp2c2n p2c_b p2c_a vssa vssa sg13_hv_nmos w=12u l=0.6u
xmp2c3p p2col_hv p2c_b vdda vdda sg13_hv_pmos w=96u l=0.5u
xmp2c3n p2col_hv p2c_b vssa vssa sg13_hv_nmos w=48u l=0.6u

* gain decode on the core supply: en1 = !(g1 & g0), en2 = !g1, en6 = !g1 & !g0
xdec1 en1_lo gainq1 gainq0 vddd vssa sg13g2_nand2_1
xdec2 en2_lo gainq1 vddd vssa sg13g2_inv_1
xdec6 en6_lo gainq1 gainq0 vddd vssa sg13g2_nor2_1
xlse1 en1_lo en1 en1b vddd vdda vssa level_shifter
xlse2 en2_lo en2 en2b vddd vdda vssa level_shifter
xlse6 en6_lo en6 en6b vddd vdda vssa level_shifter
.ends drivers
