* sequencer under d_cosim with kit output buffers
.subckt sequencer_io vddd vss rst_n gain1 gain0 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ rst3 rst2 rst1 rst0 row3 row2 row1 row0 shs shr shb cbias col_clk col_clr sel_in p1 p2 gainq1
+ gainq0 strobe rowid1 rowid0 colid9 colid8 colid7 colid6 colid5 colid4 colid3 colid2 colid1 colid0

* inputs into the digital domain
ain [ rst_n gain1 gain0 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 ] [ d_rst_n d_gain1
+ d_gain0 d_col9 d_col8 d_col7 d_col6 d_col5 d_col4 d_col3 d_col2 d_col1 d_col0 ] seq_in
.model seq_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p

* sequencer in Icarus, MCLK inside
* The .vvp path must stay on the .model line, where signoff replaces $ROOT and links the file.
acore [ d_rst_n d_gain1 d_gain0 d_col9 d_col8 d_col7 d_col6 d_col5 d_col4 d_col3 d_col2 d_col1
+ d_col0 ] [ d_rst3 d_rst2 d_rst1 d_rst0 d_row3 d_row2 d_row1 d_row0 d_shs d_shr d_shb d_cbias
+ d_col_clk d_col_clr d_sel_in d_p1 d_p2 d_gainq1 d_gainq0 d_strobe d_rowid1 d_rowid0 d_colid9
+ d_colid8 d_colid7 d_colid6 d_colid5 d_colid4 d_colid3 d_colid2 d_colid1 d_colid0 ] seq_core
.model seq_core d_cosim simulation="ivlng" delay=20n sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* slice lines through kit buffers on vddd
* XSPICE bridges default to 1 ns edges, so the DAC bridge is given 100 ps ones.
aline [ d_rst3 d_rst2 d_rst1 d_rst0 d_row3 d_row2 d_row1 d_row0 d_shs d_shr d_shb d_cbias d_col_clk
+ d_col_clr d_sel_in d_p1 d_p2 d_gainq1 d_gainq0 ] [ a_rst3 a_rst2 a_rst1 a_rst0 a_row3 a_row2
+ a_row1 a_row0 a_shs a_shr a_shb a_cbias a_col_clk a_col_clr a_sel_in a_p1 a_p2 a_gainq1 a_gainq0 ]
+ seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p
xbuf_rst3 rst3 a_rst3 vddd vss sg13g2_buf_2
xbuf_rst2 rst2 a_rst2 vddd vss sg13g2_buf_2
xbuf_rst1 rst1 a_rst1 vddd vss sg13g2_buf_2
xbuf_rst0 rst0 a_rst0 vddd vss sg13g2_buf_2
xbuf_row3 row3 a_row3 vddd vss sg13g2_buf_2
xbuf_row2 row2 a_row2 vddd vss sg13g2_buf_2
xbuf_row1 row1 a_row1 vddd vss sg13g2_buf_2
xbuf_row0 row0 a_row0 vddd vss sg13g2_buf_2
xbuf_shs shs a_shs vddd vss sg13g2_buf_2
xbuf_shr shr a_shr vddd vss sg13g2_buf_2
xbuf_shb shb a_shb vddd vss sg13g2_buf_2
xbuf_cbias cbias a_cbias vddd vss sg13g2_buf_2
xbuf_col_clk col_clk a_col_clk vddd vss sg13g2_buf_2
xbuf_col_clr col_clr a_col_clr vddd vss sg13g2_buf_2
xbuf_sel_in sel_in a_sel_in vddd vss sg13g2_buf_2
xbuf_p1 p1 a_p1 vddd vss sg13g2_buf_2
xbuf_p2 p2 a_p2 vddd vss sg13g2_buf_2
xbuf_gainq1 gainq1 a_gainq1 vddd vss sg13g2_buf_2
xbuf_gainq0 gainq0 a_gainq0 vddd vss sg13g2_buf_2

* ADC strobe and sample identity, bridges only
aread [ d_strobe d_rowid1 d_rowid0 d_colid9 d_colid8 d_colid7 d_colid6 d_colid5 d_colid4 d_colid3
+ d_colid2 d_colid1 d_colid0 ] [ strobe rowid1 rowid0 colid9 colid8 colid7 colid6 colid5 colid4
+ colid3 colid2 colid1 colid0 ] seq_out
.ends
