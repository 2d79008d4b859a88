* shielded bus wire load
.subckt bus_load busp_col busn_col busp_pga busn_pga vssa
* TopMetal1 2 um wide over 51.2 mm, VSSA shield between the lines, 8 sections a line: 25,600 squares
* of the corner's TopMetal1 sheet resistance rsh_tm1 (461 Ohm at tt, 619 Ohm at ss_hot with
* tc1 3.53e-3), and 5 pF a line with the shield's sidewall.
* The resistors are the body of the kit's Rparasitic (r, tc1), written out because signoff does
* not read Rparasitic as a kit device, and its res_rpara stays 1.0 in every resistor corner.
rp1 busp_col p1 r={3200*rsh_tm1} tc1=3.53e-3
rp2 p1 p2 r={3200*rsh_tm1} tc1=3.53e-3
rp3 p2 p3 r={3200*rsh_tm1} tc1=3.53e-3
rp4 p3 p4 r={3200*rsh_tm1} tc1=3.53e-3
rp5 p4 p5 r={3200*rsh_tm1} tc1=3.53e-3
rp6 p5 p6 r={3200*rsh_tm1} tc1=3.53e-3
rp7 p6 p7 r={3200*rsh_tm1} tc1=3.53e-3
rp8 p7 busp_pga r={3200*rsh_tm1} tc1=3.53e-3
xcp0 busp_col vssa cparasitic c=0.3125p
xcp1 p1 vssa cparasitic c=0.625p
xcp2 p2 vssa cparasitic c=0.625p
xcp3 p3 vssa cparasitic c=0.625p
xcp4 p4 vssa cparasitic c=0.625p
xcp5 p5 vssa cparasitic c=0.625p
xcp6 p6 vssa cparasitic c=0.625p
xcp7 p7 vssa cparasitic c=0.625p
xcp8 busp_pga vssa cparasitic c=0.3125p
rn1 busn_col n1 r={3200*rsh_tm1} tc1=3.53e-3
rn2 n1 n2 r={3200*rsh_tm1} tc1=3.53e-3
rn3 n2 n3 r={3200*rsh_tm1} tc1=3.53e-3
rn4 n3 n4 r={3200*rsh_tm1} tc1=3.53e-3
rn5 n4 n5 r={3200*rsh_tm1} tc1=3.53e-3
rn6 n5 n6 r={3200*rsh_tm1} tc1=3.53e-3
rn7 n6 n7 r={3200*rsh_tm1} tc1=3.53e-3
rn8 n7 busn_pga r={3200*rsh_tm1} tc1=3.53e-3
xcn0 busn_col vssa cparasitic c=0.3125p
xcn1 n1 vssa cparasitic c=0.625p
xcn2 n2 vssa cparasitic c=0.625p
xcn3 n3 vssa cparasitic c=0.625p
xcn4 n4 vssa cparasitic c=0.625p
xcn5 n5 vssa cparasitic c=0.625p
xcn6 n6 vssa cparasitic c=0.625p
xcn7 n7 vssa cparasitic c=0.625p
xcn8 busn_pga vssa cparasitic c=0.3125p
.ends bus_load
